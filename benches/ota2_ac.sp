ota2 open-loop gain and loop margins in the second integrator
.param vdd=1.2
.param tclk=195.3125n
.param nclk=2
* -FS input with Y = 0 moves no charge, so the held phase 2 sits at a balanced output
.param vin=-0.5
.param vin0={vin}
.param tin=1n
.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam nclk={nclk}
.include cells/int2.spice
.include benches/int2_rig.inc

* no reset: the rig starts at its operating point
Vrst rsts 0 dc 0
Vy ys 0 dc 0
Vforce force 0 dc 0

.include benches/hold.inc
.include benches/loop_margins.inc
.include benches/booster_margins.inc
.end
