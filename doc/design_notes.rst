Design notes
============

Each entry is a design failure met while building watsd2, with its cause and
the fix now in the design. Figures come from schematic runs at the corner
named.

bias
----

Mirror error of 10%
   A plain NMOS mirror from the beta-multiplier diode, at L of 2 µm and
   again at 8 µm, gave output currents about 10% above IREF at tt. The kit's
   drain-induced threshold shift raises the current by about 9% between a
   drain at 0.25 V (the diode) and one at 0.6 V (the OTA's bias pin). Each
   output now copies the degenerated device and its rppd resistor instead of
   the diode, so its drain sits at the same voltage as the reference branch
   when the OTA's bias diode matches the reference's PMOS load. IB1 then
   equals the current in the reference resistor within 0.01%.

Subcircuit parameter name
   A subcircuit parameter named ``ln`` broke the kit's model expressions,
   because ngspice reads it as the natural logarithm. The cell uses plain
   numbers.

ota1 and ota2
-------------

Gain of the plain folded cascode
   The first ota1 gave 43 to 47 dB of open-loop gain, because the NMOS
   cascodes of this kit keep gm/gds between 20 and 30 even at long L. The
   NMOS cascodes now have a gain-boosting amplifier each (a PMOS-input stage
   of 7.5 µA), which holds each folding node at its reference with a loop
   gain of about 17.

Booster in triode at ff
   At ff the input PMOS of each booster ran in triode and the booster gain
   fell to about 5. Its bulk is tied to VDD and its L is 0.5 µm, which
   restores a gain of about 17.

Output common-mode error of 40 mV
   The sinks and loads run close to triode while their reference devices
   did not, so the output common mode sat up to 40 mV from VCMO. The sink
   and load gates now come from replicas at the same drain voltage, and the
   sink is split into fixed and CMFB-controlled halves. The error is within
   5 mV in the clocked transient.

Bias-branch mirrors
   Moving the folding-node reference to a 0.1 V drop left the bias-branch
   NMOS mirrors at a larger drain voltage than their reference, which
   doubled their current and cost 9 dB of gain. They are cascoded.

Gain at the edge of the swing
   At 1.08 V and 85 °C the gain at ±0.36 V per side was 35 to 36 dB,
   because each two-device stack needs about 0.28 V when hot. The PMOS
   cascodes now have small NMOS-input boosters as well, which give 40.4 dB
   at ss, 1.08 V, 85 °C.

Sink split with the bias block
   With the bias block's current in place of an ideal 10 µA, the split of
   fixed and CMFB-controlled sinks left CMC 2 to 5 mV above its reference in
   ota1 and 5 to 10 mV below it in ota2, because the PMOS mirrors run at
   different drain voltages. The fixed sinks were resized (7.4 units in ota1,
   3.5 units in ota2), which puts CMC within 2.3 mV of its reference in ota1
   and 3.4 mV in ota2 at the 12 conditions.

Settling at ss with the bias block's current
   At ss, 1.08 V and 0 °C the bias block gives 7.6 µA, so the ota1 tail ran
   near 80 µA instead of the 100 µA or more that the settling budget needs.
   int1_settle read 109.7 ns there (schematic, the 650 ns phase 2): v1
   first kicks 200 mV the wrong way, slews, and then settles with a time
   constant of about 12 ns. Every signal branch of ota1, with its boosters,
   now runs at twice its first-cut current from the same references, which
   keeps every current density and bias voltage and doubles gm and slew
   rate, for about 0.26 mW more at tt.

ota2 margin in phase 1 and reset
   With only the comparator as load, ota2 had about 20° of phase margin in
   phase 1 and in reset. Each output now carries 200 fF and the input pair
   is smaller.

clkgen
------

Gap spread and run time of delay cells
   Chains of four sg13g2_dlygate4sd3_1 cells set the non-overlap gap to only
   1.53 ns at ff, and at eight transistors a cell they made the clock
   generator the largest block in the transient. Each gap and the φ2d delay
   are now one long-channel NMOS (W 0.3 µm, L 1 µm) discharging a MIM
   capacitor, squared by an inverter, which gives 1.84 ns at ff and 3.53 ns
   at ss.

Sharp phase edges
   The phase drivers were kit inv_2 cells, which switched the switch gates
   in about 0.3 ns. The whole-modulator transient stopped with 'timestep too
   small' about once per 100 clock cycles, always within 3 ns of a CLK edge,
   as a phase rose (see "Stalls of the whole-modulator transient"). Each of
   the ten phase lines now has its own inverter with 1 µm channels, fed from
   a minimum gate and sized for about 1.5 ns edges at ff. The clkgen bench
   reads 1.04 to 1.91 ns (10 to 90%) over the 12 conditions. The fastest
   edges are at 0 °C, not at 85 °C, because the long-channel drivers are
   faster when cold, so the first sizing (0.89 ns at ff, 1.32 V, 0 °C) was
   made 15% narrower.

Overlap at the switch thresholds
   With slow edges the mid-swing gap no longer tells whether two phases
   conduct together. Phase 2 now starts only after P1D and P1DB are sensed
   off, and phase 1 only after P2, DP, DN and their complements are. P2 is
   held on by a NOR3 until DP and DN are low, because with P2 fed through
   plain inverters the selects fell only 0.004 ns before P2 at ff. The
   select delay starts from an internal node (a2), since starting it from
   P2 while P2 waits for the selects formed a latch. The smallest time
   between one line leaving conduction and another entering it (0.25 V from
   the rail) is 1.08 to 3.48 ns over the 12 conditions.

Gap over 5 ns
   With the slower drivers the gap reached 5.23 ns at ss, 1.08 V, 85 °C. The
   two gap capacitors were cut from 90 to 71 fF, which gives 1.87 to
   4.84 ns.

Operating point of the clock logic
   The clkgen bench's operating point failed at ss for some driver sizes
   (gmin and source stepping both failed). The clock logic's operating point
   always needs source stepping, whose outcome moves with small size
   changes. The bench shunts every node with 1 TΩ, as the whole-modulator
   decks do.

comparator
----------

Hysteresis from the latch
   With the NAND latch straight on the StrongARM outputs, the comparator
   repeated its last decision for a +1 mV input, because the latch gates load
   the two outputs differently in each state. Each output now drives one
   inverter, which is in the same state after every reset.

Metastable start
   The operating point put the set-reset latch at mid-rail. A .nodeset in
   the cell was lost when a mismatch run fell back to source stepping, and Y
   came up 1. An initial condition on the latch then held it, but it was a
   simulation aid inside the product and took part in the transient stalls
   (a run that stopped at 2.44 µs went through without it). The latch now
   gets its state from the circuit: RST drives a third input of the clearing
   NOR, so the latch has a single state while the modulator is reset, and
   the cell carries no initial condition.

Start check of the offset bench
   At ss the offset bench first printed nothing, because Y read -0.9 µV at
   the start and failed a test for a non-negative level. The test now only
   asks for a level well below half the supply.

Benches
-------

Holding the summing nodes through 1 TΩ
   The plan held the floating summing and CMFB nodes through 1 TΩ for .op,
   .ac and .noise. Gate leakage into those nodes is about 44 pA at tt and up
   to 0.5 nA at ff and 85 °C, which moves a node held through 1 TΩ by volts.
   The holds now used are described under "Holds that cannot set a DC
   point" below. The deck stops without
   figures if a held node is more than 2 mV from its settled value.

Voltage injection at the CMFB pins
   The CMFB sense node and the control gate have impedances of the same
   order, so voltage injection alone put the common-mode crossover at
   165 MHz where it is 67 MHz. Every loop is now measured by voltage and by
   current injection, combined as in R. D. Middlebrook, "Measurement of loop
   gain in feedback systems", International Journal of Electronics, 1975.

Feedthrough at the end of phase 2
   The falling edge of phase 2 couples about 4 mV into v1, which the first
   settling script read as a step that never settled. The script now judges
   the long phase 2 only up to 2 ns before the phase-2 line crosses half the
   supply, and reads the final value there.

Noise plots after other analyses
   ngspice numbers its plots across analysis types, so after the held .op
   and the 1 Hz analysis the noise spectrum was no longer plot noise1 and
   every int1_noise run of the CI sign-off gave no value. The deck now takes
   the plot just before the integrated one (setplot previous).

Holds that cannot set a DC point
   The .op of the held rig fails gmin and source stepping and falls back to
   a 10 µs transient, in which a 1 GΩ hold (a time constant of 3 ms) leaves
   the summing nodes where they start, and a 10^12 H hold stops the fallback
   altogether. The holds are 1 TΩ during the clocked transient and are
   lowered to 300 kΩ, at their settled values, for .op, .ac and .noise. They
   then shunt the summing nodes below about 200 kHz, which leaves the loop
   crossovers alone but hides the in-band flicker noise across Cs1, so that
   part is taken from the OTA's input-referred noise in the same run.

Second integrator in reset on a shared VCMI
   The first loop-margin rig held int2 in reset on the same bias block as
   int1. In reset int2 pumps charge from its output level into VCMI every
   cycle, which raised VCMI by 36 to 80 mV and VCMO with it through the
   ladder, so the bench reported output common-mode errors of 21 to 24 mV
   for an OTA that holds 4 mV. The int2 load now has a bias block of its own.

Common mode read from an open CMFB loop
   The CMFB loop has no DC path, so in the held .op the output common mode
   is the held CMFB node times the open-loop common-mode gain, and a hold
   that is 14 µV off moved it by 35 mV. The 20 mV check is now made on the
   transient at the read time against VCMO at that time, and the CMFB hold
   is trimmed by secant steps until the .op output common mode is within
   2 mV of the transient's.

Held .op at a few corners
   After ota1 was scaled, the held .op of ota1_ac still fails at ss 1.08 V
   0 °C and ff 1.32 V 85 °C, and the initial .op of the rig at ss 1.32 V
   0 °C. The second .op of the Newton step on the CMFB hold fails gmin and
   source stepping, and its transient fallback lands 7.7 mV (summing nodes)
   and 261 mV (output common mode) away, so the deck stops without figures.
   ota2_ac and int1_settle lose one to three conditions the same way. This
   is not fixed yet. Starting each .op from the transient's final node
   voltages would remove the fallback.

Stalls of the whole-modulator transient
   The whole-modulator transient stops with 'timestep too small', reported at
   a node fed through 50 Ω from the bench (clk, rst or refp) or at the bias
   start-up node, somewhere between 2 and 57 µs of the 57.8 µs run. These
   settings were tried on the mod_sine and mod_dc decks at tt with the first
   ota1 (schematic, one 296-cycle run each): gear with KLU, reltol 1e-3 and
   a 1 TΩ shunt on every node (mod_dc finished twice, mod_sine stopped at
   52.6 µs twice); the same without KLU (stopped at 5.1 and 54.2 µs); trap
   with KLU (28.5 and 54.9 µs); itl4=50 (52.6 µs), with abstol 1e-10 too
   (8.3 and 55.8 µs); maxord=1 (1.9 µs); gmin 1e-10 (26.0 µs); looser
   abstol, vntol and chgtol (22.5 µs); 1 pF on the clk and rst pins
   (44.6 µs); trtol=2 (5.9 µs); the sine started after reset (38.0 µs). The
   decks keep gear, KLU, reltol 1e-3 and the shunt, and stop without figures
   when the transient ends early. With ota1 at twice the current, every
   whole-modulator run of the CI sign-off stopped after 2.4 to 13.7 µs
   (mod_dc at tt, ss, ff and four mismatch samples, mod_sine at tt). The
   cause is not found yet. A 30-cycle repeat of the tt mod_dc run, which
   stops at 2.44 µs, ran through without the comparator's initial condition
   on its latch, and also with a 0.5 ns step limit; replacing the bias
   start-up's 100 µm pull-up did not help (5.28 µs). Without the initial
   condition the full tt mod_dc run went through all 296 cycles, but full
   mod_sine runs with either change stopped as well (17.9 and 14.5 µs), so
   neither is the whole cause.

Run time of the whole modulator
   The whole modulator (about 320 transistors of PSP, half of them in the
   clock generator) took 16.5 CPU-s per clock at reltol 1e-4 with a 1 ns
   step limit. KLU, reltol 1e-3 and a 2 ns limit bring it to about 7 CPU-s
   per clock, and the clock generator with current-starved delays in place
   of delay cells to about 4 CPU-s per clock, still four times the 1 CPU-s
   budget of the plan.
