* First-integrator OTA

.subckt ota1 VDD VSS INP INN OUTP OUTN CMS CMC VCMO IBIAS P1 P1B P2 P2B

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
* The signal branches and boosters run at twice their first-cut current from the same
* references, so that int1 settles within 80 ns at ss, where the bias block gives 7.6 uA.
XMPT TAIL IBIAS VDD VDD sg13_lv_pmos w=430u l=0.5u ng=86 ; 86 units, 215 uA at 10 uA IBIAS, about 163 uA at ss
XMIP FOLDN INP TAIL TAIL sg13_lv_pmos w=40u l=0.3u ng=8 ; twice the first cut's 640 uS, gm/Id 12
XMIN FOLDP INN TAIL TAIL sg13_lv_pmos w=40u l=0.3u ng=8 ; bulk on TAIL for 0.35 V of tail headroom at 1.08 V

* folding sinks, half fixed and half under CMFB
* The fixed sinks are 14.8 units, not 16, because MPM1 runs above the tail density at its larger
* drop. The ratio was set in simulation at the first-cut current, where it put CMC within
* 2.5 mV of VBN over the corners with the bias block's current.
XMSP FOLDP VBN VSS VSS sg13_lv_nmos w=66.6u l=0.5u ng=14 ; 14.8 units, 79 uA
XMSN FOLDN VBN VSS VSS sg13_lv_nmos w=66.6u l=0.5u ng=14 ; 14.8 units, 79 uA
XMCP FOLDP CMC VSS VSS sg13_lv_nmos w=63u l=0.5u ng=14 ; 14 units, 75 uA at CMC = VBN
XMCN FOLDN CMC VSS VSS sg13_lv_nmos w=63u l=0.5u ng=14 ; 14 units, 75 uA at CMC = VBN

* NMOS cascodes
XMNCP OUTP VBNCP FOLDP VSS sg13_lv_nmos w=44u l=0.5u ng=8 ; 50 uA at sink density, gm/gds 23
XMNCN OUTN VBNCN FOLDN VSS sg13_lv_nmos w=44u l=0.5u ng=8 ; 50 uA at sink density, gm/gds 23

* NMOS cascode boosters, one per side
* Without them the NMOS side gives about 46 dB, because these NMOS keep gm/gds near 25 even at long L.
* The boosters hold each folding node at VREF with a loop gain of about 17.
XMBTP BTP IBIAS VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6 ; 6 units, 15 uA
XMB1P BDP VREF BTP VDD sg13_lv_pmos w=24u l=0.5u ng=2 ; gm 156 uS, bulk on VDD lifts BTP for output headroom
XMB2P VBNCP FOLDP BTP VDD sg13_lv_pmos w=24u l=0.5u ng=2 ; gm 156 uS, gm/gds 49
XMB3P BDP BDP VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ; mirror load, L 1u for gm/gds 27
XMB4P VBNCP BDP VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ; mirror load, L 1u for gm/gds 27
XMBTN BTN IBIAS VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6 ; 6 units, 15 uA
XMB1N BDN VREF BTN VDD sg13_lv_pmos w=24u l=0.5u ng=2 ; as XMB1P
XMB2N VBNCN FOLDN BTN VDD sg13_lv_pmos w=24u l=0.5u ng=2 ; as XMB2P
XMB3N BDN BDN VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ; as XMB3P
XMB4N VBNCN BDN VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ; as XMB4P

* PMOS cascode boosters, one per side
* These only matter near the top of the swing, where the PMOS cascode drops out of saturation.
* They hold TOPP and TOPN at the replica drain VBPZ and lift the gain at +-0.36 V, 1.08 V, 85 C
* from 36 dB to 40 dB. The input devices are short and dense so that their sources sit low enough
* for the output to reach the cascode gate.
XMQTP QTP VBN VSS VSS sg13_lv_nmos w=4.5u l=0.5u ng=2 ; one sink unit, about 6 uA
XMQ1P QDP VBPZ QTP VSS sg13_lv_nmos w=1u l=0.13u ng=2 ; 3 uA/um at minimum L for a high Vgs
XMQ2P VBPCP TOPP QTP VSS sg13_lv_nmos w=1u l=0.13u ng=2 ; 3 uA/um at minimum L for a high Vgs
XMQ3P QDP QDP VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ; mirror load, gm/gds 150
XMQ4P VBPCP QDP VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ; mirror load, gm/gds 150
XMQTN QTN VBN VSS VSS sg13_lv_nmos w=4.5u l=0.5u ng=2 ; as XMQTP
XMQ1N QDN VBPZ QTN VSS sg13_lv_nmos w=1u l=0.13u ng=2 ; as XMQ1P
XMQ2N VBPCN TOPN QTN VSS sg13_lv_nmos w=1u l=0.13u ng=2 ; as XMQ2P
XMQ3N QDN QDN VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ; as XMQ3P
XMQ4N VBPCN QDN VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ; as XMQ4P

* PMOS cascodes and loads
XMPCP OUTP VBPCP TOPP VDD sg13_lv_pmos w=100u l=0.5u ng=20 ; 50 uA at 0.46 uA/um, gm/gds 115
XMPCN OUTN VBPCN TOPN VDD sg13_lv_pmos w=100u l=0.5u ng=20 ; 50 uA at 0.46 uA/um, gm/gds 115
XMLP TOPP VBPL VDD VDD sg13_lv_pmos w=90u l=0.5u ng=18 ; 18 units, 45 uA
XMLN TOPN VBPL VDD VDD sg13_lv_pmos w=90u l=0.5u ng=18 ; 18 units, 45 uA

* switched-capacitor CMFB
* CMS settles at VBN + (output CM - VCMO), so the output CM error equals the offset that CMC needs
* from VBN (within 3 mV over the corners).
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
