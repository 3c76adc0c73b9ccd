first integrator settling after a full DAC step
.param vdd=1.2
.param tclk=195.3125n
* reset while the CMFB settles, release in phase 1 of cycle nrst, which samples +FS
.param nrst=24
.param nclk={nrst+1}
.param vin=0.5
* the measured phase 2 is held for 650 ns so that the band is centred on the final value
.param tlong=650n
.param tend={(nrst+0.5)*tclk+tlong+50n}
.csparam tend={tend}
* reltol 1e-5 from phase 1 of the cycle before the release
.param tfine={(nrst-1)*tclk}
.csparam tfine={tfine}
.include cells/int1.spice
.include cells/int2.spice
.include benches/int1_rig.inc

Vrst rsts 0 pwl(0 {vdd} {(nrst+0.125)*tclk} {vdd} {(nrst+0.125)*tclk+1n} 0)
Vy ys 0 dc 0
Vforce force 0 pwl(0 0 {(nrst+0.5)*tclk+tlong} 0 {(nrst+0.5)*tclk+tlong+1n} {vdd})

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

* release and measured phase 2 at reltol 1e-5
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
