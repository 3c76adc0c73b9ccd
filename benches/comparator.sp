comparator offset from a slow input ramp
.param vdd=1.2

* Feed the supply and reset the latch in the first cycle
vdd vdd 0 {vdd}
vrst rsts 0 pwl(0 {vdd} 195n {vdd} 196n 0)
rrst rsts rst 50

* Drive the comparator clock through 50 ohm, high while it decides
* The comparator decides while its clock is high, as CKC is in phase 2. The bench
* clock stands in for the clock generator, which only buffers CLK into CKC and would
* cost most of the run time.
vck cks 0 pulse({vdd} 0 10n 1n 1n 96.65n 195.3n)
rck cks ckc 50

* Ramp the differential input from -30 mV to +30 mV over 100 cycles
* The ramp holds for three cycles first, so the first decisions are settled lows.
* The range is about 4 sigma of the offset seen over 8 samples, so a sample beyond it
* prints no figure.
vinp inpsrc 0 pwl(0 {vdd/2-15m} 585.9n {vdd/2-15m} 20.1164u {vdd/2+15m})
vinn innsrc 0 pwl(0 {vdd/2+15m} 585.9n {vdd/2+15m} 20.1164u {vdd/2-15m})
rinp inpsrc inp 1k
rinn innsrc inn 1k
cinp inp 0 2p
cinn inn 0 2p

* Load the outputs as in the modulator
xcmp vdd 0 inp inn ckc rst y yb comparator
xload yn y vdd 0 sg13g2_inv_1
cw_ckc ckc 0 20f
cw_rst rst 0 20f
cw_y y 0 5f
cw_yb yb 0 2f
cw_inp inp 0 2f
cw_inn inn 0 2f

* Hold reltol at 1e-4
* At the project's reltol of 1e-3 two of eight mismatch samples stopped with
* 'timestep too small' as the comparator fired.
.options reltol=1e-4

.save v(vdd) v(y)
.tran 10n 20.5u 0 10n

.control
run

* Set the markers that a failed measure would leave in place
let half = v(vdd)[0]/2
let y_start = -1
let y_end = -1
let t_last = -1

* Find the last rise of Y and check that Y starts low and ends high
meas tran y_start find v(y) at=500n > /dev/null
meas tran y_end find v(y) at=20.4u > /dev/null
meas tran t_last when v(y)=$&half rise=last > /dev/null

* Convert the time of the last rise into the ramp input
* The decision lags the sample by about 2 ns, which is 0.006 mV of ramp.
if y_start > -0.5 & y_start < half & y_end > half & t_last > 585.9n
  let offset_mv = -30 + 60*(t_last - 585.9n)/(20.1164u - 585.9n)
  echo "offset_mv = $&offset_mv"
else
  echo "no offset: Y did not start low, end high and rise within the ramp"
end
.endc

.end
