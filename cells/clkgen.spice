* Two-phase clock generator

.subckt clkgen VDD VSS CLK RST Y P1 P1B P1D P1DB P2 P2B DP DPB DN DNB CKC RSTI

* Buffer the clock input
Xclkn clkn CLK VDD VSS sg13g2_inv_1 ; one input load for the bench source
Xclki clki clkn VDD VSS sg13g2_inv_1 ; drives one NAND input

* Cross-couple the NAND pair
* Each NAND waits until the last lines of the other phase, complements included,
* have crossed their switching levels, sensed on the output nets themselves.
Xn1 n1 clki fb1 VDD VSS sg13g2_nand2_1 ; minimum, drives a1 and the P1 driver
Xn2 n2 clkn fb2 VDD VSS sg13g2_nand2_1 ; minimum, drives a2

* Drive phase 1 and its complement
* Every phase line has a long-channel inverter of its own, sized for 10-90% edges
* of about 1.5 ns at ff on the switch gates and 20 fF of wire. Sharper edges stall
* the whole-modulator transient. Long channels keep the edges within 1.0 to 2.4 ns
* over the corners, and their current rises at 0 C, where the edges are fastest.
Xa1 a1 n1 VDD VSS sg13g2_inv_1 ; sharp complement for the P1B driver
XMp1n P1 n1 VSS VSS sg13_lv_nmos w=0.32u l=1u ; 1.5 ns fall at ff on 50 fF
XMp1p P1 n1 VDD VDD sg13_lv_pmos w=1.43u l=1u ; 1.5 ns rise at ff on 50 fF
XMp1bn P1B a1 VSS VSS sg13_lv_nmos w=0.25u l=1u ; 1.5 ns fall at ff on 35 fF
XMp1bp P1B a1 VDD VDD sg13_lv_pmos w=0.92u l=1u ; 1.5 ns rise at ff on 35 fF

* Clock the comparator from phase 1
Xs1 s1 P1 VDD VSS sg13g2_inv_1 ; senses P1 at mid-swing, drives the P1D driver
Xs1b s1b s1 VDD VSS sg13g2_inv_1 ; drives the P1DB driver and CKC
Xckc CKC s1b VDD VSS sg13g2_inv_1 ; comparator tail and reset gates plus wire

* Delay phase 1 for bottom-plate sampling
* P1D starts to fall only once P1 has passed mid-swing, where the OTA-side
* switches at VCMI are already off.
XMp1dn P1D s1 VSS VSS sg13_lv_nmos w=0.41u l=1u ; 1.5 ns fall at ff on 61 fF
XMp1dp P1D s1 VDD VDD sg13_lv_pmos w=1.89u l=1u ; 1.5 ns rise at ff on 61 fF
XMp1dbn P1DB s1b VSS VSS sg13_lv_nmos w=0.67u l=1u ; 1.5 ns fall at ff on 93 fF
XMp1dbp P1DB s1b VDD VDD sg13_lv_pmos w=2.52u l=1u ; 1.5 ns rise at ff on 93 fF

* Sense the end of phase 1 and delay it
* The long NMOS discharging a MIM capacitor sets most of the gap, which then
* spreads less over the corners than a chain of gates. The reverse edge is fast.
Xs2 e1 P1D P1DB VDD VSS sg13g2_nor2b_1 ; high once P1D is low and P1DB high
XMd2n e1s e1 VSS VSS sg13_lv_nmos w=0.3u l=1u ; most of the 1.9 to 4.8 ns gap
XMd2p e1s e1 VDD VDD sg13_lv_pmos w=1u l=0.13u ; quick recharge
XCd2 e1s VSS cap_cmim w=6.9u l=6.9u ; 71 fF delay capacitor
Xf2 fb2 e1s VDD VSS sg13g2_inv_1 ; squares the slow edge

* Drive phase 2 and its complement
* P2 also holds on while a DAC select is high, so the selects fall first.
Xa2 a2 n2 VDD VSS sg13g2_inv_1 ; enables the DAC selects
Xb2 b2 a2 DP DN VDD VSS sg13g2_nor3_1 ; minimum, feeds the P2 driver
Xc2 c2 b2 VDD VSS sg13g2_inv_1 ; feeds the P2B driver
XMp2n P2 b2 VSS VSS sg13_lv_nmos w=0.44u l=1u ; 1.5 ns fall at ff on 62 fF
XMp2p P2 b2 VDD VDD sg13_lv_pmos w=1.97u l=1u ; 1.5 ns rise at ff on 62 fF
XMp2bn P2B c2 VSS VSS sg13_lv_nmos w=0.27u l=1u ; 1.5 ns fall at ff on 38 fF
XMp2bp P2B c2 VDD VDD sg13_lv_pmos w=1.05u l=1u ; 1.5 ns rise at ff on 38 fF

* Buffer the comparator decision
Xyn yn Y VDD VSS sg13g2_inv_1 ; light load on the comparator output
Xyp yp yn VDD VSS sg13g2_inv_1 ; drives one NAND input

* Delay the rise of phase 2 for the DAC selects
* The delay starts from a2 and not from P2, because P2 waits for the selects and
* would otherwise latch with them.
XMd3n p2s a2 VSS VSS sg13_lv_nmos w=0.3u l=1u ; selects rise 3.7 ns or more after P1 falls
XMd3p p2s a2 VDD VDD sg13_lv_pmos w=1u l=0.13u ; quick recharge
XCd3 p2s VSS cap_cmim w=4u l=4u ; 24 fF delay capacitor
Xf3 p2late p2s VDD VSS sg13g2_inv_1 ; squares the slow edge

* Drive the DAC selects
Xselp dpn a2 p2late yp VDD VSS sg13g2_nand3_1 ; minimum
Xseln dnn a2 p2late yn VDD VSS sg13g2_nand3_1 ; minimum
Xdpi dpi dpn VDD VSS sg13g2_inv_1 ; feeds the DPB driver
Xdni dni dnn VDD VSS sg13g2_inv_1 ; feeds the DNB driver
XMdpn DP dpn VSS VSS sg13_lv_nmos w=0.53u l=1u ; 1.5 ns fall at ff on 83 fF
XMdpp DP dpn VDD VDD sg13_lv_pmos w=2.59u l=1u ; 1.5 ns rise at ff on 83 fF
XMdpbn DPB dpi VSS VSS sg13_lv_nmos w=0.92u l=1u ; 1.5 ns fall at ff on 125 fF
XMdpbp DPB dpi VDD VDD sg13_lv_pmos w=3.55u l=1u ; 1.5 ns rise at ff on 125 fF
XMdnn DN dnn VSS VSS sg13_lv_nmos w=0.53u l=1u ; as DP
XMdnp DN dnn VDD VDD sg13_lv_pmos w=2.59u l=1u ; as DP
XMdnbn DNB dni VSS VSS sg13_lv_nmos w=0.92u l=1u ; as DPB
XMdnbp DNB dni VDD VDD sg13_lv_pmos w=3.55u l=1u ; as DPB

* Sense the end of phase 2 and delay it
Xs3 w2 P2B DPB DNB VDD VSS sg13g2_nand3_1 ; low once every complement is high
Xs4 e2 P2 DP DN w2 VDD VSS sg13g2_nor4_1 ; high once every phase-2 line is off
XMd1n e2s e2 VSS VSS sg13_lv_nmos w=0.3u l=1u ; most of the 1.9 to 4.8 ns gap
XMd1p e2s e2 VDD VDD sg13_lv_pmos w=1u l=0.13u ; quick recharge
XCd1 e2s VSS cap_cmim w=6.9u l=6.9u ; 71 fF delay capacitor
Xf1 fb1 e2s VDD VSS sg13g2_inv_1 ; squares the slow edge

* Buffer the reset
Xrst RSTI RST VDD VSS sg13g2_buf_1 ; 30 fF plus wire

.ends
