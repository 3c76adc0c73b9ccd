* watsd2 modulator top level
.subckt ckrgate VDD VSS CKC RSTI CKR
* Comparator clock held in reset by RST
* CKR is CKC held low while RST is high, so the comparator rests in its reset phase and
* Y stays low through the reset. In reset v2 sits within the offset of zero, and a
* comparator clocked then resolves a near-zero input every cycle, which stopped a
* mismatch sample of the whole-modulator transient; the latch needs no decision while
* RST clears it. The gate sits beside the comparator in the top cell, so the block rigs,
* which hold the clock generator and the comparator, are the same netlists as without it.
XMckin ckcb CKC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; light load on the CKC line
XMckip ckcb CKC VDD VDD sg13_lv_pmos w=1.12u l=0.13u ; about equal rise and fall
XMckrn1 CKR ckcb VSS VSS sg13_lv_nmos w=0.75u l=0.13u ; drops CKR with CKC, the comparator's reset
XMckrn2 CKR RSTI VSS VSS sg13_lv_nmos w=0.75u l=0.13u ; holds CKR low through the reset
XMckrp1 CKR ckcb ckra VDD sg13_lv_pmos w=2.24u l=0.13u ; two in series as one 1.12u device, a sharp CKR rise on the tail and reset gates
XMckrp2 ckra RSTI VDD VDD sg13_lv_pmos w=2.24u l=0.13u ; as XMckrp1, in series
.ends

.subckt sdm2 VDD VSS VINP VINN VREFP VREFN CLK RST Y

* references and bias
Xbias VDD VSS IB1 IB2 VCMO VCMI bias

* phase generator
Xclk VDD VSS CLK RST Y P1 P1B P1D P1DB P2 P2B DP DPB DN DNB CKC RSTI clkgen

* first integrator, loop-break pins joined here
Xint1 VDD VSS VINP VINN VREFP VREFN V1P V1N SUM1P SUM1N SUM1P SUM1N CM1 CM1
+ BN1P BN1P BN1N BN1N BP1P BP1P BP1N BP1N VCMO VCMI IB1
+ P1 P1B P2 P2B P1D P1DB DP DPB DN DNB RSTI int1

* second integrator
Xint2 VDD VSS V1P V1N VREFP VREFN V2P V2N SUM2P SUM2N SUM2P SUM2N CM2 CM2
+ BN2P BN2P BN2N BN2N VCMO VCMI IB2
+ P1 P1B P2 P2B P1D P1DB DP DPB DN DNB RSTI int2

* quantizer
Xckr VDD VSS CKC RSTI CKR ckrgate
Xcmp VDD VSS V2P V2N CKR RSTI Y YB comparator

* clock line loads, 20 fF each, and 3 fF on the short CKR beside the comparator
Cw_clk CLK VSS 20f
Cw_rst RST VSS 20f
Cw_p1 P1 VSS 20f
Cw_p1b P1B VSS 20f
Cw_p1d P1D VSS 20f
Cw_p1db P1DB VSS 20f
Cw_p2 P2 VSS 20f
Cw_p2b P2B VSS 20f
Cw_dp DP VSS 20f
Cw_dpb DPB VSS 20f
Cw_dn DN VSS 20f
Cw_dnb DNB VSS 20f
Cw_ckc CKC VSS 20f
Cw_ckr CKR VSS 3f
Cw_rsti RSTI VSS 20f

* signal and reference routes, 0.15 fF/um
Cw_v1p V1P VSS 6f
Cw_v1n V1N VSS 6f
Cw_v2p V2P VSS 4f
Cw_v2n V2N VSS 4f
Cw_y Y VSS 5f
Cw_vcmo VCMO VSS 15f
Cw_vcmi VCMI VSS 15f
Cw_ib1 IB1 VSS 3f
Cw_ib2 IB2 VSS 3f
Cw_refp VREFP VSS 15f
Cw_refn VREFN VSS 15f
.ends
