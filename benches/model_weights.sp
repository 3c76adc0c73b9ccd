input and DAC weights of both integrators, clocked
.param vdd=1.2
.param tclk=195.3125n
* twelve cycles, then phase 2 is held
.param nclk=12
* the input steps from +0.2 V to -0.2 V when phase 1 of cycle 6 starts
.param vin0=0.2
.param vin=-0.2
.param tin={6*tclk+2n}
.param tend={(nclk+0.5)*tclk}
.csparam tend={tend}
.include cells/int1.spice
.include cells/int2.spice
.include benches/stimulus.inc

* no reset: the rig starts at its operating point
Vrst rsts 0 dc 0
Vforce force 0 dc 0

* Y for cycles 0 to 11, changed as phase 1 starts so that it is steady through phase 2
* The sequence keeps both outputs within +-0.45 V and varies Y apart from the input,
* so the fit can tell the input weight from the DAC weight.
Vy ys 0 pwl(0 {vdd} {1*tclk+2n} {vdd} {1*tclk+3n} 0 {2*tclk+2n} 0 {2*tclk+3n} {vdd}
+ {4*tclk+2n} {vdd} {4*tclk+3n} 0 {5*tclk+2n} 0 {5*tclk+3n} {vdd}
+ {6*tclk+2n} {vdd} {6*tclk+3n} 0 {7*tclk+2n} 0 {7*tclk+3n} {vdd}
+ {8*tclk+2n} {vdd} {8*tclk+3n} 0 {10*tclk+2n} 0 {10*tclk+3n} {vdd}
+ {11*tclk+2n} {vdd} {11*tclk+3n} 0)

* first integrator, loop-break pins joined as in the modulator
Xint1 vdd 0 inp inn refp refn v1p v1n sum1p sum1n sum1p sum1n cm1 cm1
+ bn1p bn1p bn1n bn1n bp1p bp1p bp1n bp1n vcmo vcmi ib1
+ p1 p1b p2 p2b p1d p1db dp dpb dn dnb rsti int1

* second integrator on v1, the comparator on v2
Xint2 vdd 0 v1p v1n refp refn v2p v2n sum2p sum2n sum2p sum2n cm2 cm2
+ bn2p bn2p bn2n bn2n vcmo vcmi ib2
+ p1 p1b p2 p2b p1d p1db dp dpb dn dnb rsti int2
Xcmp vdd 0 v2p v2n ckc rsti yq yqb comparator
Cw_v1p v1p 0 6f
Cw_v1n v1n 0 6f
Cw_v2p v2p 0 4f
Cw_v2n v2n 0 4f

* floating nodes held through noiseless 1 Tohm
Rh1p sum1p hsum 1T noisy=0
Rh1n sum1n hsum 1T noisy=0
Rh2p sum2p hsum 1T noisy=0
Rh2n sum2n hsum 1T noisy=0
Vhsum hsum 0 dc {vdd/4}
Rhc1 cm1 hcm 1T noisy=0
Rhc2 cm2 hcm 1T noisy=0
Vhcm hcm 0 dc {vdd/2}

* Start both integrators where normal operation keeps them
* These elements carry current only at t = 0: summing nodes to VCMI, outputs joined,
* output common-mode error into the CMFB node.
Vstart start 0 dc 1
Bst1p 0 sum1p i = 1m*v(start)*(time < 1p ? 1 : 0)*(v(vcmi) - v(sum1p))
Bst1n 0 sum1n i = 1m*v(start)*(time < 1p ? 1 : 0)*(v(vcmi) - v(sum1n))
Bst1o v1p v1n i = 10m*v(start)*(time < 1p ? 1 : 0)*(v(v1p) - v(v1n))
Bst1c 0 cm1 i = 1m*v(start)*(time < 1p ? 1 : 0)*((v(v1p) + v(v1n))/2 - v(vcmo))
Bst2p 0 sum2p i = 1m*v(start)*(time < 1p ? 1 : 0)*(v(vcmi) - v(sum2p))
Bst2n 0 sum2n i = 1m*v(start)*(time < 1p ? 1 : 0)*(v(vcmi) - v(sum2n))
Bst2o v2p v2n i = 10m*v(start)*(time < 1p ? 1 : 0)*(v(v2p) - v(v2n))
Bst2c 0 cm2 i = 1m*v(start)*(time < 1p ? 1 : 0)*((v(v2p) + v(v2n))/2 - v(vcmo))

.include benches/clock_breaks.inc

.tran 0.5n {tend} 0 2n

.control
save v(clk) v(p2) v(y) v(inp) v(inn) v(v1p) v(v1n) v(v2p) v(v2n)
run
let tlast = time[length(time) - 1]
if tlast < tend - 1e-9
  echo "transient stopped early, no record"
  quit
end
set wr_singlescale
set wr_vecnames
wrdata model_weights.txt v(clk) v(p2) v(y) v(inp) v(inn) v(v1p) v(v1n) v(v2p) v(v2n)
.endc
.end
