Design review
=============

Each row gives a failing case found in the plan before design work, its
severity, the fix now in the design, and the test or run that covers it.
Rows 13 to 15 come from a second reading of the plan. Rows C1 to C5, in the
second table, come from a review of the first cut on transistors.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The ota1 gain row read as loop gain. With β of about 0.6 in phase 2 an
       OTA of 48 dB open-loop gain reads 43.8 dB and fails everywhere.
     - high
     - The figure is the open-loop gain of ota1 in its phase-2 network, read
       at 10 Hz. ota1 is sized for 53 dB or more at every condition.
     - ota1_ac at 12 conditions, and the test of the gain and margin
       measurement on a two-pole amplifier of known gain (row R5)
   * - 2
     - Full scale stays 0.5 V at 1.08 V, so v1 still peaks at ±0.34 V per
       side. An OTA that clips at ±0.30 V gives 55.6 dB SNDR at −6 dBFS.
     - high
     - ota1 gives ±0.36 V per side with 40 dB or more at every supply, its
       output stack in weak inversion. The model takes gain against swing.
     - ota1_swing at 12 conditions (row R1), and the model bench, which
       takes ota1's and ota2's gain against swing at four conditions a corner
   * - 3
     - Held in phase 2, the summing and CMFB nodes touch only capacitors,
       gates and open switches, so a plain .op sets them by leakage and can
       rail the outputs.
     - medium
     - A clocked transient settles those nodes and the deck holds them at
       those values (through 300 kΩ noiseless resistors, because gate leakage
       moves a node held through 1 TΩ by volts). It stops without figures if
       the output common mode is more than 20 mV from VCMO or a held node
       is more than 2 mV from its settled value.
     - ota1_ac, ota2_ac, int1_noise
   * - 4
     - Two free-running chaotic runs were compared on peak swing, which a
       correct design fails at some corner about 7 times in 8.
     - high
     - The model runs in lockstep with the transistor run from its Y and
       input samples, and v1 is sampled once a cycle at the end of phase 1.
     - The model bench (swing_error_pct), and the planted exchange of int1's
       DAC selects in the modulator's wiring, which must move it out of its
       limit
   * - 5
     - At ss with wcs capacitors, 250 µS of input gm and 60° of margin give
       84 ns of settling.
     - medium
     - gm_in of 330 µS or more, a tail of 100 µA or more and 65° of margin
       in phase 2 as design targets.
     - int1_settle at 12 conditions
   * - 6
     - With the DAC sign flipped no charge moves, so a settling bench with no
       step passes. At reltol 1e-3 the node error exceeds the 0.5 mV band.
     - medium
     - The step must be +0.500 V differential within 2% before it is timed,
       at reltol 1e-5.
     - int1_settle and the tests of the settling script (known exponential,
       half step, inverted step, swapped phase, missing input), and the
       planted swap of phase 1 and phase 2 at int1, which must fail the
       step row of int1_settle (490 to 510 mV) at every condition
   * - 7
     - Referring .noise by the network gain multiplies the OTA noise by 3.3,
       so a 19.7 µV design prints 48 µV.
     - medium
     - The phase-2 part is the differential noise across Cs1, white part over
       the OSR and flicker integrated over the band, plus 2kT/(Cs1·OSR).
     - int1_noise, and the noise script's test on an RC network whose answer
       is kT/C
   * - 8
     - A 256-cycle mean carries up to 0.0098 of window error, so a 10 mV
       offset can take a mismatch sample to 0.0304 from 0.25.
     - low
     - Untrimmed input-referred offset of 8 mV differential or less.
     - bitstream_mean_mismatch, 4 samples
   * - 9
     - β rises to 0.86 in phase 1 and to 1 in reset, so 60° in phase 2
       becomes about 43°.
     - low
     - 65° in phase 2 as the target, and the margins in phase 1 and reset
       are printed with 45° as their target.
     - ota1_ac and ota2_ac
   * - 10
     - A Hann window over one period picks up DC, so a 10 mV offset moves
       the sine gain by 0.35 dB.
     - low
     - The fundamental comes from a least-squares fit of sine, cosine and DC.
     - mod_sine, and a script test with 0.04 FS of DC
   * - 11
     - CI reached its 30-minute aim with no margin.
     - low
     - The swapped-phase fault aims at int1_settle. The CPU time per clock
       is measured and the CI time recorded.
     - CI log and the README
   * - 12
     - The switched-capacitor CMFB corrects about a fifth of its error per
       cycle, so a floating start needs about 29 cycles.
     - low
     - Whole-modulator decks start powered down, hold RST to cycle 12 and
       open the measured window at cycle 43. The block rigs start at the
       operating point that bench elements set at t = 0, and check the
       output common mode after 2 cycles.
     - mod_dc, mod_sine, ota1_ac, ota2_ac, int1_noise
   * - 13
     - An SNDR tone at the 20 kHz band edge puts every harmonic out of band,
       so a −70 dBc third harmonic is never seen.
     - high
     - The SNDR tone is a coherent odd bin near 3 kHz (bin 37 of 2¹⁶), so
       harmonics two to six are in band.
     - The model bench, and the tests of its SNDR script (the ideal NTF and
       STF, a known third harmonic at −70 dBc, a factor of 2 in amplitude,
       garbled and missing records)
   * - 14
     - SNDR is only evaluated at ss 1.08 V 0 °C and ff 1.32 V 85 °C, but the
       output stack is squeezed most at 1.08 V and 85 °C.
     - medium
     - The model bench takes gain against swing, settling and noise at
       1.08 V and 1.32 V and at 0 °C and 85 °C for each process corner, and
       prints the lowest SNDR.
     - The model bench at tt, ss and ff
   * - 15
     - Settling timed against the end of an ordinary phase 2 hides a slow
       tail. A 0.4% tail with a 100 ns time constant reads about 70 ns
       instead of 139 ns.
     - medium
     - The measured phase 2 is held for 650 ns and the ±0.1% band is centred
       on the value reached there.
     - int1_settle, and a settling-script test with that tail

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms, and its transient stalls and
noise were measured in scratch runs at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The phase drivers switched the switch gates in about 0.3 ns, between
       the simulator's breakpoints. mod_dc stopped with 'timestep too small'
       about once per 100 clocks, so a 296-cycle run ended about one time in
       twenty.
     - high
     - Each phase line has its own long-channel driver, with 10 to 90% edges
       of 1.0 ns or more at every condition, and the gaps are sensed on every
       phase line and complement so that no two phases conduct together.
     - The clkgen bench and its rows at 12 conditions, the stall census
       (``make census``) and every whole-modulator run of the sign-off
   * - C2
     - Each folding sink carried less than the tail (ota1 154 µA against
       215 µA, ota2 18.75 µA against 30 µA), so in every slew the NMOS
       cascode cut off and the boosters railed.
     - medium
     - Each sink carries about 1.2 times the tail in both OTAs at every
       corner.
     - int1_settle, which prints the booster recovery, and later the model's
       gain against swing
   * - C3
     - The booster loops are feedback amplifiers whose stability was never
       shown.
     - medium
     - Each booster loop has a loop-break pin pair and is measured by
       voltage and current injection at the held operating point.
     - ota1_ac and ota2_ac (booster margins and loop gains), int1_settle
       (booster recovery after the phase-2 slew)
   * - C4
     - ota1's input pair carried 62% of its in-band noise power, and the
       in-band noise read 44.0 µVrms against 25 µVrms.
     - high
     - The input pair is 480 µm/0.4 µm in weak inversion, every branch
       behind it runs at half the current, and the sinks, loads and
       boosters are larger for their flicker. The estimate is 16.0 to
       19.0 µVrms at the 12 conditions.
     - int1_noise at 12 conditions
   * - C5
     - The comparator cell carried an initial condition on its latch, a
       simulation aid inside the product that also took part in the stalls.
     - low
     - RST clears the latch through a third input of its clearing gate, and
       no cell carries an initial condition.
     - mod_dc, mod_sine, comparator

Review of the corners work
--------------------------

The design of the corners work was read as netlists and waveforms and measured
in scratch runs on the schematic: a DC sweep of ota1's gain against output
swing at the 12 conditions, the ideal loop run with that gain curve in the
first integrator, a fit of the transistor loop's v1 steps against the
difference equation, and whole-modulator runs with a breakpoint comb, backward
Euler and a powered-down start.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 1.08 V and 85 °C ota1 kept only 33.9 dB (ff), 37.3 dB (tt) and
       40.9 dB (ss) of open-loop gain at ±0.34 V per side, the v1 peak of a
       −6 dBFS input. With that curve in the first integrator the ideal
       loop gives about 76 dB at ff, and with 37.1 µVrms of in-band noise
       the SNDR at −6 dBFS could not reach 74 dB at the worst corner.
     - high
     - ota1 keeps 42 dB or more at ±0.34 V per side at every condition,
       as a row of the project from a static sweep.
     - ota1_swing (edge_gain_db) at 12 conditions, and later the model's
       SNDR at four conditions per corner
   * - R2
     - Any change to a modulator cell moves every trajectory of the whole
       transient. The first ota1 resized for noise stopped mod_dc at tt in
       cycle 152 with 'timestep too small' and was taken back.
     - high
     - Bench breakpoints every 1 ns through the 16 ns after each CLK
       edge in the whole-modulator decks (0.5 ns until both had the same
       census), the stall census with the sign-off's mismatch samples after
       every change to a modulator cell, with its counts recorded, and the
       comparator held in reset while RST is high, since a mismatch sample
       stopped while the comparator resolved v2 in reset.
     - ``make census`` and every whole-modulator run of the sign-off
   * - R3
     - The operating point of the whole modulator at t = 0 failed for one of
       eight DC inputs 0.1 mV apart (singular matrix in the clock logic).
     - medium
     - The whole-modulator decks solve no operating point. Every node starts
       at 0 V, the supply, references and input ramp up in 0.5 µs, the clock
       starts at cycle 3 and RST is held to cycle 12, so the bias start-up,
       RST and the CMFB bring the circuit up.
     - ``make census``, which counts failed starts, and every
       whole-modulator run
   * - R4
     - With everything of the specification in CI the run would take 200 to
       330 CPU-minutes, which a 2-core machine cannot finish in 120 minutes.
       Step control does not help, and about 130 of some 330 transistors are
       the clock generator's.
     - high
     - A clock generator of custom long-channel gates with fewer events per
       CLK edge, a breakpoint comb every 1 ns instead of every 0.5 ns, and
       ``make test`` within 150 CPU-minutes (143, 151, 129 and 148 in four
       CI runs of the same circuits, about 1,140 Newton iterations per clock,
       and 107 and 101 with the drawn int1 on a faster machine at the same
       iterations, so still listed at its limit).
     - The CPU total that ``.ci/run`` prints, and the Newton iterations per
       clock in the README
   * - R5
     - The gain and margin measurement had no working known-answer test. The
       inverted-amplifier test passed only because the rig's operating point
       failed.
     - low
     - A test amplifier that the rig can bias, with a gain and margin known
       from its elements. Its held .op is still found only by the transient
       fallback, so a change to the rig can stop the test (design notes,
       Known answer of the loop-margin measurement).
     - tests of the loop-margin measurement
   * - R6
     - A 12 ns comb ends before the DAC step and int1's first response at ss
       (about 14 ns after the edge), and a census of DC inputs alone never
       runs the sine deck.
     - high
     - The comb runs through 16 ns, and the census runs full-length mod_dc
       and mod_sine at tt, ss and ff.
     - ``make census``
   * - R7
     - The DAC selects opened before P2 at the end of phase 2, so their
       Y-dependent channel charge went into Ci1 and the DAC weight read 2.0%
       above 0.25 V at tt.
     - medium
     - P2 opens before the DAC selects, and the model will take each
       integrator's input and DAC weights from a block simulation at its
       corner.
     - The clkgen bench (p2_lead_ns), and the lockstep fit that mod_sine
       prints (dac_weight_v)
   * - R8
     - With the clock starting at cycle 3, a 296-cycle run holds 294 rising
       edges where the modulator script needs 297, so every whole-modulator
       row would go unmeasured.
     - medium
     - The whole-modulator decks run 299 cycles, the window starts at cycle
       43 and the power window covers the same 256 cycles.
     - mod_dc, mod_sine
