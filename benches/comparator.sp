comparator offset from a slow input ramp
.param vdd=1.2

* Feed the supply and reset the latch in the first cycle
vdd vdd 0 {vdd}
vrst rst 0 pwl(0 {vdd} 195n {vdd} 196n 0)

* Drive the clock through 50 ohm, starting low
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 96.65n 195.3n)
rclk clksrc clk 50

* Ramp the differential input from -20 mV to +20 mV over 100 cycles
* The ramp holds for three cycles first, so the first decisions are settled lows.
* The range is about 2.6 sigma of the offset seen over 8 samples, so a sample beyond it
* prints no figure. A wider range would cost run time.
vinp inpsrc 0 pwl(0 {vdd/2-10m} 585.9n {vdd/2-10m} 20.1164u {vdd/2+10m})
vinn innsrc 0 pwl(0 {vdd/2+10m} 585.9n {vdd/2+10m} 20.1164u {vdd/2-10m})
rinp inpsrc inp 1k
rinn innsrc inn 1k
cinp inp 0 2p
cinn inn 0 2p

* Feed the decision back into the clock generator
xclk vdd 0 clk rst y p1 p1b p1d p1db p2 p2b dp dpb dn dnb ckc rsti clkgen

* Clock the comparator from CKC
xcmp vdd 0 inp inn ckc rsti y yb comparator

* Load the clocks with the integrator switch gates
cg_p1 p1 0 150f
cg_p1b p1b 0 100f
cg_p1d p1d 0 150f
cg_p1db p1db 0 150f
cg_p2 p2 0 150f
cg_p2b p2b 0 100f
cg_dp dp 0 120f
cg_dpb dpb 0 120f
cg_dn dn 0 120f
cg_dnb dnb 0 120f
cg_rsti rsti 0 30f

* Add the wire loads
cw_p1 p1 0 20f
cw_p1b p1b 0 20f
cw_p1d p1d 0 20f
cw_p1db p1db 0 20f
cw_p2 p2 0 20f
cw_p2b p2b 0 20f
cw_dp dp 0 20f
cw_dpb dpb 0 20f
cw_dn dn 0 20f
cw_dnb dnb 0 20f
cw_ckc ckc 0 20f
cw_rsti rsti 0 20f
cw_y y 0 2f
cw_yb yb 0 2f
cw_inp inp 0 2f
cw_inn inn 0 2f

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
* The decision lags the sample by about 2 ns, which is 0.004 mV of ramp.
if y_start > -0.5 & y_start < half & y_end > half & t_last > 585.9n
  let offset_mv = -20 + 40*(t_last - 585.9n)/(20.1164u - 585.9n)
  echo "offset_mv = $&offset_mv"
else
  echo "no offset: Y did not start low, end high and rise within the ramp"
end
.endc

.end
