* start of the transient
* The operating point at t = 0 is solved with the integrator where normal operation
* keeps it: summing nodes at VCMI, outputs at VCMO, no differential charge on Ci and
* the CMFB sense node where its loop holds the outputs. These bench elements carry
* current only at t = 0, and hold.inc turns them off by Vstart for the held .op.
* Started from reset instead, a rig needs about 30 cycles to reach that point.
Vstart start 0 dc 1

* summing nodes to VCMI through 1 mS, outputs joined through 10 mS
Bstsp 0 sump i = 1m*v(start)*(time < 1p ? 1 : 0)*(v(vcmi) - v(sump))
Bstsn 0 sumn i = 1m*v(start)*(time < 1p ? 1 : 0)*(v(vcmi) - v(sumn))
Bsto outp outn i = 10m*v(start)*(time < 1p ? 1 : 0)*(v(outp) - v(outn))

* output common-mode error into the CMFB sense node through 1 mS
Bstcm 0 cms i = 1m*v(start)*(time < 1p ? 1 : 0)*((v(outp) + v(outn))/2 - v(vcmo))
