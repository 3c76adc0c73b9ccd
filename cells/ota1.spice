* First-integrator OTA

.subckt ota1 VDD VSS INP INN OUTP OUTN CMS CMC BOOSTNP GATENP BOOSTNN GATENN BOOSTPP GATEPP
+ BOOSTPN GATEPN VCMO IBIAS P1 P1B P2 P2B

* PMOS reference (IBIAS sinks 10 uA; PMOS unit is 5u/0.5u at 2.5 uA, 0.25 uA/sq)
XMPB IBIAS IBIAS VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 ; 4 units, weak inversion so the mirrors keep 0.13 V of saturation
XMPM1 VBN IBIAS VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 ; 10 uA into the sink reference
XMPM2 VBNY IBIAS VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 ; 10 uA into the folding-node reference

* folding-node reference
* RREF sets the folding nodes at 0.10 V, low enough for a 0.18 V output at 1.08 V.
* MNB sits at that same drain voltage through MNBC, so the sinks copy its current although they
* run on the edge of saturation.
XRREF VREF VSS VSS rppd w=0.5u l=20u ; 40 sq, 10.5 kohm x 10 uA = 0.105 V
XMNR VBNY VBNY VREF VSS sg13_lv_nmos w=4u l=0.5u ; one Vgs above VREF
XMNBC VBN VBNY VBNX VSS sg13_lv_nmos w=4u l=0.5u ; matches MNR, so VBNX follows VREF
XMNB VBNX VBN VSS VSS sg13_lv_nmos w=9u l=0.5u ng=2 ; sink unit 4.5u/0.5u at 5 uA (0.55 uA/sq), 2 units

* PMOS cascode reference (5 uA)
XMPD2 VBPD VBPD VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 ; 2 units at load density
XRPC VBPD VBPC VSS rppd w=0.5u l=56u ; 29 kohm x 5 uA, leaves 0.13 V across the replica load
XMNMC VBPC VBNY VBPCX VSS sg13_lv_nmos w=2u l=0.5u ; holds MNM at VREF like MNB
XMNM VBPCX VBN VSS VSS sg13_lv_nmos w=4.5u l=0.5u ; 1 sink unit, 5 uA

* load replica (5 uA)
* The loads run at 0.13 V, near triode, so their gate comes from a replica at the same drop
* and not from IBIAS.
XMPXC VBPL VBPC VBPZ VDD sg13_lv_pmos w=10.8u l=0.5u ng=2 ; output cascode density, 0.46 uA/um
XMPX VBPZ VBPL VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 ; 2 load units
XMNXC VBPL VBNY VBPLX VSS sg13_lv_nmos w=2u l=0.5u ; holds MNX at VREF
XMNX VBPLX VBN VSS VSS sg13_lv_nmos w=4.5u l=0.5u ; 1 sink unit, 5 uA

* input pair
* The tail is 64 units so that the sinks can carry more than the whole tail within the power
* budget. The pair is wide to get its gm back at the lower current, and its area lowers the flicker.
XMPT TAIL IBIAS VDD VDD sg13_lv_pmos w=320u l=0.5u ng=64 ; 64 units, 160 uA at 10 uA IBIAS
XMIP FOLDN INP TAIL TAIL sg13_lv_pmos w=120u l=0.3u ng=24 ; gm 1.6 mS at 82 uA, wide for gm/Id and flicker
XMIN FOLDP INN TAIL TAIL sg13_lv_pmos w=120u l=0.3u ng=24 ; bulk on TAIL for 0.35 V of tail headroom at 1.08 V

* folding sinks, half fixed and half under CMFB
* Each side sinks about 1.2 times the tail at every corner, so neither NMOS cascode cuts off
* while the pair slews. The split of 17.9 fixed and 17 CMFB units was set in simulation with the
* bias block's current.
XMSP FOLDP VBN VSS VSS sg13_lv_nmos w=80.6u l=0.5u ng=18 ; 17.9 units
XMSN FOLDN VBN VSS VSS sg13_lv_nmos w=80.6u l=0.5u ng=18 ; 17.9 units
XMCP FOLDP CMC VSS VSS sg13_lv_nmos w=76.5u l=0.5u ng=17 ; 17 units
XMCN FOLDN CMC VSS VSS sg13_lv_nmos w=76.5u l=0.5u ng=17 ; 17 units

* NMOS cascodes
XMNCP OUTP GATENP FOLDP VSS sg13_lv_nmos w=99u l=0.5u ng=18 ; 115 uA at sink density
XMNCN OUTN GATENN FOLDN VSS sg13_lv_nmos w=99u l=0.5u ng=18 ; 115 uA at sink density

* NMOS cascode boosters, one per side
* Without them the NMOS side gives about 46 dB, because these NMOS keep gm/gds near 25 even at long L.
* The boosters hold each folding node at VREF with a loop gain of about 17.
XMBTP BTP IBIAS VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6 ; 6 units, 15 uA
XMB1P BDP VREF BTP VDD sg13_lv_pmos w=24u l=0.5u ng=2 ; gm 156 uS, bulk on VDD lifts BTP for output headroom
XMB2P BOOSTNP FOLDP BTP VDD sg13_lv_pmos w=24u l=0.5u ng=2 ; gm 156 uS, gm/gds 49
XMB3P BDP BDP VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ; mirror load, L 1u for gm/gds 27
XMB4P BOOSTNP BDP VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ; mirror load, L 1u for gm/gds 27
XMBTN BTN IBIAS VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6 ; 6 units, 15 uA
XMB1N BDN VREF BTN VDD sg13_lv_pmos w=24u l=0.5u ng=2 ; as XMB1P
XMB2N BOOSTNN FOLDN BTN VDD sg13_lv_pmos w=24u l=0.5u ng=2 ; as XMB2P
XMB3N BDN BDN VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ; as XMB3P
XMB4N BOOSTNN BDN VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ; as XMB4P

* PMOS cascode boosters, one per side
* These only matter near the top of the swing, where the PMOS cascode drops out of saturation.
* They hold TOPP and TOPN at the replica drain VBPZ. The input devices are short and dense so that
* their sources sit low enough for the output to reach the cascode gate.
* Each booster runs at two sink units and the PMOS cascodes are short, which puts this loop's
* crossing near 70 MHz. At 16 MHz it left a slow tail that took int1 193 ns to settle at ss.
XMQTP QTP VBN VSS VSS sg13_lv_nmos w=9u l=0.5u ng=4 ; two sink units, about 12 uA
XMQ1P QDP VBPZ QTP VSS sg13_lv_nmos w=2u l=0.13u ng=4 ; 3 uA/um at minimum L for a high Vgs
XMQ2P BOOSTPP TOPP QTP VSS sg13_lv_nmos w=2u l=0.13u ng=4 ; 3 uA/um at minimum L for a high Vgs
XMQ3P QDP QDP VDD VDD sg13_lv_pmos w=4u l=1u ng=4 ; mirror load, gm/gds 150
XMQ4P BOOSTPP QDP VDD VDD sg13_lv_pmos w=4u l=1u ng=4 ; mirror load, gm/gds 150
XMQTN QTN VBN VSS VSS sg13_lv_nmos w=9u l=0.5u ng=4 ; as XMQTP
XMQ1N QDN VBPZ QTN VSS sg13_lv_nmos w=2u l=0.13u ng=4 ; as XMQ1P
XMQ2N BOOSTPN TOPN QTN VSS sg13_lv_nmos w=2u l=0.13u ng=4 ; as XMQ2P
XMQ3N QDN QDN VDD VDD sg13_lv_pmos w=4u l=1u ng=4 ; as XMQ3P
XMQ4N BOOSTPN QDN VDD VDD sg13_lv_pmos w=4u l=1u ng=4 ; as XMQ4P

* PMOS cascodes and loads
XMPCP OUTP GATEPP TOPP VDD sg13_lv_pmos w=150u l=0.3u ng=30 ; 115 uA, short for a small gate load on its booster
XMPCN OUTN GATEPN TOPN VDD sg13_lv_pmos w=150u l=0.3u ng=30 ; as XMPCP
XMLP TOPP VBPL VDD VDD sg13_lv_pmos w=210u l=0.5u ng=42 ; 42 units, 115 uA
XMLN TOPN VBPL VDD VDD sg13_lv_pmos w=210u l=0.5u ng=42 ; 42 units, 115 uA

* switched-capacitor CMFB
* CMS settles at VBN + (output CM - VCMO), so the output CM error equals the offset that CMC needs
* from VBN (under 6 mV over the corners).
XCCP OUTP CMS cap_cmim w=9.95u l=9.95u ; 150 fF sense
XCCN OUTN CMS cap_cmim w=9.95u l=9.95u ; 150 fF sense
XCSP SP SPB cap_cmim w=5.11u l=5.11u ; 40 fF, refreshes about a fifth of the error a cycle
XCSN SN SNB cap_cmim w=5.11u l=5.11u ; 40 fF

* CMFB gates (L 0.3u so that VCMO at 0.54 V still passes at ss)
XMSWN0 SP P1 VCMO VSS sg13_lv_nmos w=0.5u l=0.3u
XMSWP0 SP P1B VCMO VDD sg13_lv_pmos w=1u l=0.3u
XMSWN1 SPB P1 VBN VSS sg13_lv_nmos w=0.5u l=0.3u
XMSWP1 SPB P1B VBN VDD sg13_lv_pmos w=1u l=0.3u
XMSWN2 SP P2 OUTP VSS sg13_lv_nmos w=0.5u l=0.3u
XMSWP2 SP P2B OUTP VDD sg13_lv_pmos w=1u l=0.3u
XMSWN3 SPB P2 CMS VSS sg13_lv_nmos w=0.5u l=0.3u
XMSWP3 SPB P2B CMS VDD sg13_lv_pmos w=1u l=0.3u
XMSWN4 SN P1 VCMO VSS sg13_lv_nmos w=0.5u l=0.3u
XMSWP4 SN P1B VCMO VDD sg13_lv_pmos w=1u l=0.3u
XMSWN5 SNB P1 VBN VSS sg13_lv_nmos w=0.5u l=0.3u
XMSWP5 SNB P1B VBN VDD sg13_lv_pmos w=1u l=0.3u
XMSWN6 SN P2 OUTN VSS sg13_lv_nmos w=0.5u l=0.3u
XMSWP6 SN P2B OUTN VDD sg13_lv_pmos w=1u l=0.3u
XMSWN7 SNB P2 CMS VSS sg13_lv_nmos w=0.5u l=0.3u
XMSWP7 SNB P2B CMS VDD sg13_lv_pmos w=1u l=0.3u

.ends ota1
