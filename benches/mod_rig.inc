* whole-modulator rig: sources through their real impedances, the modulator and its run
* Needs the parameters vdd, tclk, tramp and ncycles, and the input sources Vinp (inps to
* incm) and Vinn (inns to incm) on top of the common-mode ramp.
.include cells/int1.spice
.include cells/int2.spice
.include cells/sdm2.spice

* Start powered down: every source ramps from 0 V in tramp and the transient runs with
* uic, so no operating point is solved. The operating point of the whole modulator
* failed for some inputs, and from 0 V the bias start-up, RST and the CMFB bring it up.

* supply
Vdd vdd 0 pwl(0 0 {tramp} {vdd})

* clock from cycle 3 and reset to cycle 12, 50 ohm with 1 ns edges
* CLK stays low through the ramp, which holds the clock logic in phase 2, and RST
* clears the integrators and the latch until the bias and the CMFB have settled.
Vclk clks 0 pulse(0 {vdd} {3*tclk} 1n 1n {tclk/2-1n} {tclk})
Rclk clks clk 50
Vrst rsts 0 pwl(0 0 {tramp} {vdd} {12*tclk} {vdd} {12*tclk+1n} 0)
Rrst rsts rst 50

* reference, 50 ohm and 2 pF
Vrefp refps 0 pwl(0 0 {tramp} 0.85)
Rrefp refps refp 50
Crefp refp 0 2p
Vrefn refns 0 pwl(0 0 {tramp} 0.35)
Rrefn refns refn 50
Crefn refn 0 2p

* input, 1 kohm and 2 pF per side
Vincm incm 0 pwl(0 0 {tramp} 0.6)
Rinp inps inp 1k
Cinp inp 0 2p
Rinn inns inn 1k
Cinn inn 0 2p

Xdut vdd 0 inp inn refp refn clk rst y sdm2
Cy y 0 10f

* breakpoints every 1 ns through the 16 ns after each CLK edge
* Without them a long step can land across a gate edge of the clock logic, and the
* transient stops with 'timestep too small'. At ss the DAC step and the first
* response of int1 end about 14 ns after the edge. Each source puts a breakpoint at
* its four corners every half clock period, and the CLK source marks the edge itself.
* After each breakpoint ngspice restarts with a step of a tenth of the spacing, so a
* 0.5 ns comb cost about 1,350 Newton iterations per clock and this one about 1,140;
* both ran the same stall census at tt without a stop.
Vbrk1 brk1 0 pulse(0 1 1n 1n 1n 1n {tclk/2})
Vbrk2 brk2 brk1 pulse(0 1 5n 1n 1n 1n {tclk/2})
Vbrk3 brk3 brk2 pulse(0 1 9n 1n 1n 1n {tclk/2})
Vbrk4 brk brk3 pulse(0 1 13n 1n 1n 1n {tclk/2})
Rbrk brk 0 1meg

* Keep the project's reltol of 1e-3, the default trtol and a 2 ns step limit
* A looser trtol or reltol lets a long step land across a sharp edge inside the
* clock generator, and the transient stops with 'timestep too small' within a few
* hundred cycles. With a 5 ns limit one mismatch sample stopped in cycle 183.
.options klu rshunt=1e12

.control
save v(clk) v(y) v(inp) v(inn) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) i(vdd)
let tstop = ncycles*tclk + 2e-9
tran 0.5n $&tstop 0 2n uic

* print the Newton iterations and time points for the census
rusage all

let tlast = time[length(time) - 1]
if tlast < tstop - 1e-9
  echo "transient stopped early at $&tlast s, no figures"
  quit
end
.endc
