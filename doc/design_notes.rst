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

Folding sinks below the tail
   Each folding sink carried less than the tail (ota1 about 154 µA against
   215 µA, ota2 18.75 µA against 30 µA), so in every slew the NMOS cascode
   cut off, the folding node flew to about 0.9 V, the input device left
   saturation and the boosters railed (ota1's NMOS booster output sat at
   ground for 9.8 ns at tt and 13.8 ns at ss). Raising the sinks at the same
   tail would have cost about 0.2 mW. The tail is now smaller (ota1 64 units,
   166 µA at tt; ota2 8 units, 20 µA) and each sink carries 1.19 to 1.20
   times the tail at every corner, for about 95 µA more supply current in
   all. The input pair of ota1 is three times wider (120 µm at L 0.3 µm), so
   its gm stays at 1.58 mS. Settling at ss 1.08 V 0 °C went from 54.8 to
   about 53 ns, the booster outputs no longer rail, and the folding node
   peaks at 0.44 to 0.54 V for about 4 ns. A short cascode cutoff remains,
   because the output common mode dips about 100 mV at the start of the slew
   and takes the CMFB half of the sinks with it. The wider input pair also
   lowered the in-band noise at tt 1.32 V 85 °C from 44.0 to 35.4 µVrms.

Gain at the edge of the swing after the sink change
   With 2.3 times the current in each cascode branch, the gain at ±0.36 V
   per side at 1.08 V fell by 3 to 4 dB (a scratch deck of ota1 alone with
   ideal feedback: 31.0 dB at tt 85 °C, 34.3 dB at ss 85 °C, 28.2 dB at ff
   85 °C). The same deck gave 34.8 dB at tt 85 °C before the change, so the
   40.4 dB noted under "Gain at the edge of the swing" does not reproduce
   there either. The model takes gain against swing, so this reaches the
   SNDR row there. The fix is under "Gain at the swing edge and noise at
   half the tail".

PMOS cascodes too slow for their boosters
   The first sink change scaled the PMOS cascodes to 250 µm at L 0.5 µm with
   6 µA boosters. The PMOS booster loop then crossed at 16 MHz against a
   110 MHz main loop, which left a slow tail: int1 took 193 ns to settle at
   ss 1.08 V 0 °C. The cascodes are 150 µm at L 0.3 µm and the boosters run
   at twice the current, which puts the crossing at 63 to 78 MHz.

Booster loops
   The gain-boosting amplifiers are feedback amplifiers, so each has a
   loop-break pin pair (its output and the cascode gate it drives) and is
   measured like the main loops, by voltage and current injection at the
   held operating point. Below about 10 kHz the held outputs are
   high-impedance nodes, where the cascode gate moves the output instead of
   the folding node, so the loop gain is read at 100 kHz, on its plateau.
   int1_settle also times each cascode gate back into a 5 mV band after the
   phase-2 slew.

In-band noise of ota1
   The in-band noise is 30.2 to 37.1 µVrms against 25 µVrms, worst at ss
   1.08 V 85 °C. There the noise script gave 32.5 µV of flicker, 15.8 µV of
   phase-2 white and 8.4 µV of phase-1 kT/C. A scratch run of ngspice's
   per-device noise of ota1 (schematic), referred to its input and
   integrated over 10 Hz to 20 kHz (32.8 µVrms), split its power as input
   pair 27%, folding sinks 13%, CMFB sinks 14%, NMOS boosters 23%, PMOS
   boosters 8% and PMOS loads 15%.

   A first resizing aimed at area and at a lower gm of everything behind
   the input pair. The input pair was 480 µm at L 0.4 µm (from 120 µm at
   0.3 µm) in weak inversion, so its gm rose from 1.4 to 1.8 mS; the sinks
   had four times their area at L 1 µm, the PMOS loads 7.8 times at
   L 1.4 µm, and the NMOS boosters ran at half their current with inputs of
   2.7 times the area. The PMOS boosters ran at twice the current with
   inputs twice as wide, since their inputs must stay at minimum L for
   their Vgs. The wide pair moved the phase-2 crossover to about 90 MHz
   with a phase margin near 60°, so each output carried 1.2 pF (MIM), which
   put the crossover at 44 to 67 MHz and also narrowed the band of the
   white noise sampled onto Cs1. At the same condition the split was then
   input pair 27%, folding sinks 13%, CMFB sinks 13%, NMOS boosters 33%,
   PMOS boosters 8% and PMOS loads 7% of 14.1 µVrms, and the script gave
   13.8 µV of flicker, 12.7 µV of phase-2 white and 8.4 µV of kT/C. The
   ota1 supply current at tt rose from 498 to 505 µA.

   In a signoff run of the whole configuration with this ota1 (schematic,
   outside CI, on the working tree of 2026-12-20) the in-band noise was 17.1
   to 20.5 µVrms at the 12 conditions, open-loop gain 64.0 to 72.3 dB,
   phase margin 70.5 to 75.5°, common-mode margin 80.4 to 81.1°, booster
   margins 56.8 to 60.7° (NMOS) and 64.7 to 80.0° (PMOS), settling 19.0 to
   34.0 ns (worst ss 1.08 V 0 °C) and booster recovery 12.3 to 26.5 ns. The
   whole modulator gave a sine gain of -0.21 dB, 0.733 mW, and a bitstream
   mean of 0.242 at ss and ff and 0.242 to 0.250 in the four mismatch
   samples, but mod_dc at tt stopped with 'timestep too small' in cycle 152.
   Without the .nodeset of the phase lines the initial operating point of
   mod_sine at tt failed, and with it that of the first mismatch sample of
   mod_dc (gmin stepping, source stepping and the transient fallback). The
   resized ota1 is therefore taken back until the whole modulator runs
   through with it, and the row stays on the pending list (attempt 1). Its
   flicker was still 13.8 µV against the plan's 10 µV, and the gain at
   ±0.36 V per side was not measured again.

   The noise script takes its white floor as the median density over 0.5
   to 2 MHz. Some flicker is still there, so a little flicker is counted as
   phase-2 white and left out of the flicker integral. A floor too high by
   d V²/Hz moves at most d times 0.5 MHz into the sampled white part, which
   is then divided by the OSR, and leaves out d times 20 kHz of flicker, so
   the total moves by well under 1% while the split between the two parts
   shifts.

Gain at the swing edge and noise at half the tail
   ota1_swing holds ota1 alone in its phase-2 state with the bias block,
   sweeps the differential input with the output common mode held at VCMO
   by a bench loop on CMC, and reports the lower incremental gain at
   ±0.34 V per side. It read 33.9 dB for the first cut and 37.2 dB for the
   noise resizing above at ff, 1.08 V, 85 °C. At that edge the NMOS
   cascode had 0.067 V and the PMOS cascode 0.054 V, with gm/gds of 1.6
   and 0.7, because every device of both stacks ran in moderate inversion
   (gm/Id 9 to 16), where 0.1 V does not saturate a device. Moving the
   split of each stack (RPC at 40 µm, then RREF at 16 µm) gained 1.4 and
   1.2 dB in ota1_swing at that condition.

   The tail is now 32 units (84 µA at tt), and every branch behind it runs
   at half its current at the same or twice the width: sink units of
   18 µm/1 µm, NMOS cascodes of 198 µm and PMOS cascodes of 300 µm, with
   the loads unchanged. Sinks, cascodes and loads then run at gm/Id 20 to
   27, and the edge gain at ff, 1.08 V, 85 °C rose to 53.0 dB. The input
   pair stays at 480 µm/0.4 µm and keeps 0.96 mS at ss, 0 °C, and the
   sinks carry about 1.25 times the tail.

   At half the current the in-band noise at ss 1.08 V 85 °C read
   22.3 µVrms (16.5 µV of flicker). A per-device .noise of ota1 alone in
   the static bench gave the NMOS boosters 41% of the input-referred
   flicker, the PMOS boosters 17%, the input pair 13% and the sinks 20%.
   The folding-node and load references went back to their 0.105 V and
   0.13 V drops, which lowers the gds of the sinks and loads that turns
   booster noise into signal current, at the cost of about 4.7 dB of edge
   gain. The booster mirror loads are now 6 µm/3 µm and their inputs
   64 µm/1 µm. Sinks 2 µm long lowered the noise further, but their gate
   load on CMC halved the common-mode loop gain at 3 MHz, and ota1_ac then
   found no common-mode crossing above 3 MHz. A longer input pair
   (600 µm/0.5 µm) gave the reset-mode loop a negative real part at 3 MHz
   in ota1_ac. Both were taken back. The fixed sinks were narrowed to
   160 µm, which puts CMC within 2 mV of VBN over the corners.

   At the 12 conditions (schematic, signoff sim of ota1_swing, ota1_ac,
   int1_noise and int1_settle) the design gives:

   ========================================  ===============  ================================
   Figure                                    Range            Worst condition
   ========================================  ===============  ================================
   gain at ±0.34 V per side (ota1_swing)     48.7 to 77.3 dB  ff 1.08 V 85 °C
   open-loop gain, 10 Hz                     71.7 to 79.0 dB  ss 1.08 V 85 °C
   phase margin, phase 2                     76.4 to 79.6°    ff 1.32 V 85 °C
   common-mode phase margin                  81.5 to 82.3°    ff 1.32 V 0 °C
   NMOS and PMOS booster margins             52.6° and 63.8°  ff 1.32 V 0 °C, ss 1.32 V 0 °C
   in-band noise, estimate                   16.0 to 19.0 µV  ff 1.08 V 85 °C
   settling to 0.1%                          35.0 to 63.7 ns  ss 1.08 V 0 °C
   booster recovery                          23.1 to 46.7 ns  ss 1.08 V 0 °C
   ========================================  ===============  ================================

   ota1 draws 331 µA at tt, 1.2 V, 27 °C, against 498 µA before.

   A first run of int1_settle with this ota1 stopped with 'timestep too
   small' at clk in the lead-in at ss, 1.32 V, 0 °C, 2.8 ns after a falling
   clock edge. int1_settle now includes the breakpoint comb of the held
   rigs (benches/clock_breaks.inc), and its 12 runs then went through, with
   settling times within 0.02 ns of the runs without it.

CMFB hold at ff and 1.32 V
   With the higher output resistance the common-mode gain of the held
   phase 2 runs to tens of thousands. At ff and 1.32 V the first held
   operating point sat 520 mV from the settled output common mode, each
   Newton step of the hold trim went from rail to rail, and ota1_ac and
   int1_noise stopped without figures. Once a step has crossed the settled
   common mode, the trim now halves the interval between the last hold
   values on either side, for up to 24 steps in all. At ff, 1.32 V, 0 °C
   it came within 0.5 mV in 8 steps.

ota2 margin in phase 1 and reset
   With only the comparator as load, ota2 had about 20° of phase margin in
   phase 1 and in reset. Each output now carries 200 fF and the input pair
   is smaller.

Gain of ota2 at its own swing edge
   v2 peaks near 1.0 FS at −6 dBFS, ±0.25 V per side. A scratch copy of the
   ota1_swing bench with ota2 in place of ota1 (schematic, signoff sim at
   the 12 conditions) gave 42.3 to 55.7 dB there, worst at ff 1.08 V 85 °C
   (44.3 dB at tt and 45.7 dB at ss, both 1.08 V 85 °C), against 52.2 to
   57.4 dB at zero output. An error in the second integrator is shaped by
   the first-order noise transfer of the loop, so ota2 was left as it is.
   ota2 draws 55 to 113 µA over the 12 conditions (64 to 96 µA at tt),
   above the 70 µA of the plan at 85 °C, as it did before.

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
   always needed source stepping, whose outcome moves with small size
   changes. The bench shunts every node with 1 TΩ, as the whole-modulator
   decks do, and sets the phase lines at their phase-2 levels with .nodeset
   (see the crossed corners below).

Crossed corners
   ``make crossed`` ran bias_startup, clkgen, comparator, ota1_ac, ota2_ac
   and int1_settle (schematic, no mismatch) at ss transistors with bcs
   passives, ff transistors with wcs passives, and the kit's sf and fs
   corners, each at 1.08 V 85 °C and at 1.32 V 0 °C. Every bench gave its
   figures and met its rows at seven of the eight crossings: ota1 gain 56.8
   to 66.6 dB, phase margin 84.5 to 87.1°, settling 13.3 to 17.7 ns,
   booster recovery 13.0 to 22.7 ns, ota2 phase margin 91.9 to 92.5°,
   bias current 8.5 to 13.6 µA, fastest phase edge 1.04 ns, smallest gap
   2.04 ns, largest gap 4.43 ns, comparator offset 0.33 mV without
   mismatch.

   At fs 1.32 V 0 °C the operating point of the clock logic failed in the
   clkgen, ota1_ac and int1_settle decks: gmin stepping, source stepping
   and the transient fallback all ended with NaN on every clock node. The
   clock generator alone with DC inputs still found its point by source
   stepping. The block rigs and the clkgen bench now set .nodeset on the
   six phase lines at their phase-2 levels, where CLK low at t = 0 puts
   them, and the operating point is then found by gmin stepping at every
   crossing; at the other seven crossings no figure moved by more than
   0.02 ns, 0.1 mV or 0.04°. At fs 1.32 V 0 °C the three decks then ran
   (gain 65.3 dB, phase margin 84.4°, settling 15.2 ns, booster recovery
   19.0 ns), but P1DB fell in 0.968 ns, under the 1.0 ns of clkgen_edge,
   because the fast NMOS of its
   long-channel driver pulled 93 fF down. With that NMOS at 0.62 µm instead
   of 0.67 µm the fastest edge at that crossing was 1.04 ns, and at the 12
   conditions of the locked corners the gaps and margins moved by at most
   4 ps, but the whole modulator then stopped in mod_dc at tt (see the
   stalls after changes to the modulator's cells), so the driver is back at
   0.67 µm. The case stays as the rows of ``signoff/clkgen_crossed.toml``,
   which CI runs, and its edge row is on the pending list.

   The custom-gate clock generator below meets that row: the fastest edge at
   fs 1.32 V 0 °C is 1.16 ns, with an overlap margin of 1.08 ns and a
   smallest gap of 2.05 ns.

   With the custom-gate clock generator and the ota1 at half the tail,
   ``make crossed`` (schematic, 2026-12-21, ota1_swing added to its
   benches) met every row at all eight crossings: ota1 gain 69.8 to
   78.9 dB, phase margin 76.7 to 79.3°, common-mode margin 81.7 to 82.2°,
   gain at ±0.34 V per side 51.3 to 77.4 dB, settling 41.2 to 54.6 ns
   (worst ff transistors with wcs passives), booster recovery 28.0 to
   40.2 ns, booster margins 52.6° and more, ota2 phase margin 91.9 to
   92.5°, bias current 8.5 to 13.6 µA, fastest phase edge 1.09 ns (ff with
   wcs passives, 1.32 V 0 °C), overlap margin 0.95 ns, gaps 1.88 to
   4.25 ns and clock generator current 5.0 to 7.0 µA. No crossing failed,
   so the fs 1.32 V 0 °C case stays in CI only as the rows of
   ``signoff/clkgen_crossed.toml``.

   With the extracted int1 (``make crossed``, 2026-12-21, layout of commit
   53530d1) every row that gave a figure was met: ota1 gain 69.8 to
   79.0 dB, phase margin 78.4 to 80.6°, common-mode margin 83.6 to 83.9°,
   gain at ±0.34 V per side 51.1 to 77.4 dB, settling 45.3 to 59.2 ns
   (worst ff transistors with wcs passives), booster recovery 31.2 to
   43.1 ns, step 496.4 to 498.8 mV, and the schematic blocks as before. One
   run failed: ota1_ac at sf, 1.32 V, 0 °C printed its phase-2 gain and
   margins (78.0 dB, 79.5°, 83.5°), but the operating points of the
   phase-1 and reset states, which the deck solves from the held phase-2
   point, failed gmin stepping, source stepping and the transient fallback,
   and the error voids the run. It passed on the schematic at that
   crossing and passes at the 12 conditions of the locked corners. A
   structural cure in the hold (starting those states from a settled
   transient of their own, as the phase-2 hold does) is not made yet; the
   case is on the pending list.

Custom gates in place of the kit cells
   The kit-cell clock generator had 106 transistors, about 30 of its nodes
   switched after each CLK edge, and the last phase line followed the edge
   through about fifteen gates. It now has 78 transistors of its own and one
   MIM capacitor. Each phase line is driven by a two-input gate at
   L = 0.5 µm whose inputs are the buffered clock and one node that senses
   the other phase, so the phase lines come straight after the sensing.
   P1 and P1B wait for a NOR4 of P2, DP and DN and a NAND3 of their
   complements (e2). P2 and P2B wait for P1D low and P1DB high (e1, with a
   13.5 fF MIM capacitor that sets most of that gap). P1DB and P1D are
   long-channel inverters of P1 and P1B, so P1 opens first. The DAC selects
   are NOR2 and NAND2 gates of Y and of sd, an inverter of P2 with a weak
   1 µm NMOS, so they rise only after sd has fallen slowly and fall only
   after P2 has fallen. CKC is a minimum-length NAND of the buffered clock
   and e2, the same function as P1B. No node holds a state: CLK low forces
   phase 1 off and phase 2 follows, and CLK high does the reverse. About 20
   nodes switch after each CLK edge (21 when Y changes), and the last phase
   line follows the edge through about nine gates.

Gap of the first custom sizing
   The first sizing sensed the end of phase 1 through one inverter and a
   NOR2, and gave a gap of 1.44 ns and an overlap margin of 0.56 ns at ff
   1.32 V 0 °C. P1B and P2B rose in 0.96 and 0.99 ns there. A MIM capacitor
   on e1 and narrower P1B and P2B pull-ups gave 1.93 ns and 1.04 ns.

Comparator clock and two stops
   With CKC from an inverter at L = 0.3 µm, whose edge followed the 1.5 ns
   fall of P1, a 64-cycle mod_dc at tt (decks before the breakpoint comb)
   stopped with 'timestep too small' in cycle 15, 2.5 ns after the CLK
   fall. The stop came at the same time point when run again, while the
   StrongARM regenerated with its tail gate still rising. With CKC from a
   minimum-length inverter of P1 the same run went through its 64 cycles,
   and so did 64-cycle mod_dc runs at tt, ss and ff on the decks with the
   comb and a full 299-cycle mod_dc at tt. A full mod_sine at tt then
   stopped in cycle 12, 2.7 ns after the CLK fall, at the first decision
   after RST. There v2 is only 72 µV, because the selects no longer put
   Y-dependent charge into the integrators as they come out of reset (the
   kit-cell design left 3.9 mV there), so the comparator regenerated slowly
   while its tail gate followed P1's 1.3 ns fall. CKC now comes from its own
   minimum-length NAND of ck and e2, so it rises sharply with the buffered
   clock before P1 starts to fall, and the first 14 cycles of the same run
   then went through, and so did the full 299 cycles, before and after the
   last resizing of that gate. One run says little about the stall rate; the
   census is the test.

Slower internal gates
   Gates at L = 1 µm for the clock buffers, the sense inverters and the Y
   inverter saved only 1.4% of the Newton iterations of 24 cycles of mod_dc
   at tt, and made the gap at ss 1.08 V 85 °C 5.22 ns and the select delay
   11.1 ns. Only the select enable and the Y inverter kept the long
   channels, the select delay NMOS was widened, and the e1 capacitor cut.

Bottom-plate order in phase 2
   The kit-cell clock generator held P2 on until the DAC selects had
   fallen, so their channel charge, which depends on Y, went into Ci1. The
   selects now fall after P2: the clkgen bench prints p2_lead_ns, the time
   from P2 falling through mid-swing to the first select line (DP or DN
   falling, or its complement rising) through mid-swing. It is 1.53 to
   2.99 ns at the 12 conditions, against −1.35 to −2.14 ns for the kit-cell
   design at tt. The selects still rise late: y_lead_ns, the time from the
   last change of Y to the select crossing mid-swing, is 4.49 ns at ff
   1.32 V 0 °C and 8.81 ns at ss 1.08 V 85 °C, against 2.93 and 6.58 ns
   for the kit-cell design. A fit of int1's step in the 64-cycle mod_dc
   runs, dv1 = c − b·Y over cycles 20 to 60, gives a DAC weight b of
   0.2496 V at tt (0.2497 V at ss, 0.2496 V at ff), against 0.2551 V for the
   kit-cell design at tt, and the residual of the fit fell from 0.044 to
   0.010 mV at tt. The lockstep fit of the full mod_sine at tt gives 0.2496 V
   as well, and its sine gain is +0.002 dB, against −0.18 dB for the
   kit-cell design in the last CI run.

Run time with the breakpoint comb
   Newton iterations of mod_dc at tt over 64 clock periods (ncycles 64, of
   which the first three are the powered-down start), from ngspice's rusage
   on the whole-modulator decks with the breakpoint comb:

   .. list-table::
      :header-rows: 1

      * - Clock generator
        - Iterations per clock
        - Accepted and rejected time points per clock
      * - Kit cells
        - 1,605 (1,635 over cycles 33 to 64)
        - 463 and 41
      * - Custom gates
        - 1,338
        - 417 and 15
      * - Ideal phase sources on the comb's grid, scratch run
        - 1,262
        - 402 and 12

   The last row replaces the clock generator by PULSE sources with 2 ns
   ramps whose corners fall on the comb's breakpoints and by behavioural
   selects, so it is the cost of the rest of the modulator with these
   decks. The custom gates come within 6% of it. About 340 of the accepted
   points per clock lie in the 32 ns that the comb covers, because after each
   breakpoint the integration restarts with short steps, and about 80 more
   are the 2 ns limit over the rest of the cycle. About 900 iterations per
   clock cannot be reached in the clock generator with this comb. On the
   decks before the comb and the powered-down start (operating point at
   t = 0), an earlier sizing of the custom gates took 959 iterations per
   clock against 1,348 for the kit cells, with 202 and 47 accepted and
   rejected points per clock against 245 and 74.

   With the settled ota1 as well, 30 cycles of mod_dc at tt (scratch decks,
   schematic, 2026-12-21) took 1,336 iterations per clock, 417 accepted
   points per clock and 3.1 iterations per point. In each of the two 16 ns
   windows there were about 10 time points per ns, against one per 2 ns in
   the rest of the cycle: after every breakpoint ngspice restarts at first
   order with a step of a tenth of the distance to the next breakpoint, so
   each 0.5 ns of the comb costs about five points. The same 30 cycles took
   908 iterations per clock without the comb, 1,107 with a breakpoint every
   1 ns through the same 16 ns, and 1,251 with the 0.5 ns comb and a 5 ns
   step limit. None of these was taken then: the 0.5 ns comb was the one
   the stall census had judged. At about 1,350 iterations per clock the
   eight whole-modulator runs of the sign-off alone cost more than the 150
   CPU-minutes that ``make test`` is allowed on the machine of that session,
   which took about 3.3 ms per iteration with eight runs on its eight cores.
   The 1 ns comb has since had its census, side by side with the 0.5 ns one
   on the same trajectories, and is now the decks' comb (see Census with
   mismatch samples and a 1 ns comb).

CI cost
   ``make test`` may take 150 CPU-minutes on the machine that runs it. Three
   attempts are recorded, each judged by the CPU total that ``.ci/run``
   prints and the Newton iterations per clock of the whole modulator:

   1. A clock generator of custom long-channel gates in place of the kit
      cells (see Custom gates in place of the kit cells): from 1,605 to 1,338
      iterations per clock. CI of commit 49cf26d: 232 CPU-minutes on the
      slower machine of that session.
   2. The comb's spacing and step limit measured over 30 cycles (above):
      908 iterations per clock without the comb, 1,107 with 1 ns, 1,251 with
      0.5 ns and a 5 ns limit; none taken without a census.
   3. The 1 ns comb after a census side by side with the 0.5 ns one (see
      Census with mismatch samples and a 1 ns comb): about 1,140 iterations
      per clock with the design's reset gate. CI of commits ba25092,
      dbce254, 6529360 and ad0040c (same circuits, same iterations, one
      machine, 2026-12-21): 143, 151, 129 and 148 CPU-minutes, of which the
      eight whole-modulator runs took 5,583, 6,255, 5,036 and 5,983 CPU-s.

   The cost is at its limit and stays listed. What is left to take: the
   three loop-margin test runs (most of the 8 minutes of unit tests), whose
   held operating point is found only by the transient fallback, and device
   count in the whole modulator, whose evaluation is about 90% of its time.

   With the drawn int1 (its fingers joined, see int1 layout) the iterations
   per clock stayed where they were. The CI run of 53530d1 took 107.1
   CPU-minutes, with 4,039 CPU-s in the eight whole-modulator runs at 1.49
   ms per iteration against 1.9 to 2.3 ms in the four runs above, so the
   drop is the machine's and not the design's.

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

Run time and stalls of the offset bench
   The offset bench ran the clock generator to make the comparator clock,
   which cost most of its 330 CPU-s a sample. The comparator is now clocked
   from a bench source through 50 Ω and loads Y with the clock generator's
   input inverter, which takes about 20 CPU-s. At the project's reltol of
   1e-3, two of the eight mismatch samples stopped with 'timestep too small'
   as the comparator fired, and the others read up to 12 mV where reltol
   1e-4 reads −8.1 to 5.1 mV, so the bench keeps reltol 1e-4. The ramp now
   spans ±30 mV, about four sigma of the 4.3 mV seen over the eight samples.

Start check of the offset bench
   At ss the offset bench first printed nothing, because Y read -0.9 µV at
   the start and failed a test for a non-negative level. The test now only
   asks for a level well below half the supply.

int1 layout
-----------

The first integrator is drawn by a Magic Tcl script (layout/int1.tcl with
lib.tcl, ota1.tcl and int1_sc.tcl) that places the kit's generated devices
and paints every wire by net. ota1 lies at the bottom, the common-centroid
array of Cs1 and Ci1 with its switches above it, and a channel of Metal4
tracks between them carries the joins and takes every port to a block edge.

Capacitor array plan
   The first plan put two Cs1 units of one half in each row, so that each
   row needed three TopMetal2 tracks. Its extraction gave 47 fF between the
   two summing nodes, because the top-plate tracks of one half ran over the
   units of the other. Each column now stacks a pair of units of one net over
   a pair of the other, every row holds Cs1 units of both halves, and a track
   crosses two foreign units at most: 17 fF. The centroids of all four groups
   still lie at the array centre.

Tap rows of the generators
   The kit's ntap and ptap types in Magic are ties of isolated wells, which
   write nBuLay and SubCut. With two n-wells in ota1 (VDD and the input pair's
   TAIL) they broke DRC. ota1's tap rows are plain nsd and psd ties.

Notch in the generated gate bar
   The generator's 0.2 µm Metal2 gate bar with its wider via pads gave M2.b
   notch errors once a bar ran beside other Metal2. A 0.3 µm bar is painted
   over each generated one.

EXTBlock
   Magic writes the rppd resistors of ota1 without EXTBlock (111/0), so the
   kit's decks read them as poly wiring and LVS failed. scripts/extblock.py
   adds the layer over each resistor body to the GDS that Magic writes.

Via stacks in Magic's own DRC
   Magic's DRC flags the via stacks of layout/lib.tcl ('metal overlap of
   via in one direction', 596 places in the switched-capacitor part),
   because each via is painted as a 0.3 µm square with its metal no wider.
   The cut that Magic writes is 0.19 µm inside that square, and the kit's
   KLayout deck, which signs the layout off, passes them.

Summing node beside an output track
   In the first channel order SUMN ran beside OUTP and SUMP beside nothing
   of the kind, which gave 19.3 fF from SUMN to OUTP against 9.1 fF from SUMP
   to OUTN, a 0.5% difference in the integrator gain of the two halves. Each
   summing node now has its own loop-break partner and a quiet line beside
   it, each output a rail, and the two couplings read 9.2 and 9.1 fF.

One device for every finger
   Magic extracts each finger of a transistor as a device of its own: 704
   PSP instances for the 80 transistors of int1, more than twice the
   transistors of the rest of the modulator, whose transient spends 90% of
   its time in device evaluation. scripts/merge_fingers.py
   joins the fingers that share gate, bulk, length and their pair of
   source/drain nets into one device with the summed width, finger count and
   junction areas, each area kept on the net that it lies on, and keeps every
   wire capacitor. signoff/watsd2.toml names that file as int1's extraction,
   which signoff checks against the schematic and against the capacitance
   that Magic finds. A joined device is modelled as the schematic models it,
   one instance with ng fingers. At tt, 1.08 V and 0 °C int1 settled in
   58.0 ns with joined fingers and 59.8 ns finger by finger, with steps of
   495.7 and 497.4 mV (int1_settle, signoff sim on both extractions of the
   first channel order, 2026-12-21); the kit's model treats a finger alone
   and a finger of a multi-finger device slightly differently.

Wire loads of the schematic
   The estimated wire loads of the schematic (0.15 fF per µm of expected
   route) were 7 to 55 times smaller than what the extraction holds. The
   table gives the wiring capacitance of each net to every other net, from
   ``make extract`` of the layout as committed, against the estimate it
   replaces.

   ========  ============  ==========
   Net       Extracted     Estimate
   ========  ============  ==========
   SUMP      76 fF         3 fF
   SUMN      73 fF         3 fF
   OTAINP    87 fF         2 fF
   OTAINN    92 fF         2 fF
   OUTP      310 fF        8 fF
   OUTN      278 fF        8 fF
   AP        120 fF        6 fF
   AN        127 fF        6 fF
   BP        29 fF         4 fF
   BN        35 fF         4 fF
   CMS       41 fF         2 fF
   CMC       109 fF        2 fF
   ========  ============  ==========

   The largest parts are the coupling of the two outputs (82 fF: 46 fF in
   the capacitor array with its tracks and 36 fF along the interdigitated
   cascodes and loads of ota1, from extractions of each part alone), the
   two summing nodes to each
   other (17 fF) and the ota1 inputs to the TAIL node under their gate
   wiring (37 and 39 fF). At tt the extraction slowed int1's settling from
   53.0 to 57.8 ns at 1.08 V and 0 °C and lowered the integrator step from
   499.6 to 496.7 to 498.1 mV, within its 2% (int1_settle in the CI run of
   53530d1, against signoff sim at tt on the schematic without wire loads,
   2026-12-21). The capacitor ratio as drawn is 0.4998 (int1_caps), so the
   step is not lost in the array; the lockstep fit of mod_sine gives the
   same DAC weight as before the layout (0.2498 V).

Phase swap on the drawn int1
   The planted swap of phase 1 and phase 2 patched only cells/int1.spice.
   Once the benches simulate the extraction of the layout, that patch no
   longer reaches the simulated netlist, and the copy's schematic no longer
   matches its extraction. The patch now makes the same slip in the layout
   script's pin names too, and the fault's build remakes the layout and its
   extraction (``make extract``), so LVS still matches and int1_settle sees
   the swap (−1.5 to −0.6 mV of step at the 12 conditions).

Capacitor ratio as drawn
   signoff/int1.toml first held only the area, and signoff refused it: a
   configuration of kind analog needs a binding row that a bench measures.
   The row on int1 alone is now its capacitor ratio (int1_caps). Its first
   version drove each input in phase 1 and read the charge into VCMI, which
   both halves share, so the charge that one half's input couples into the
   other half's top plate counted with the wrong sign. It now holds phase 2
   and reads the difference of the charges into the two summing nodes, as
   a differential step moves them: 0.4998 against 0.5002 before. Its tests
   run the deck on the schematic with a Ci1 unit taken from one half and a
   Cs1 unit from the other.

Census with the extracted int1
   The extraction moves every trajectory of the whole modulator, so the
   census ran again with it (``make census SAMPLES=4`` at tt, 2 mod_dc
   inputs, each with the four mismatch samples of the sign-off, and 2
   mod_sine amplitudes, 2026-12-21): 12 of 12 runs went through 299 cycles,
   with no stop and no failed start, at 1,128 to 1,144 Newton iterations
   per clock, as on the schematic (1,132 to 1,144). The bitstream means
   read 0.242 to 0.250, the sine gain +0.03 dB and the power 0.525 mW. At
   ss and ff (``make census CORNER=ss,ff RUNS=1``, one mod_dc and one
   mod_sine run at each) 4 of 4 runs went through, at 1,105 to 1,114
   iterations per clock.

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
   settling script read as a step that never settled. The script judged the
   long phase 2 only up to 2 ns before the phase-2 line crosses half the
   supply. With the new clock generator the DAC selects fall at least 1.1 ns
   ahead of phase 2, and their kick starts about 3 ns before that crossing,
   so the settling time read 643.7 ns, the whole phase, at ss 1.08 V 0 °C.
   The phase is now judged up to 10 ns before phase 2 falls, which reads
   52.0 ns on the same record.

Cost of the settling lead-in
   int1_settle ran its 36 reset cycles and the measured phase at reltol 1e-5
   with a 0.5 ns step limit, about 12 CPU-minutes a run. The lead-in then
   ran 24 reset cycles at reltol 1e-3, and the transient stopped one cycle
   before the release and resumed at reltol 1e-5, with a 2 ns step limit.
   At ss 1.08 V 0 °C the settling time moved from 52.01 to 52.13 ns and the
   run took 184 CPU-s instead of 334. The bench now starts from the
   operating point instead (see the next two entries).

Lead-in of the loop-margin and noise rigs
   The rigs of ota1_ac, ota2_ac and int1_noise first ran 40 cycles at
   reltol 1e-4, then 32 cycles at reltol 1e-3, and int1_settle 24 reset
   cycles. Most of those cycles undid the start. The operating point at
   t = 0 leaves the CMFB loop open, so the outputs sat near 0.13 V, and the
   reset that followed shorted each summing node to its output, so the
   summing nodes sat at VCMO instead of VCMI. Every phase 2 of the reset then
   pumped about 0.7 pC from the outputs into VCMI, which moved VCMI and
   VCMO by up to 100 mV, and the output common mode needed about 30 cycles
   to come within 10 mV of VCMO. A transient run at reltol 1e-3 with trtol
   20 stopped with 'timestep too small' at ff 1.32 V 85 °C and ss 1.08 V
   0 °C, 6 and 9 ns after a CLK rise, so trtol stays at its default.

   The rigs now start at the operating point. Bench elements that carry
   current only at t = 0 tie each summing node to VCMI through 1 mS, join
   the outputs through 10 mS and feed the output common-mode error into the
   CMFB sense node through 1 mS, and the rig runs without reset. After four
   cycles the output common mode is -1.1 to +3.4 mV from VCMO in the 24
   ota1_ac and ota2_ac runs at ss, tt and ff, and against the 32-cycle rig of the
   earlier sign-off run the open-loop gain moves by at most 0.11 dB, the
   loop margins by 0.2°, the booster margins by 0.41° and the in-band noise
   by 0.29 µVrms. A first version of these elements also fed the
   output difference back to the summing nodes, and another left out the
   join of the outputs. Both left a high-gain loop in the operating point,
   which then failed gmin and source stepping at ss 1.08 V 0 °C in ota1_ac
   and int1_settle. Every node of a rig now also has 1 TΩ to ground
   (rshunt), without which the same point failed again. The rigs ran 4 clock
   cycles before the held phase 2, and int1_settle steps its input from
   -FS to +FS in the cycle before the measured one. The 16 rig runs at tt
   (ota1_ac, ota2_ac, int1_settle and int1_noise at four conditions) took
   926 CPU-s, against about 3,200 with the old starts.

   ota1_ac, ota2_ac and int1_noise now run 2 clock cycles before the held
   phase 2. In their 36 runs at the 12 conditions (schematic, signoff sim
   with nclk = 2) every figure lies within 0.05 dB, degree or µVrms of the
   4-cycle rig of the CI run of the previous design, and the output common
   mode is -0.98 to +2.39 mV from VCMO after the 2 cycles. The held phase 2
   now lasts 1.25 cycles before the settled values are read, instead of
   2.25: in the same 36 runs every figure again lies within 0.05 of the CI
   run, and the output common mode is -0.57 to +2.63 mV from VCMO. One
   ota1_ac run at tt 1.32 V 85 °C took 76 CPU-s against 94 for the 4-cycle
   deck, both run side by side. int1_settle keeps its lead-in: with the
   step in cycle 2 instead of 4, the lead-in stopped with 'Too many
   iterations without convergence' at the stop before the fine phase, in
   all 12 runs.

Settling step from the operating point
   The old int1_settle released the reset in the measured cycle, so the
   step started with the summing nodes at VCMO, 0.3 V above their level in
   operation, and the PMOS input pair close to the edge of its range at
   1.08 V. From the operating point the settling time at ss 1.08 V 0 °C is
   22.4 ns instead of 52.1 ns, and 10.7 to 22.4 ns over the 12 conditions.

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
   is trimmed by Newton steps until the .op output common mode is within
   1 mV of the transient's (see the next entry).

Held .op at a few corners
   After ota1 was scaled, the held .op of ota1_ac failed at ss 1.08 V 0 °C
   and ff 1.32 V 85 °C, and the initial .op of every rig at ss 1.32 V 0 °C.
   The .op after the transient failed gmin and source stepping, and its
   transient fallback landed 7.7 mV (summing nodes) and 261 mV (output common
   mode) away, so the deck stopped without figures. ngspice takes a .nodeset
   only when it reads a deck, and neither reset nor alterparam re-reads an
   include file, so the deck now writes the transient's last node voltages
   as .nodeset lines in front of a copy of itself and reads that copy with
   source. The second reading skips the transient and starts the held .op
   from those voltages, which converges directly or with dynamic gmin. The
   deck finds its own file from the ngspice command line, so it must be the
   last argument. The initial .op of every rig at ss 1.32 V 0 °C fails gmin
   and source stepping at reltol 1e-4 and converges at 1e-3, which is now the
   project's reltol. A single Newton step on the CMFB hold left 37 mV at ff
   1.32 V 85 °C, so up to four steps are taken.

Stalls of the whole-modulator transient
   The first whole-modulator transient stopped with 'timestep too small'
   about once per 100 clock cycles, always 0.3 to 3 ns after a CLK edge, as
   a phase rose or fell. Scratch runs that swapped parts traced it to the
   phase edges: the inv_2 drivers switched the switch gates in about 0.3 ns
   between the simulator's breakpoints, so a step of up to 0.6 ns landed
   across a switch turning on between charged capacitors, Newton failed,
   and step cutting never recovered. Ideal phases with 1.1 ns edges ran
   through, as did the first design with a bench source that put a
   breakpoint every 0.1 ns after each CLK edge. reltol 1e-4, KLU off,
   rshunt, cshunt, vntol, abstol and itl4 did not help. The phase drivers
   are now long-channel inverters (see the clock generator notes).

   The first stall census ran mod_dc at tt for 64 cycles from eight DC
   inputs, 0.1250 V to 0.1257 V in steps of 0.1 mV, and counted the runs
   that reached their end. Its counts:

   .. list-table::
      :header-rows: 1

      * - Design and step control
        - Runs through
        - Stops
      * - First cut, reltol 1e-3
        - 5 of 8
        - in cycles 12, 20 and 28, 0.5 to 2.7 ns after the CLK fall
      * - Comparator latch cleared by RST, no initial condition
        - 4 of 8
        - 0.5 to 2.8 ns after a CLK edge
      * - Long-channel phase drivers, reltol 2e-3, trtol 20
        - 8 of 8
        -
      * - Folding sinks above the tail, reltol 1e-3, trtol 20
        - 7 of 8
        - cycle 40, 1.8 ns after the CLK fall, as the comparator fires
      * - Same design, reltol 1e-3, default trtol, 5 ns step limit
        - 8 of 8 at each of tt, ss and ff
        -

   Sixty-four cycles are too few to see a rate of one stop in a few hundred
   cycles. With reltol 2e-3 and trtol 20, three of four full-length runs
   stopped (at cycles 115, 156 and 203, during a P1 edge). The last accepted
   steps before such a stop were 0.5 to 0.8 ns long and crossed a sharp
   edge of a kit gate inside the clock generator (the NOR4 that senses the
   end of phase 2 overshot to 1.2175 V). The same deck run to cycle 235 at
   reltol 2e-3 and the default trtol stopped at cycle 160, while reltol
   1e-3 with trtol 20 or with the default trtol ran through, and so did
   reltol 2e-3 with a breakpoint every 0.5 ns through 12 ns after each CLK
   edge, at a higher cost. The census then stopped once at reltol 1e-3 and
   trtol 20 as well, so the whole-modulator decks run at reltol 1e-3 with
   the default trtol, the setting under which none of the runs above
   stopped.

Stalls after changes to the modulator's cells
   The census and two CI runs saw no stop after the fixes above, but stops
   came back after small changes. With the P1DB pull-down at 0.62 µm and the
   phase lines set by .nodeset in the modulator decks, mod_dc at tt stopped
   with 'timestep too small' in cycle 106, 2.04 ns after a CLK fall, while
   mod_sine at tt ran through. With the resized ota1 as well, the signoff
   run stopped mod_dc at tt in cycle 152, 2.1 ns after a CLK fall, and the
   other seven whole-modulator runs went through. Both stops were run
   again with every node saved and came at the same time points. In both,
   the last accepted point has P1 at 0.34 V on its falling edge and s1, the
   output of the inverter that senses P1, at 0.62 and 0.67 V after a step
   of 179 and 288 ps that moved it by 0.34 and 0.50 V, while CKC is still
   low and the comparator still precharged. The step that never converged
   starts there, in the middle of that inverter's edge and just before CKC
   rises; the offset bench had already stopped as the comparator fired at
   the project's reltol. That is two stops in about 2,600 cycles, against
   none in the 4,736 cycles of the two earlier CI runs of the design before
   these changes. Any change to a cell of the modulator moves every
   trajectory, and the sign-off voids a run on any 'timestep too small', so
   a second run in the same deck cannot stand in for the first. The resized
   ota1, the P1DB pull-down and the modulator's .nodeset were taken back, so
   the whole-modulator decks are again exactly those of the last CI run. A
   change to any cell of the modulator needs a transient that does not stop
   first.

Run time of the whole modulator
   The whole modulator (about 300 PSP transistors, with the kit cells of the
   clock generator) took 16.5 CPU-s per clock at reltol 1e-4 with a 1 ns
   step limit, and about 4 CPU-s per clock at reltol 1e-3 with KLU and a
   2 ns limit. The new clock generator has more devices and spreads its
   events over about 10 ns after each CLK edge, and a run at tt with reltol
   1e-3 takes about 250 accepted and 80 rejected steps per clock, at about
   4.5 Newton iterations each and 2.7 ms an iteration: 3.75 CPU-s per clock
   (30 cycles, one core of an otherwise quiet machine). trtol 20 brought it
   to 2.8 and reltol 2e-3 with trtol 20 to 1.8 CPU-s per clock, but both
   stalled (see above). A breakpoint every 0.25 ns through 10 ns after each
   CLK edge cost 3.9 CPU-s per clock at reltol 2e-3. The 1 CPU-s budget of
   the plan is missed by almost four times.

   Other settings were tried on 48 cycles of mod_dc at tt, counting Newton
   iterations (64,471 with a 2 ns step limit). A 5 ns limit saved 6%
   (60,408), since most steps fall in the 10 ns after each CLK edge. The
   census ran through with it at tt, ss and ff (2.8 to 3.8 CPU-s per clock
   with eight runs sharing eight cores), but in the next CI run the second
   mismatch sample of mod_dc stopped with 'timestep too small' in cycle 183,
   2.2 ns after the CLK fall, and did so again when rerun alone. With the
   2 ns limit the same sample runs through, so the limit stays at 2 ns. trtol
   10 saved 18% but was not taken, because trtol 20 stalled. The trapezoidal
   method saved 29% but rang from step to step (every step of v1 in the
   quiet part of phase 1 changed sign). 30 fF on each of 22 internal nets of
   the clock generator, to soften the kit gates' edges, cost 3% more
   iterations and 20% more steps. maxord 3, newtrunc, itl4 30 and vntol 1e-5
   or 1e-4 changed nothing, and abstol 1e-10 stalled at 2.64 µs. In the CI
   run of the design before the rig changes below, the eight whole-modulator
   runs took about 10,260 of its 13,718 CPU-s (228 CPU-minutes), so the aim
   of about 200 CPU-minutes now depends on the cost per clock.

   A profile of 24 cycles of mod_dc at tt (schematic, scratch decks, ngspice
   rusage, every node saved for 16 cycles): 91% of the CPU time is device
   evaluation, 1,342 Newton iterations per clock over 246 accepted and 73
   rejected time points. itl4 5 or 20 leaves every count unchanged, so no
   step is rejected for Newton failure: all rejections come from the
   truncation error. About 155 points per clock fall in the two 12 ns
   windows after the CLK edges, one or a few for each of some 25 gate events
   in a row in the clock generator and the comparator, and about 90 more are
   the 2 ns limit over the quiet rest of the cycle. Other settings on the
   same 24 cycles, against 32,217 iterations: charge tolerance (chgtol)
   1e-13, 23,545; 1e-12, 13,786, but then the clock generator's events were
   crossed in single steps of up to 2 ns, so that the non-overlap gaps were
   no longer resolved; chgtol 1e-13 with a 5 ns limit stopped within the 24
   cycles. Full 296-cycle runs of mod_dc and mod_sine at tt stopped with
   'timestep too small' with chgtol 1e-13 (cycles 143 and 19) and with 1e-12
   (cycles 49 and 71), so the charge tolerance stays at its default.
   bypass=1 and, in the rigs, KLU or noopiter changed nothing. The
   breakpoint comb of the held rigs was taken out as a trial: one of the 36
   ota1_ac, ota2_ac and int1_noise runs at the 12 conditions stopped
   (ota1_ac at ss 1.32 V 85 °C, 3 ns after a CLK fall), so the comb stays.
   The clkgen bench runs with a 2 ns step limit instead of 0.5 ns: at the
   four ss conditions its edges, gaps and margins moved by at most 4 ps and
   its current by 0.3%, and it took 14% less time. Without fewer gate events
   per clock in the clock generator and comparator, the whole modulator
   stays near 4 CPU-s per clock. In the two CI runs with these rigs (same
   whole-modulator decks) the eight whole-modulator runs took 11,290 and
   10,160 CPU-s and the whole CI runs 14,343 and 13,396 CPU-s, so run times
   vary by about 10% from run to run on this machine.

Powered-down start and breakpoint comb
   The whole-modulator decks solved an operating point at t = 0, which
   failed for one of eight DC inputs 0.1 mV apart (gmin stepping, source
   stepping and the transient fallback, with a singular matrix in the clock
   logic), and they had no breakpoints of their own, so a step across a gate
   edge of the clock logic could stop the transient. They now start powered
   down: the transient runs with uic from every node at 0 V, VDD, the
   references and the inputs ramp from 0 V in 0.5 µs, the clock starts at
   cycle 3 and RST is held to cycle 12. The bias start-up, RST and the CMFB
   bring the circuit up. Eight PULSE sources in series on a dummy node, each
   with 0.5 ns rise, width and fall and a period of half a clock, put a
   breakpoint every 0.5 ns from 0.5 to 16 ns after each CLK edge, and the
   CLK source marks the edge itself. In a 24-cycle scratch run at tt the
   record had a time point at each of the 33 comb points after every edge.
   The runs are 299 cycles long, with the 256-cycle window and the power
   window from cycle 43, which is the 40th rising CLK edge of the record.

   After RST falls the common mode of v1 rises to 656 mV by cycle 20 and
   settles at 602.7 mV by about cycle 50. At cycle 43 it is 605.2 mV (mod_dc
   at tt). The first full runs at tt (schematic, ``signoff sim``) gave a
   bitstream mean of 0.250 with a v1 mean of 122.5 mV, a sine gain of
   -0.19 dB and 0.725 mW. The lockstep fit of int1's step over the sine
   window gave an input weight of 0.4990, a DAC weight of 0.2551 V and a
   residual of 0.034 mV rms. The runs took 1,629 and 1,622 Newton iterations
   per clock over about 465 accepted and 43 rejected time points, against
   1,342 over 246 and 73 for the decks without the comb.

   The stall census (``make census``) now runs mod_dc and mod_sine at full
   length from slightly different inputs (DC inputs from 0.1250 V and
   amplitudes from 0.2500 V, in steps of 0.1 mV) and counts failed starts
   beside the stops. Its counts on these decks (schematic, ``-j 3``):

   .. list-table::
      :header-rows: 1

      * - Deck and corner
        - Runs through
        - Stops and failed starts
        - Newton iterations per clock
      * - mod_dc at tt, 4 runs
        - 4 of 4
        - none
        - 1,629 to 1,632
      * - mod_sine at tt, 4 runs
        - 4 of 4
        - none
        - 1,622 to 1,623
      * - mod_dc at ss, 1 run
        - 1 of 1
        - none
        - 1,612
      * - mod_dc at ff, 1 run
        - 1 of 1
        - none
        - 1,644

   That is 2,990 clocks without a stop or a failed start. mod_sine at ss
   and ff was not run yet. The tt runs gave a bitstream mean of 0.250 in
   each mod_dc run (v1 mean 122.5 to 125.0 mV), and in each mod_sine run a
   sine gain of -0.19 dB, 0.725 mW, an input weight of 0.4990, a DAC weight
   of 0.2551 V and a fit residual of 0.028 to 0.034 mV. At ss and ff the
   bitstream mean was 0.250 and 0.242.

   Those counts are for the earlier ota1 and clock generator. With the settled
   cells (the ota1 at half the tail and the custom-gate clock generator),
   ``scripts/census.py`` ran on 2026-12-21 (schematic, eight runs at a
   time on eight cores) with four runs of each deck at tt and one at ss
   and ff:

   .. list-table::
      :header-rows: 1

      * - Deck and corner
        - Runs through
        - Stops and failed starts
        - Newton iterations per clock
      * - mod_dc at tt, 4 runs
        - 4 of 4
        - none
        - 1,354 to 1,356
      * - mod_sine at tt, 4 runs
        - 4 of 4
        - none
        - 1,347 to 1,350
      * - mod_dc and mod_sine at ss, 1 run each
        - 2 of 2
        - none
        - 1,335 and 1,331
      * - mod_dc and mod_sine at ff, 1 run each
        - 2 of 2
        - none
        - 1,328 and 1,324

   That is 3,588 clocks without a stop or a failed start, at 4.1 to 4.5
   CPU-s per clock. The bitstream mean was 0.2578 in each mod_dc run at tt
   and at ff and 0.250 at ss (v1 mean 123.8 to 124.5 mV). The lockstep fit
   gave an input weight of 0.4995 to 0.4996, a DAC weight of 0.2498 V and
   a residual of 0.011 to 0.021 mV at the three corners, against 0.4990,
   0.2551 V and 0.034 mV before. The sine gain was +0.22 dB in each tt run,
   +0.21 dB at ss and +0.004 dB at ff, although the fitted weights put the
   loop within 0.001 dB of unity. The 256-cycle fit of one input period
   passes part of the shaped quantization noise through its sidelobes, so
   that figure scatters by about ±0.2 dB from run to run (−0.19 dB for the
   decks and cells before, +0.003 dB for the new clock generator with the
   earlier ota1).

Stop in a mismatch sample during reset
   In the CI run of commit 49cf26d (schematic, 2026-12-21), the first with
   the ota1 at half the tail and the custom-gate clock generator, the
   second mismatch sample of mod_dc at tt stopped with 'timestep too small'
   at 1.85712 µs, in cycle 9, 1.65 ns after the CLK fall and inside the
   breakpoint comb, while RST still held both integrators and the latch.
   ngspice named the clk node. The other seven whole-modulator runs of that
   CI run and the twelve census runs went through. In reset v2 sits within
   the comparator's offset of zero, so each clock the StrongARM resolved an
   input of a few hundred µV or less, and its regeneration is a sharp
   event at a time that mismatch moves. The stop at the first decision
   after RST in the nominal mod_sine (see Comparator clock and two stops)
   had the same setting. The stop repeated at the same time point in a
   rerun of the same deck. The CI run of the next commit, on the same
   cells, again ended in SIGNOFF FAIL; the part of its output that was
   kept did not name the row.

   Fix: the comparator is held in its reset phase while RST is high. Its
   clock CKR is CKC through a two-stage gate beside the comparator in the
   modulator's top cell (an inverter and a NOR with RSTI), so CKR stays low
   through the reset, the StrongARM makes no decision, and Y stays low,
   since RST also clears the latch. The latch needs no decision while RST
   holds the integrators. The census now runs the mismatch samples of the
   sign-off beside each nominal mod_dc run (``make census SAMPLES=4``), and
   with this gate it went through every run, the sample that stopped
   included (see Census with mismatch samples and a 1 ns comb).

   The first form of the fix put the RST gating into the CKC gate of the
   clock generator (a series PMOS and a parallel NMOS driven by RSTI). The
   whole modulator ran through with it (twelve runs at tt, eight of them
   mismatch samples, census of 2026-12-21), and the clkgen bench met its
   rows at tt, but the known-answer test of the loop-margin measurement no
   longer gave figures: the held rig of ota1_ac holds the clock generator
   too, and with the changed gate the transient fallback of its held .op
   stopped ('timestep too small', node clk) and left NaN, after which the
   trim loop ran on until the run was ended at 32 CPU-minutes. With a
   gain of 200 the initial operating point failed as well. The real ota1
   and int1_noise benches were not affected (tt, all four conditions
   met). The gate moved
   into the top cell, which no block rig holds, so the rigs are the same
   netlists as before. The test amplifier itself is fragile (see Known
   answer of the loop-margin measurement).

   The gate is the subcircuit ckrgate of the top cell's file. At first the
   clkgen bench still clocked its comparator straight from CKC, so its
   figure for the time from Y to the DAC selects left out the gate's delay
   and loaded CKC with the comparator instead of the gate. The bench now
   clocks its comparator through ckrgate as the modulator does: that time
   fell from 4.49 to 4.43 ns at its worst condition (ff, 1.32 V, 0 °C) and
   from 7.76 to 7.68 ns at tt, 1.08 V, 85 °C. The clock rows kept their
   times within 0.01 ns and the current within 0.03 µA (clkgen bench at
   the 12 conditions and at fs, 1.32 V, 0 °C, schematic, 2026-12-21).

Census with mismatch samples and a 1 ns comb
   ``scripts/census.py`` now runs, beside each nominal mod_dc run, the four
   mismatch samples that the sign-off draws (``--samples 4``), and counts
   each sample as a run. Three censuses at tt ran on 2026-12-21 (schematic,
   eight ngspice runs at a time on eight cores), each with two DC inputs
   (0.1250 and 0.1251 V) and their four samples and two mod_sine amplitudes
   (0.2500 and 0.2501 V), twelve full-length runs of 299 cycles, so that the
   sample that stopped in CI (0.1250 V, sample 2) is among them:

   .. list-table::
      :header-rows: 1

      * - Comparator reset hold and comb
        - Runs through
        - Stops and failed starts
        - Newton iterations per clock
      * - RST gating in the clock generator's CKC gate, 0.5 ns comb
        - 12 of 12
        - none
        - 1,345 to 1,365
      * - RST gating in the clock generator's CKC gate, 1 ns comb
        - 12 of 12
        - none
        - 1,083 to 1,093
      * - CKR gate in the top cell, 1 ns comb (the design)
        - 12 of 12
        - none
        - 1,132 to 1,144

   Once the gate became the subcircuit ckrgate (the same devices), the
   census at tt ran again: 12 of 12 through, no stop or failed start, 1,132
   to 1,144 iterations per clock and the same bitstream means, sine gain
   and power as before.

   The 1 ns comb runs the same trajectories without a stop at about 20%
   fewer iterations, so the decks now use it. With the design, a census at
   ss and ff (one mod_dc and one mod_sine run each) went through in all four
   runs, with no stop or failed start, at 1,098 to 1,154 iterations per
   clock, and a bitstream mean of 0.250 at both corners. At tt
   the bitstream mean was 0.2578 in both nominal runs and 0.242 to 0.258 in
   the eight samples, the sine gain +0.22 dB, the power 0.524 mW, and the
   lockstep fit an input weight of 0.4996 and a DAC weight of 0.2498 V with
   a residual of 0.012 mV. The runs took 2.2 to 2.3 CPU-s per clock on the
   machine of that session, which took about 2.0 ms per iteration with
   eight runs on its eight cores. The earlier design's first census with
   the 1 ns comb at ss and ff (one run of each deck) also ran through, at
   1,062 to 1,074 iterations per clock.

Phase swap refused without a figure
   In the same CI run the planted swap of phase 1 and phase 2 at int1 was
   not counted as caught. Every patched int1_settle run refused the step
   (+0.7 mV against +500 mV), but the settling script then exited with an
   error, which voids every figure of the run, and the sign-off counts only
   a row that goes from pass to fail. The script now prints the step
   first, leaves a wrong step untimed and exits normally, so the settling
   row has no value and the new project row on the step (490 to 510 mV,
   499.5 to 499.7 mV at the 12 conditions of that run) fails on its
   figure. The fault is aimed at that row. The patched copy was checked at
   tt 1.08 V 0 °C with the post script alone on the record of a patched
   run (step_mv = 0.697). In the CI run of commit ba25092 (2026-12-21) the
   sign-off counted the fault as caught.

Known answer of the loop-margin measurement
   The first test amplifier of the ota1_ac measurement was a transconductor
   with 500 kΩ outputs and a common mode set by an ideal source from CMC.
   In the held .op it landed with VCMO at -0.13 V and both outputs near
   -0.81 V, where the switches on the outputs conduct, so the Newton steps
   on the CMFB hold found no slope and ran to hundreds of volts, and the
   deck stopped without figures. The test amplifier in tests/cases now
   holds each output between the rails behind 100 Ω, takes its common-mode
   reference from VCMO, and draws its bias current through the same PMOS
   diode as ota1. Its held .op still fails gmin and source stepping and is
   found by the transient fallback, which makes one run take about 6 CPU
   minutes, but it lands within 0.6 mV of the settled summing nodes. The
   bench reads the sign of a loop from its real part at 3 MHz, so the test
   amplifier has its first pole at 300 kHz and its second at 50 MHz, which
   keeps the lag at 3 MHz below 90°. With a gain of 100 the run printed
   39.999 dB, a phase margin of 71.52° and a common-mode margin of 96.59°,
   against 40.00 dB, 71.54° and 96.51° computed from the elements and the
   phase-2 network. A loop that lags more than 90° at 3 MHz, as a second
   pole below about 50 MHz can make it, is reported as positive feedback
   although its margin may be positive. The loop of ota1 lags 81.8° there
   (tt, 1.08 V, 0 °C).

   The test amplifier's held .op depends on luck in the fallback. In scratch
   runs of its held deck at tt (2026-12-21) the direct Newton iteration and
   both kinds of gmin stepping failed for the test amplifier, while the held
   .op of the real ota1 completes by dynamic gmin stepping. With its gain set
   to 0 dynamic gmin stepping completed; bounding its inner stages, linear
   outputs, a 1 MΩ load on each output or 10 MΩ on each input did not help.
   What is left is the transient fallback, which starts from the state in
   which the stepping failed, and whether it lands depends on the rest of
   the rig: a change in the clock generator's CKC gate made it stop (see Stop
   in a mismatch sample during reset). A held transient of the rig from the
   transient's node voltages (the fallback alone, started cleanly) found the
   test amplifier's point at once, but on the real ota1 it drifted 250 mV in
   output common mode, so the bench keeps its order. Any change to the rig,
   such as the extracted int1 to come, can stop the test again; an amplifier
   whose held .op converges by stepping is still to be found.

   That happened when int1 lost its estimated wire loads to the drawn
   layout. The test runs the rig on the schematic of int1 with the test
   amplifier, and with a gain of 200 its first operating point now fails
   gmin stepping, source stepping and the transient fallback ('timestep too
   small' at CLK), so the deck gives no figures. The runs with a gain of 100
   and with the inverted amplifier still give their answers. The test with
   a gain of 200 stays in as a listed miss (xfail, in signoff/pending).

Real-number model
-----------------

Parameters ignored by Icarus
   The model first matched each parameter name of its file in a ``case``
   statement on a string. Icarus 13 compiles that, but at run time it
   reports an operand width mismatch, matches no branch and carries on, so
   an unknown name passed without an error, and no name could be trusted to
   have been set. The unit test of an unknown parameter showed it. The names
   are now matched in an ``if`` chain, and tests check that a DAC weight of
   0.125 V and a flat 40 dB gain table change the model's output exactly as
   the difference equations say.

End of the stimulus file
   Read with ``$fscanf``, the end of a stimulus file gave a count of 0
   rather than -1, so the model stopped on a 'garbled' line after the last
   one, and a ``%d`` field read ``x`` as a valid Y. Each line is now read
   with ``$fgets`` and ``$sscanf``, and a Y or RST that is unknown stops the
   run.

Drift in lockstep
   The first lockstep run at tt drifted from the transistors by up to 46 mV
   over the 200 cycles, and the swing error was 6.3% (+505/-606 mV against
   +500/-646 mV), inside the 10% of the specification but far above what the
   weights allow. The weight fit of the model bench also finds a constant
   step each cycle, -0.20 mV in int1 and -0.06 mV in int2 at tt, which the
   switches' charge leaves, and the first model left it out. In the free
   loop it acts as an input offset of 0.4 mV, which the loop removes, but in
   lockstep with the transistors' Y it adds up. With the step in the model
   the same run agrees within 0.95%, the largest difference being 7 mV
   (scratch run of the tt bench, 2026-12-21).

Probes of the extracted int1 in the model's decks
   The model bench assembles its decks from the sign-off's, and names inner
   nodes of int1 as its flat extraction does (xint1.xota_vbn for
   xint1.xota.vbn). The first version looked for the cell's name on the
   instance's first line only, missed it on int1's continuation lines, and
   ota1_swing stopped at its operating point on the unknown node. The bench
   now joins continuation lines before it reads an instance's cell, and a
   test checks the renaming on a continued instance.

Recovery measured on the bare range
   The first recovery count took the loop as recovered once v1 and v2 stayed
   inside the largest values of an undisturbed run. After a reset the
   trajectory differs, its peaks move by a few millivolts from cycle to
   cycle, and one late peak above the reference gave 4,623 cycles for a reset
   that clears both integrators. The range now has a margin of 1.1, and the
   same runs give 0 cycles after the reset and 10 after the overload (tests
   of the count with values at 1.08 and 1.12 times the range).

Model bench cost
   The model bench runs ota1_swing, ota2_swing, int1_settle and int1_noise
   at the four conditions of each corner, the weight and comparator runs at
   the corner's own, and a 243-cycle transistor run. At ss and ff it took
   1,020 and 1,060 s of one core (2026-12-21, beside two other jobs), of
   which the transistor run was about 460 s (268,000 to 270,000 Newton
   iterations, 1,100 to 1,110 per clock) and the block runs about 100 s per
   condition. The first model interpolated its gain tables by a linear
   search, and Icarus took 18 s for each 2¹⁶-cycle run; a search by halving
   gives the same bits in 8.5 s. The swing sweeps of the model bench now
   step the input by 16 µV instead of the 4 µV of the sign-off's ota1_swing,
   since the gain tables need a point every 50 mV of output.

DAC-sign fault that was no catch
   The first planted DAC fault reversed the references of int1's DAC
   switches in int1 itself (schematic and layout). The model bench's weight
   fit then found a DAC weight of -0.245 V, refused it and exited without
   figures. signoff counts a bench that gives no value as a crash, not as a
   caught fault, and the CI run of b968e43 failed on it. A model fitted to
   that int1 would also have followed the transistors to the same rail. The
   fault now exchanges int1's DAC selects where the modulator wires int1 to
   the clock generator, which the block rigs do not use, so the transistors'
   first integrator runs to one rail while the model in lockstep runs to the
   other. The swing error now compares each side's peak and divides by the
   transistors' larger peak, because the first form divided by each side's
   own peak and refused a v1 that never changed sign. The bench prints the
   swing error first, and where the transistors' v1 reaches a part of the
   sweep where ota1 has less than 20 dB of gain, ota1 was saturated and the
   bench gives no SNDR, so the planted fault costs one transistor run and
   the blocks at the corner's own condition.

sinc3_decim
-----------

Enables hidden from the reset run
   The combs' enables were first written as ``if (decimate)``. With the
   phase counter left out of reset, Icarus treated the unknown strobe as
   false, kept the registers as they were, and the reset run saw no unknown
   output. Each enable is now a select (``decimate ? new : old``), so an
   unknown strobe makes the registers unknown, and the test that leaves the
   counter out of reset counts unknown outputs.

Output word
   The first output stage weighted Y as +1 and -1 and mapped the window's
   sum onto ±2²¹, which left the word's last bit always 0 and needed the top
   code saturated. The word is now the sum of Y counted as 0 and 1 less
   2²⁰, so full scale is ±2²⁰, every code is used, and no input can wrap it.

Routing time
   The flow's own routing tracks miss the standard cells' grid, and routing
   took 7 min 50 s of wall time and 14 CPU-minutes. With tracks at 0.48 µm
   by 0.42 µm on Metal1 to Metal5 and a layer adjustment of 0.3
   (flow/sinc3_decim), it takes 2 min 23 s.

Clock period in the SDC
   The platform reads the clock period from a literal ``-period`` in the
   SDC to set the synthesis delay target. Given through a Tcl variable it
   read 0, and ABC ran with no delay target, so the period is written out.
