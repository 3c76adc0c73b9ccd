* bench stimulus: supply, clock, reference, input, bias and clock generator
* Needs the parameters vdd, tclk, vin0 and vin (differential input before and after
* tin), nclk (clock cycles before phase 2 is held), and the sources Vy (DAC select,
* 1 = Y), Vrst and Vforce.

Vdd vdd 0 {vdd}

* 1 Tohm from every node to ground, without which the operating point at t = 0
* fails gmin and source stepping at ss, 1.08 V and 0 C
.options rshunt=1e12

.include benches/clock_start.inc

* clock: nclk cycles, then held low (phase 2) until the deck's Vforce raises it
Vpulse pulse 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
Vwindow window 0 pwl(0 1 {(nclk-0.25)*tclk} 1 {(nclk-0.25)*tclk+1n} 0)
Bclk clks 0 v = v(pulse)*v(window) + v(force)
Rclk clks clk 50
Rrst rsts rst 50
Ry ys y 1k

* reference, 50 ohm and 2 pF
Vrefp refps 0 0.85
Rrefp refps refp 50
Crefp refp 0 2p
Vrefn refns 0 0.35
Rrefn refns refn 50
Crefn refn 0 2p

* input, 1 kohm and 2 pF per side; it steps from vin0 to vin at tin
Vinp inps 0 pwl(0 {0.6+vin0/2} {tin} {0.6+vin0/2} {tin+1n} {0.6+vin/2})
Rinp inps inp 1k
Cinp inp 0 2p
Vinn inns 0 pwl(0 {0.6-vin0/2} {tin} {0.6-vin0/2} {tin+1n} {0.6-vin/2})
Rinn inns inn 1k
Cinn inn 0 2p

Xbias vdd 0 ib1 ib2 vcmo vcmi bias
Xclk vdd 0 clk rst y p1 p1b p1d p1db p2 p2b dp dpb dn dnb ckc rsti clkgen

* estimated clock wires, as in the modulator
Cw_p1 p1 0 20f
Cw_p1b p1b 0 20f
Cw_p1d p1d 0 20f
Cw_p1db p1db 0 20f
Cw_p2 p2 0 20f
Cw_p2b p2b 0 20f
Cw_dp dp 0 20f
Cw_dpb dpb 0 20f
Cw_dn dn 0 20f
Cw_dnb dnb 0 20f
Cw_ckc ckc 0 20f
Cw_rsti rsti 0 20f
Cw_vcmo vcmo 0 15f
Cw_vcmi vcmi 0 15f
