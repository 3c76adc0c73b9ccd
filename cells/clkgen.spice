* Two-phase clock generator

.subckt clkgen VDD VSS CLK RST Y P1 P1B P1D P1DB P2 P2B DP DPB DN DNB CKC RSTI

* Buffer the clock input
XMckbn ckb CLK VSS VSS sg13_lv_nmos w=0.6u l=0.5u ; one input load on CLK, L 0.5u to soften its edge
XMckbp ckb CLK VDD VDD sg13_lv_pmos w=1.5u l=0.5u ; about equal rise and fall
XMckn ck ckb VSS VSS sg13_lv_nmos w=0.6u l=0.5u ; drives P1B, P2 and their gates, about 40 fF
XMckp ck ckb VDD VDD sg13_lv_pmos w=1.5u l=0.5u ; about equal rise and fall

* Sense the end of phase 2
* e2 rises only once P2, DP and DN are low and their complements high. Each phase
* line is a gate of the clock and one such sense node, so with CLK low phase 1 is
* forced off and no node holds a state, and the logic needs no start.
XMw2n1 w2 P2B w2a VSS sg13_lv_nmos w=0.45u l=0.5u ; small, pulls w2 low once every complement is high
XMw2n2 w2a DPB w2b VSS sg13_lv_nmos w=0.45u l=0.5u ; as XMw2n1, in series
XMw2n3 w2b DNB VSS VSS sg13_lv_nmos w=0.45u l=0.5u ; as XMw2n1, in series
XMw2p1 w2 P2B VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; minimum, holds w2 high while a complement is low
XMw2p2 w2 DPB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; as XMw2p1
XMw2p3 w2 DNB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; as XMw2p1
XMe2p1 e2 P2 e2a VDD sg13_lv_pmos w=0.7u l=0.5u ; weak stack of four sets most of the gap after CLK rises
XMe2p2 e2a DP e2b VDD sg13_lv_pmos w=0.7u l=0.5u ; as XMe2p1, in series
XMe2p3 e2b DN e2c VDD sg13_lv_pmos w=0.7u l=0.5u ; as XMe2p1, in series
XMe2p4 e2c w2 VDD VDD sg13_lv_pmos w=0.7u l=0.5u ; as XMe2p1, in series
XMe2n1 e2 P2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; minimum, any phase-2 line on pulls e2 low
XMe2n2 e2 DP VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; as XMe2n1
XMe2n3 e2 DN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; as XMe2n1
XMe2n4 e2 w2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; as XMe2n1
XMe2in e2n e2 VSS VSS sg13_lv_nmos w=0.4u l=0.5u ; drives the P1 gate, about 20 fF
XMe2ip e2n e2 VDD VDD sg13_lv_pmos w=0.8u l=0.5u ; about equal rise and fall

* Drive phase 1 and its complement
XMp1n1 P1 ckb VSS VSS sg13_lv_nmos w=0.28u l=0.5u ; 1.14 ns fall at ff 1.32 V 0 C on about 90 fF
XMp1n2 P1 e2n VSS VSS sg13_lv_nmos w=0.28u l=0.5u ; as XMp1n1
XMp1p1 P1 ckb p1a VDD sg13_lv_pmos w=3u l=0.5u ; 1.11 ns rise at ff 1.32 V 0 C in series with XMp1p2
XMp1p2 p1a e2n VDD VDD sg13_lv_pmos w=3u l=0.5u ; as XMp1p1
XMp1bn1 P1B ck p1ba VSS sg13_lv_nmos w=0.46u l=0.5u ; 1.39 ns fall at ff 1.32 V 0 C on about 65 fF, in series
XMp1bn2 p1ba e2 VSS VSS sg13_lv_nmos w=0.46u l=0.5u ; as XMp1bn1
XMp1bp1 P1B ck VDD VDD sg13_lv_pmos w=0.9u l=0.5u ; 1.10 ns rise at ff 1.32 V 0 C
XMp1bp2 P1B e2 VDD VDD sg13_lv_pmos w=0.9u l=0.5u ; as XMp1bp1

* Clock the comparator from phase 1
* CKC is the phase-1 complement from its own minimum-length gate, so it rises with
* the buffered clock, before P1 falls, and the comparator regenerates while the
* phase lines are still. Fed from P1 instead, it rose with P1's slow edge, and the
* whole-modulator transient stopped while the comparator resolved a 72 uV input.
XMckcn1 CKC ck ckca VSS sg13_lv_nmos w=1.5u l=0.13u ; sharp edge on the comparator tail and reset gates plus wire, in series
XMckcn2 ckca e2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; small load on e2, which only starts the reset
XMckcp1 CKC ck VDD VDD sg13_lv_pmos w=1.12u l=0.13u ; as the kit's minimum inverter
XMckcp2 CKC e2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; minimum, holds CKC high from the CLK rise until phase 2 is off

* Delay phase 1 for bottom-plate sampling
* P1D and P1DB follow P1B and P1 through long-channel inverters, so P1 opens first.
XMp1dn P1D P1B VSS VSS sg13_lv_nmos w=0.41u l=1u ; 1.15 ns fall at ff 1.32 V 0 C on about 61 fF
XMp1dp P1D P1B VDD VDD sg13_lv_pmos w=1.89u l=1u ; 1.55 ns rise at ff 1.32 V 0 C
XMp1dbn P1DB P1 VSS VSS sg13_lv_nmos w=0.62u l=1u ; 1.32 ns fall at ff 1.32 V 0 C on about 93 fF
XMp1dbp P1DB P1 VDD VDD sg13_lv_pmos w=2.52u l=1u ; 1.42 ns rise at ff 1.32 V 0 C

* Sense the end of phase 1
XMun u P1DB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; minimum, drives two small gates
XMup u P1DB VDD VDD sg13_lv_pmos w=0.6u l=0.5u ; about equal rise and fall
XMe1p1 e1 P1D e1a VDD sg13_lv_pmos w=0.6u l=0.5u ; weak, charges Ce1 for most of the gap after CLK falls
XMe1p2 e1a u VDD VDD sg13_lv_pmos w=0.6u l=0.5u ; as XMe1p1, in series
XMe1n1 e1 P1D VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; minimum, either line on pulls e1 low
XMe1n2 e1 u VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; as XMe1n1
XCe1 e1 VSS cap_cmim w=3u l=3u ; 13.5 fF, gap 1.80 ns at ff 1.32 V 0 C and 4.18 ns at ss 1.08 V 85 C
XMe1in e1n e1 VSS VSS sg13_lv_nmos w=0.4u l=0.5u ; drives the P2 gate, about 15 fF
XMe1ip e1n e1 VDD VDD sg13_lv_pmos w=0.8u l=0.5u ; about equal rise and fall

* Drive phase 2 and its complement
XMp2n1 P2 ck VSS VSS sg13_lv_nmos w=0.24u l=0.5u ; 1.47 ns fall at ff 1.32 V 0 C on about 66 fF
XMp2n2 P2 e1n VSS VSS sg13_lv_nmos w=0.24u l=0.5u ; as XMp2n1
XMp2p1 P2 ck p2a VDD sg13_lv_pmos w=2.1u l=0.5u ; 1.64 ns rise at ff 1.32 V 0 C in series with XMp2p2
XMp2p2 p2a e1n VDD VDD sg13_lv_pmos w=2.1u l=0.5u ; as XMp2p1
XMp2bn1 P2B ckb p2ba VSS sg13_lv_nmos w=0.27u l=0.5u ; 1.42 ns fall at ff 1.32 V 0 C on about 38 fF, in series
XMp2bn2 p2ba e1 VSS VSS sg13_lv_nmos w=0.27u l=0.5u ; as XMp2bn1
XMp2bp1 P2B ckb VDD VDD sg13_lv_pmos w=0.52u l=0.5u ; 1.13 ns rise at ff 1.32 V 0 C
XMp2bp2 P2B e1 VDD VDD sg13_lv_pmos w=0.52u l=0.5u ; as XMp2bp1

* Delay the DAC selects behind P2
* sd falls slowly once P2 is high, so the selects wait for Y, and rises as soon as P2
* falls, so P2 opens before the selects and their channel charge stays out of Ci1.
XMsdn sd P2 VSS VSS sg13_lv_nmos w=0.8u l=1u ; weak, selects rise 4.5 ns or more after Y settles
XMsdp sd P2 VDD VDD sg13_lv_pmos w=2u l=0.5u ; selects open 1.5 ns or more after P2
XMsen se sd VSS VSS sg13_lv_nmos w=0.4u l=1u ; long, a soft edge on the complement gates
XMsep se sd VDD VDD sg13_lv_pmos w=1.6u l=1u ; about equal rise and fall
XMynn yn Y VSS VSS sg13_lv_nmos w=0.4u l=1u ; light load on the comparator output
XMynp yn Y VDD VDD sg13_lv_pmos w=1.6u l=1u ; about equal rise and fall

* Drive the DAC selects
XMdpn1 DP sd VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; 1.12 ns fall at ff 1.32 V 0 C on about 83 fF
XMdpn2 DP yn VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; as XMdpn1
XMdpp1 DP sd dpa VDD sg13_lv_pmos w=2.65u l=0.5u ; 1.42 ns rise at ff 1.32 V 0 C in series with XMdpp2
XMdpp2 dpa yn VDD VDD sg13_lv_pmos w=2.65u l=0.5u ; as XMdpp1
XMdnn1 DN sd VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; as DP
XMdnn2 DN Y VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; as DP
XMdnp1 DN sd dna VDD sg13_lv_pmos w=2.65u l=0.5u ; as DP
XMdnp2 dna Y VDD VDD sg13_lv_pmos w=2.65u l=0.5u ; as DP
XMdpbn1 DPB se dpba VSS sg13_lv_nmos w=0.9u l=0.5u ; 1.33 ns fall at ff 1.32 V 0 C on about 125 fF, in series
XMdpbn2 dpba Y VSS VSS sg13_lv_nmos w=0.9u l=0.5u ; as XMdpbn1
XMdpbp1 DPB se VDD VDD sg13_lv_pmos w=2u l=0.5u ; 1.18 ns rise at ff 1.32 V 0 C
XMdpbp2 DPB Y VDD VDD sg13_lv_pmos w=2u l=0.5u ; as XMdpbp1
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
