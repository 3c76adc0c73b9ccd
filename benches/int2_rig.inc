* int2 rig: second integrator with its loop-break pins open, comparator as load
* The bench input stands in for v1.
.include benches/stimulus.inc

Xint2 vdd 0 inp inn refp refn outp outn sump sumn otainp otainn cms cmc
+ boostnp gatenp boostnn gatenn vcmo vcmi ib2
+ p1 p1b p2 p2b p1d p1db dp dpb dn dnb rsti int2

* loop breaks: differential injection at the ota2 inputs, common mode at the CMFB pins
Vinjp otainp sump dc 0 ac 0 180
Vinjn otainn sumn dc 0 ac 0
Vinjc cmc cms dc 0 ac 0
Iinjp 0 sump dc 0 ac 0
Iinjn 0 sumn dc 0 ac 0 180
Iinjc 0 cms dc 0 ac 0

* booster loop breaks, one per cascode gate
.csparam pboosters=0
Vinjnp gatenp boostnp dc 0 ac 0
Vinjnn gatenn boostnn dc 0 ac 0
Iinjnp 0 boostnp dc 0 ac 0
Iinjnn 0 boostnn dc 0 ac 0

* floating nodes held through noiseless resistors, 1 Tohm in the transient
Rhsp sump hsp 1T noisy=0
Vhsp hsp 0 dc {vdd/4}
Rhsn sumn hsn 1T noisy=0
Vhsn hsn 0 dc {vdd/4}
Rhcm cms hcm 1T noisy=0
Vhcm hcm hcmfine dc {vdd/2}
Vhcmfine hcmfine 0 dc 0

* start of the transient
* The operating point at t = 0 is solved with int2 where normal operation keeps it:
* summing nodes at VCMI, outputs at VCMO, no differential charge on Ci2 and the CMFB
* sense node where its loop holds the outputs. Bench elements, live only at t = 0 and
* turned off by Vstart for the held .op, set that start: 1 mS from each summing node to
* VCMI, 10 mS across the outputs, and 1 mS from the output common-mode error into the
* CMFB sense node. Without them the start has the outputs near ground and the summing
* nodes at VCMO, and the rig needs about 30 cycles to reach its operating point.
Vstart start 0 dc 1
Bstsp 0 sump i = 1m*v(start)*(time < 1p ? 1 : 0)*(v(vcmi) - v(sump))
Bstsn 0 sumn i = 1m*v(start)*(time < 1p ? 1 : 0)*(v(vcmi) - v(sumn))
Bsto outp outn i = 10m*v(start)*(time < 1p ? 1 : 0)*(v(outp) - v(outn))
Bstcm 0 cms i = 1m*v(start)*(time < 1p ? 1 : 0)*((v(outp) + v(outn))/2 - v(vcmo))

* load: comparator
Xcmp vdd 0 outp outn ckc rsti yq yqb comparator
Cw_outp outp 0 4f
Cw_outn outn 0 4f
