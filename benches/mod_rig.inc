* whole-modulator rig: sources through their real impedances, the modulator and its run
* Needs the parameters vdd, tclk and ncycles, and the input sources Vinp (inps) and Vinn (inns).
.include cells/int1.spice
.include cells/int2.spice
.include cells/sdm2.spice

* supply
Vdd vdd 0 {vdd}

* clock and reset, 50 ohm with 1 ns edges
Vclk clks 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
Rclk clks clk 50
Vrst rsts 0 pwl(0 {vdd} {8*tclk} {vdd} {8*tclk+1n} 0)
Rrst rsts rst 50

* reference, 50 ohm and 2 pF
Vrefp refps 0 0.85
Rrefp refps refp 50
Crefp refp 0 2p
Vrefn refns 0 0.35
Rrefn refns refn 50
Crefn refn 0 2p

* input, 1 kohm and 2 pF per side
Rinp inps inp 1k
Cinp inp 0 2p
Rinn inns inn 1k
Cinn inn 0 2p

Xdut vdd 0 inp inn refp refn clk rst y sdm2
Cy y 0 10f

* Keep the project's reltol of 1e-3, the default trtol and a 2 ns step limit
* A looser trtol or reltol lets a long step land across a sharp edge inside the
* clock generator, and the transient stops with 'timestep too small' within a few
* hundred cycles. With a 5 ns limit one mismatch sample stopped in cycle 183.
.options klu rshunt=1e12

.control
save v(clk) v(y) v(inp) v(inn) v(xdut.v1p) v(xdut.v1n) i(vdd)
let tstop = ncycles*tclk + 2e-9
tran 0.5n $&tstop 0 2n
let tlast = time[length(time) - 1]
if tlast < tstop - 1e-9
  echo "transient stopped early, no figures"
  quit
end
.endc
