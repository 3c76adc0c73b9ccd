* Two-phase clock generator

.subckt clkgen VDD VSS CLK RST Y P1 P1B P1D P1DB P2 P2B DP DPB DN DNB CKC RSTI

* Buffer the clock input
XMckbn ckb CLK VSS VSS sg13_lv_nmos w=0.6u l=0.5u ; one input load for the bench source
XMckbp ckb CLK VDD VDD sg13_lv_pmos w=1.5u l=0.5u ; balanced with the NMOS
XMckn ck ckb VSS VSS sg13_lv_nmos w=0.6u l=0.5u ; second polarity for the phase gates
XMckp ck ckb VDD VDD sg13_lv_pmos w=1.5u l=0.5u ; balanced with the NMOS

* Sense the end of phase 2
XMw2n1 w2 P2B w2a VSS sg13_lv_nmos w=0.45u l=0.5u ; low once every complement is high
XMw2n2 w2a DPB w2b VSS sg13_lv_nmos w=0.45u l=0.5u ; stack of three
XMw2n3 w2b DNB VSS VSS sg13_lv_nmos w=0.45u l=0.5u ; stack of three
XMw2p1 w2 P2B VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; any complement low holds w2 high
XMw2p2 w2 DPB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; as above
XMw2p3 w2 DNB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; as above
XMe2p1 e2 P2 e2a VDD sg13_lv_pmos w=0.7u l=0.5u ; high once every phase-2 line is off
XMe2p2 e2a DP e2b VDD sg13_lv_pmos w=0.7u l=0.5u ; weak stack of four sets the gap
XMe2p3 e2b DN e2c VDD sg13_lv_pmos w=0.7u l=0.5u ; stack of four
XMe2p4 e2c w2 VDD VDD sg13_lv_pmos w=0.7u l=0.5u ; stack of four
XMe2n1 e2 P2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; any line on pulls e2 low
XMe2n2 e2 DP VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; as above
XMe2n3 e2 DN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; as above
XMe2n4 e2 w2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; as above
XMe2in e2n e2 VSS VSS sg13_lv_nmos w=0.4u l=0.5u ; complement for the P1 gate
XMe2ip e2n e2 VDD VDD sg13_lv_pmos w=0.8u l=0.5u ; complement for the P1 gate

* Drive phase 1 and its complement
XMp1n1 P1 ckb VSS VSS sg13_lv_nmos w=0.31u l=0.5u ; 1.5 ns fall at ff on 95 fF
XMp1n2 P1 e2n VSS VSS sg13_lv_nmos w=0.31u l=0.5u ; as above
XMp1p1 P1 ckb p1a VDD sg13_lv_pmos w=3u l=0.5u ; 1.5 ns rise at ff on 95 fF, stack of two
XMp1p2 p1a e2n VDD VDD sg13_lv_pmos w=3u l=0.5u ; stack of two
XMp1bn1 P1B ck p1ba VSS sg13_lv_nmos w=0.46u l=0.5u ; 1.5 ns fall at ff on 65 fF, stack of two
XMp1bn2 p1ba e2 VSS VSS sg13_lv_nmos w=0.46u l=0.5u ; stack of two
XMp1bp1 P1B ck VDD VDD sg13_lv_pmos w=0.9u l=0.5u ; 1.5 ns rise at ff on 65 fF
XMp1bp2 P1B e2 VDD VDD sg13_lv_pmos w=0.9u l=0.5u ; as above

* Clock the comparator from phase 1
XMckcn CKC P1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ; comparator tail and reset gates plus wire
XMckcp CKC P1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ; as above

* Delay phase 1 for bottom-plate sampling
XMp1dn P1D P1B VSS VSS sg13_lv_nmos w=0.41u l=1u ; 1.5 ns fall at ff on 61 fF
XMp1dp P1D P1B VDD VDD sg13_lv_pmos w=1.89u l=1u ; 1.5 ns rise at ff on 61 fF
XMp1dbn P1DB P1 VSS VSS sg13_lv_nmos w=0.62u l=1u ; 1.5 ns fall at ff on 93 fF
XMp1dbp P1DB P1 VDD VDD sg13_lv_pmos w=2.52u l=1u ; 1.5 ns rise at ff on 93 fF

* Sense the end of phase 1
XMun u P1DB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; low once P1DB is high
XMup u P1DB VDD VDD sg13_lv_pmos w=0.6u l=0.5u ; as above
XMe1p1 e1 P1D e1a VDD sg13_lv_pmos w=0.6u l=0.5u ; high once P1D is low and P1DB high
XMe1p2 e1a u VDD VDD sg13_lv_pmos w=0.6u l=0.5u ; weak stack sets the gap
XMe1n1 e1 P1D VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; either line on pulls e1 low
XMe1n2 e1 u VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; as above
XCe1 e1 VSS cap_cmim w=3u l=3u ; 13.5 fF delay capacitor
XMe1in e1n e1 VSS VSS sg13_lv_nmos w=0.4u l=0.5u ; complement for the P2 gate
XMe1ip e1n e1 VDD VDD sg13_lv_pmos w=0.8u l=0.5u ; complement for the P2 gate

* Drive phase 2 and its complement
XMp2n1 P2 ck VSS VSS sg13_lv_nmos w=0.24u l=0.5u ; 1.5 ns fall at ff on 66 fF
XMp2n2 P2 e1n VSS VSS sg13_lv_nmos w=0.24u l=0.5u ; as above
XMp2p1 P2 ck p2a VDD sg13_lv_pmos w=2.1u l=0.5u ; 1.5 ns rise at ff on 66 fF, stack of two
XMp2p2 p2a e1n VDD VDD sg13_lv_pmos w=2.1u l=0.5u ; stack of two
XMp2bn1 P2B ckb p2ba VSS sg13_lv_nmos w=0.27u l=0.5u ; 1.5 ns fall at ff on 38 fF, stack of two
XMp2bn2 p2ba e1 VSS VSS sg13_lv_nmos w=0.27u l=0.5u ; stack of two
XMp2bp1 P2B ckb VDD VDD sg13_lv_pmos w=0.52u l=0.5u ; 1.5 ns rise at ff on 38 fF
XMp2bp2 P2B e1 VDD VDD sg13_lv_pmos w=0.52u l=0.5u ; as above

* Delay the DAC selects behind P2
XMsdn sd P2 VSS VSS sg13_lv_nmos w=0.8u l=1u ; slow fall, selects wait for Y
XMsdp sd P2 VDD VDD sg13_lv_pmos w=2u l=0.5u ; prompt rise once P2 falls
XMsen se sd VSS VSS sg13_lv_nmos w=0.4u l=1u ; enable for the complement gates
XMsep se sd VDD VDD sg13_lv_pmos w=1.6u l=1u ; enable for the complement gates
XMynn yn Y VSS VSS sg13_lv_nmos w=0.4u l=1u ; light load on the comparator output
XMynp yn Y VDD VDD sg13_lv_pmos w=1.6u l=1u ; light load on the comparator output

* Drive the DAC selects
XMdpn1 DP sd VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; 1.5 ns fall at ff on 83 fF
XMdpn2 DP yn VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; as above
XMdpp1 DP sd dpa VDD sg13_lv_pmos w=2.65u l=0.5u ; 1.5 ns rise at ff on 83 fF, stack of two
XMdpp2 dpa yn VDD VDD sg13_lv_pmos w=2.65u l=0.5u ; stack of two
XMdnn1 DN sd VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; as DP
XMdnn2 DN Y VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; as DP
XMdnp1 DN sd dna VDD sg13_lv_pmos w=2.65u l=0.5u ; as DP
XMdnp2 dna Y VDD VDD sg13_lv_pmos w=2.65u l=0.5u ; as DP
XMdpbn1 DPB se dpba VSS sg13_lv_nmos w=0.9u l=0.5u ; 1.5 ns fall at ff on 125 fF, stack of two
XMdpbn2 dpba Y VSS VSS sg13_lv_nmos w=0.9u l=0.5u ; stack of two
XMdpbp1 DPB se VDD VDD sg13_lv_pmos w=2u l=0.5u ; 1.5 ns rise at ff on 125 fF
XMdpbp2 DPB Y VDD VDD sg13_lv_pmos w=2u l=0.5u ; as above
XMdnbn1 DNB se dnba VSS sg13_lv_nmos w=0.9u l=0.5u ; as DPB
XMdnbn2 dnba yn VSS VSS sg13_lv_nmos w=0.9u l=0.5u ; as DPB
XMdnbp1 DNB se VDD VDD sg13_lv_pmos w=2u l=0.5u ; as DPB
XMdnbp2 DNB yn VDD VDD sg13_lv_pmos w=2u l=0.5u ; as DPB

* Buffer the reset
XMrsn rstn RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; light load on the reset input
XMrsp rstn RST VDD VDD sg13_lv_pmos w=0.75u l=0.13u ; light load on the reset input
XMrsin RSTI rstn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ; 30 fF plus wire
XMrsip RSTI rstn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ; 30 fF plus wire

.ends
