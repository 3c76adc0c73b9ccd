* StrongARM comparator with set-reset latch

.subckt comparator VDD VSS INP INN CK RST Y YB

* Switch the tail
XMtail tail CK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; strong enough that the pair sets the current

* Sense the input
* Long channels lower the threshold, which leaves overdrive at a 0.54 V common mode at ss.
XMinp dip INP tail VSS sg13_lv_nmos w=8u l=0.3u ng=4 ; area for about 5 mV offset sigma, decides 1 mV in 1.2 ns at ss
XMinn din INN tail VSS sg13_lv_nmos w=8u l=0.3u ng=4 ; matched to XMinp

* Regenerate
XMnp outp outn dip VSS sg13_lv_nmos w=1u l=0.13u ; regeneration gm with little load on the outputs
XMnn outn outp din VSS sg13_lv_nmos w=1u l=0.13u ; matched to XMnp
XMpp outp outn VDD VDD sg13_lv_pmos w=1u l=0.13u ; pulls the losing side back to VDD
XMpn outn outp VDD VDD sg13_lv_pmos w=1u l=0.13u ; matched to XMpp

* Precharge outputs and inner nodes while CK is low
XMrop outp CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; precharges 15 fF well within the 97 ns reset
XMron outn CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; matched to XMrop
XMrip dip CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; clears the memory of the last decision
XMrin din CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; matched to XMrip

* Isolate the StrongARM outputs
* The latch gates load their inputs differently in each state, which gave several
* mV of hysteresis, so each output sees one inverter in the same state every cycle.
Xsetb setb outp VDD VSS sg13g2_inv_1 ; minimum load on the regenerating node
Xclrb clrb outn VDD VSS sg13g2_inv_1 ; matched to Xsetb

* Hold the decision through the reset
* A falling outp sets the latch, so Y is high when INP is above INN. RST clears q, so the
* latch has one state while the modulator is reset and never starts from its balance point.
Xset qb setb q VSS VDD VSS sg13g2_nor3_1 ; minimum, drives one gate and one inverter
Xclr q clrb qb RST VDD VSS sg13g2_nor3_1 ; matched to Xset, third input clears

* Buffer the outputs
Xy Y qb VDD VSS sg13g2_inv_1 ; drives the clkgen input and wire
Xyb YB q VDD VSS sg13g2_inv_1 ; equal load on both latch nodes

.ends
