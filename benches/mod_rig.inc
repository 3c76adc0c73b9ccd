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

* Loosen the step control for about 300 cycles
* trtol 20 cuts the run time by a quarter against the default and leaves the
* cycle-by-cycle error of v1 against an ideal integrator fed with the same bits
* where it was (about 4 mV rms at tt). reltol 2e-3 would save a quarter more, but
* then a long step lands across a sharp edge inside the clock generator and the
* transient stops with 'timestep too small' within about 200 cycles.
.options klu rshunt=1e12 trtol=20

.control
save v(clk) v(y) v(inp) v(inn) v(xdut.v1p) v(xdut.v1n) i(vdd)
option reltol=1e-3
let tstop = ncycles*tclk + 2e-9
tran 0.5n $&tstop 0 2n
let tlast = time[length(time) - 1]
if tlast < tstop - 1e-9
  echo "transient stopped early, no figures"
  quit
end
.endc
