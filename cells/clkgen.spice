* Two-phase clock generator

.subckt clkgen VDD VSS CLK RST Y P1 P1B P1D P1DB P2 P2B DP DPB DN DNB CKC RSTI

* Buffer the clock input
Xclkn clkn CLK VDD VSS sg13g2_inv_1 ; one input load for the bench source
Xclki clki clkn VDD VSS sg13g2_inv_1 ; drives one NAND input

* Cross-couple the NAND pair
* Each NAND waits for the other phase's last output to fall, sensed on the output
* nets themselves, so the gap holds whatever the top-level wire load.
Xn1 n1 clki fb1 VDD VSS sg13g2_nand2_1 ; drives one inv_2
Xn2 n2 clkn fb2 VDD VSS sg13g2_nand2_1 ; drives one inv_2

* Drive phase 1 and its complement
Xp1 P1 n1 VDD VSS sg13g2_inv_2 ; 150 fF plus wire under 1 ns at ss
Xp1b P1B P1 VDD VSS sg13g2_inv_2 ; 100 fF plus wire under 1 ns at ss

* Delay phase 1 for bottom-plate sampling
Xd1a p1n P1 VDD VSS sg13g2_inv_1 ; with the three stages below keeps P1D 0.5 ns behind P1 at ff
Xd1b p1late p1n VDD VSS sg13g2_inv_1 ; drives one inv_2
Xp1db P1DB p1late VDD VSS sg13g2_inv_2 ; 150 fF plus wire under 1 ns at ss
Xp1d P1D P1DB VDD VSS sg13g2_inv_2 ; 150 fF plus wire under 1 ns at ss

* Clock the comparator from phase 1
Xckc CKC P1 VDD VSS sg13g2_inv_1 ; 30 fF plus wire

* Sense the end of phase 1 and delay it
* The long NMOS discharging a MIM capacitor sets most of the gap, which then
* spreads less over the corners than a chain of gates. The reverse edge is fast.
Xs2 e1 P1 P1D VDD VSS sg13g2_nor2_1 ; minimum, part of the gap delay
XMd2n e1s e1 VSS VSS sg13_lv_nmos w=0.3u l=1u ; most of the 2.3 ns gap at tt
XMd2p e1s e1 VDD VDD sg13_lv_pmos w=1u l=0.13u ; quick recharge
XCd2 e1s VSS cap_cmim w=7.7u l=7.7u ; 90 fF delay capacitor
Xf2 fb2 e1s VDD VSS sg13g2_inv_1 ; squares the slow edge

* Drive phase 2 and its complement
Xp2 P2 n2 VDD VSS sg13g2_inv_2 ; 150 fF plus wire under 1 ns at ss
Xp2b P2B P2 VDD VSS sg13g2_inv_2 ; 100 fF plus wire under 1 ns at ss

* Buffer the comparator decision
Xyn yn Y VDD VSS sg13g2_inv_1 ; light load on the comparator output
Xyp yp yn VDD VSS sg13g2_inv_1 ; drives one NAND input

* Delay the rise of phase 2 for the DAC selects
* The NAND3 also takes P2 itself, so the selects rise late and fall right after P2.
XMd3n p2s P2 VSS VSS sg13_lv_nmos w=0.3u l=1u ; gives the comparator 3 ns after P1 falls at ff
XMd3p p2s P2 VDD VDD sg13_lv_pmos w=1u l=0.13u ; quick recharge
XCd3 p2s VSS cap_cmim w=4u l=4u ; 24 fF delay capacitor
Xf3 p2late p2s VDD VSS sg13g2_inv_1 ; squares the slow edge
Xselp dpn P2 p2late yp VDD VSS sg13g2_nand3_1 ; drives one inv_2
Xseln dnn P2 p2late yn VDD VSS sg13g2_nand3_1 ; drives one inv_2
Xdp DP dpn VDD VSS sg13g2_inv_2 ; 120 fF plus wire under 1 ns at ss
Xdpb DPB DP VDD VSS sg13g2_inv_2 ; 120 fF plus wire under 1 ns at ss
Xdn DN dnn VDD VSS sg13g2_inv_2 ; 120 fF plus wire under 1 ns at ss
Xdnb DNB DN VDD VSS sg13g2_inv_2 ; 120 fF plus wire under 1 ns at ss

* Sense the end of phase 2 and delay it
Xs1 e2 P2 DP DN VDD VSS sg13g2_nor3_1 ; minimum, part of the gap delay
XMd1n e2s e2 VSS VSS sg13_lv_nmos w=0.3u l=1u ; most of the 2.3 ns gap at tt
XMd1p e2s e2 VDD VDD sg13_lv_pmos w=1u l=0.13u ; quick recharge
XCd1 e2s VSS cap_cmim w=7.7u l=7.7u ; 90 fF delay capacitor
Xf1 fb1 e2s VDD VSS sg13g2_inv_1 ; squares the slow edge

* Buffer the reset
Xrst RSTI RST VDD VSS sg13g2_buf_1 ; 30 fF plus wire

.ends
