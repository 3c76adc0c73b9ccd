first integrator settling after a full DAC step
.param vdd=1.2
.param tclk=195.3125n
* The rig starts at its operating point with a -FS input, which with Y = 0 moves no
* charge. The input steps to +FS in phase 2 of cycle nstep - 1, so phase 1 of cycle
* nstep samples +FS and its phase 2 integrates a full DAC step, +0.5 V at the output.
.param nstep=4
.param nclk={nstep+1}
.param vin0=-0.5
.param vin=0.5
.param tin={(nstep-0.25)*tclk}
* the measured phase 2 is held for 650 ns so that the band is centred on the final value
.param tlong=650n
.param tend={(nstep+0.5)*tclk+tlong+50n}
.csparam tend={tend}
* reltol 1e-5 from phase 1 of the cycle before the step
.param tfine={(nstep-1)*tclk}
.csparam tfine={tfine}
.include cells/int1.spice
.include cells/int2.spice
.include benches/int1_rig.inc

* no reset: the rig starts at its operating point
Vrst rsts 0 dc 0
Vy ys 0 dc 0
Vforce force 0 pwl(0 0 {(nstep+0.5)*tclk+tlong} 0 {(nstep+0.5)*tclk+tlong+1n} {vdd})

.include benches/clock_breaks.inc

* The transient is a card and is started with run, because resume keeps the options of
* an interactive tran command and would not take the tighter reltol.
.tran 0.1n {tend} 0 2n

.control
save v(p2) v(outp) v(outn) v(gatenp) v(gatenn) v(gatepp) v(gatepn)

* lead-in at reltol 1e-3
option reltol=1e-3
stop when time > $&tfine
run
let tstop = time[length(time) - 1]
if tstop < tfine
  echo "lead-in stopped early, no record"
  quit
end

* step and measured phase 2 at reltol 1e-5
option reltol=1e-5
delete all
resume
let tlast = time[length(time) - 1]
if tlast < tend - 1e-9
  echo "transient stopped early, no record"
  quit
end
set wr_singlescale
set wr_vecnames
wrdata int1_settle.txt v(p2) v(outp) v(outn) v(gatenp) v(gatenn) v(gatepp) v(gatepn)
.endc
.end
