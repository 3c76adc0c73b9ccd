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

ota2 margin in phase 1 and reset
   With only the comparator as load, ota2 had about 20° of phase margin in
   phase 1 and in reset. Each output now carries 200 fF and the input pair
   is smaller.

Benches
-------

Holding the summing nodes through 1 TΩ
   The plan held the floating summing and CMFB nodes through 1 TΩ for .op,
   .ac and .noise. Gate leakage into those nodes is about 44 pA at tt and up
   to 0.5 nA at ff and 85 °C, which moves a node held through 1 TΩ by volts.
   The holds are 1 GΩ, and their sources are corrected twice for the
   leakage, so that the held nodes sit within 2 mV of their settled values.
   The deck stops without figures otherwise.

Voltage injection at the CMFB pins
   The CMFB sense node and the control gate have impedances of the same
   order, so voltage injection alone put the common-mode crossover at
   165 MHz where it is 67 MHz. Every loop is now measured by voltage and by
   current injection, combined as Middlebrook describes.

Feedthrough at the end of phase 2
   The falling edge of phase 2 couples about 4 mV into v1. The settling
   script reads the final value 2 ns before the phase-2 line crosses half
   the supply.

Run time of the whole modulator
   The whole modulator (about 320 transistors of PSP, half of them in the
   clock generator) took 16.5 CPU-s per clock at reltol 1e-4 with a 1 ns
   step limit. KLU, reltol 1e-3 and a 2 ns limit bring it to about 7 CPU-s
   per clock, still seven times the 1 CPU-s budget of the plan.
