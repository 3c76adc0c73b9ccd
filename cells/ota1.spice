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
XMNB VBNX VBN VSS VSS sg13_lv_nmos w=36u l=1u ng=4 ; sink unit 18u/1u at 5 uA (0.28 uA/sq, weak inversion), 2 units

* PMOS cascode reference (5 uA)
XMPD2 VBPD VBPD VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 ; 2 units, matched by MPXC
XRPC VBPD VBPC VSS rppd w=0.5u l=56u ; 29 kohm x 5 uA, leaves 0.13 V across the replica load
XMNMC VBPC VBNY VBPCX VSS sg13_lv_nmos w=2u l=0.5u ; holds MNM at VREF like MNB
XMNM VBPCX VBN VSS VSS sg13_lv_nmos w=18u l=1u ng=2 ; 1 sink unit, 5 uA

* load replica (5 uA)
* The loads run at 0.13 V, near triode, so their gate comes from a replica at the same drop
* and current density and not from IBIAS.
XMPXC VBPL VBPC VBPZ VDD sg13_lv_pmos w=10.8u l=0.5u ng=2 ; density of MPD2, so the replica drop is the drop on RPC
XMPX VBPZ VBPL VDD VDD sg13_lv_pmos w=52.5u l=1.4u ng=4 ; 3.75 load units of 14u/1.4u at 5 uA, so the 42-unit loads carry 56 uA at 10 uA IBIAS
XMNXC VBPL VBNY VBPLX VSS sg13_lv_nmos w=2u l=0.5u ; holds MNX at VREF
XMNX VBPLX VBN VSS VSS sg13_lv_nmos w=18u l=1u ng=2 ; 1 sink unit, 5 uA

* input pair
* The gain at the edge of the swing goes with the ratio of gm_in to the cascode branch current,
* and each two-device output stack has only 0.2 V there at 1.08 V. The tail is therefore 32
* units, half the first cut, with every branch behind it halved and widened, so that the sinks,
* cascodes and loads all run deep in weak inversion, where 0.1 V across a device still keeps it
* in saturation. Settling had the margin to pay for the lower gm (0.96 mS at ss 0 C against
* 0.33 mS needed). The pair runs at W/L 1200: its gm sets how much of the sink, load and booster
* noise reaches the input, and its area sets its own flicker.
XMPT TAIL IBIAS VDD VDD sg13_lv_pmos w=160u l=0.5u ng=32 ; 32 units, 84 uA at tt
XMIP FOLDN INP TAIL TAIL sg13_lv_pmos w=480u l=0.4u ng=48 ; gm 1.15 mS at 42 uA (gm/Id 27), 192 um2 for flicker
XMIN FOLDP INN TAIL TAIL sg13_lv_pmos w=480u l=0.4u ng=48 ; bulk on TAIL for 0.35 V of tail headroom at 1.08 V

* folding sinks, half fixed and half under CMFB
* Each side sinks about 1.25 times the tail at every corner, so neither NMOS cascode cuts off
* while the pair slews. The split of 8.9 fixed and 9.35 CMFB units was set in simulation with the
* bias block's current, and puts CMC within 2 mV of VBN over the corners.
* The CMFB half stays at L 1u: at 2u its gate load halved the common-mode loop gain at 3 MHz.
XMSP FOLDP VBN VSS VSS sg13_lv_nmos w=160u l=1u ng=18 ; 8.9 units, 53 uA at tt
XMSN FOLDN VBN VSS VSS sg13_lv_nmos w=160u l=1u ng=18 ; 8.9 units
XMCP FOLDP CMC VSS VSS sg13_lv_nmos w=168.3u l=1u ng=17 ; 9.35 units, 52 uA at tt
XMCN FOLDN CMC VSS VSS sg13_lv_nmos w=168.3u l=1u ng=17 ; 9.35 units

* NMOS cascodes
XMNCP OUTP GATENP FOLDP VSS sg13_lv_nmos w=198u l=0.5u ng=36 ; 63 uA at gm/Id 27, saturated from 0.1 V
XMNCN OUTN GATENN FOLDN VSS sg13_lv_nmos w=198u l=0.5u ng=36 ; as XMNCP

* NMOS cascode boosters, one per side
* Without them the NMOS side gives about 46 dB, because these NMOS keep gm/gds near 25 even at long L.
* The boosters hold each folding node at VREF with a loop gain of 28 to 31 dB at 100 kHz.
* Booster noise moves the folding node, and the sinks, which sit at the edge of saturation, turn
* that into signal current, so the boosters were the largest flicker source of the halved OTA.
* Their inputs and mirror loads are large for flicker, and the current is kept low: above the
* booster crossover its noise reaches the output through the folding-node capacitance in
* proportion to its gm.
XMBTP BTP IBIAS VDD VDD sg13_lv_pmos w=15u l=0.5u ng=3 ; 3 units, 7.5 uA
XMB1P BDP VREF BTP VDD sg13_lv_pmos w=64u l=1u ng=8 ; gm 100 uS, bulk on VDD lifts BTP for output headroom
XMB2P BOOSTNP FOLDP BTP VDD sg13_lv_pmos w=64u l=1u ng=8 ; 64 um2 for flicker, 0.35 pF on the folding node
XMB3P BDP BDP VSS VSS sg13_lv_nmos w=6u l=3u ; mirror load, 18 um2 for flicker, W/L 2 keeps BDP low, gm/gds 33
XMB4P BOOSTNP BDP VSS VSS sg13_lv_nmos w=6u l=3u ; as XMB3P
XMBTN BTN IBIAS VDD VDD sg13_lv_pmos w=15u l=0.5u ng=3 ; 3 units, 7.5 uA
XMB1N BDN VREF BTN VDD sg13_lv_pmos w=64u l=1u ng=8 ; as XMB1P
XMB2N BOOSTNN FOLDN BTN VDD sg13_lv_pmos w=64u l=1u ng=8 ; as XMB2P
XMB3N BDN BDN VSS VSS sg13_lv_nmos w=6u l=3u ; as XMB3P
XMB4N BOOSTNN BDN VSS VSS sg13_lv_nmos w=6u l=3u ; as XMB4P

* PMOS cascode boosters, one per side
* These only matter near the top of the swing, where the PMOS cascode drops out of saturation.
* They hold TOPP and TOPN at the replica drain VBPZ. The input devices are short and dense so that
* their sources sit low enough for the output to reach the cascode gate.
* Each booster runs at four sink units and the PMOS cascodes are short, which puts this loop's
* crossing at 70 to 110 MHz. At 16 MHz it left a slow tail that took int1 193 ns to settle at ss.
* The input devices cannot be made longer without losing that Vgs, so they are made wider, at
* twice the first-cut current, to halve their flicker.
XMQTP QTP VBN VSS VSS sg13_lv_nmos w=72u l=1u ng=8 ; four sink units, 32 uA at tt with its drain well above MNB's
XMQ1P QDP VBPZ QTP VSS sg13_lv_nmos w=4u l=0.13u ng=8 ; 4 uA/um at minimum L for a high Vgs
XMQ2P BOOSTPP TOPP QTP VSS sg13_lv_nmos w=4u l=0.13u ng=8 ; 4 uA/um at minimum L for a high Vgs
XMQ3P QDP QDP VDD VDD sg13_lv_pmos w=16u l=2u ng=8 ; mirror load, L 2u for flicker, gm/gds 200
XMQ4P BOOSTPP QDP VDD VDD sg13_lv_pmos w=16u l=2u ng=8 ; mirror load, L 2u for flicker, gm/gds 200
XMQTN QTN VBN VSS VSS sg13_lv_nmos w=72u l=1u ng=8 ; as XMQTP
XMQ1N QDN VBPZ QTN VSS sg13_lv_nmos w=4u l=0.13u ng=8 ; as XMQ1P
XMQ2N BOOSTPN TOPN QTN VSS sg13_lv_nmos w=4u l=0.13u ng=8 ; as XMQ2P
XMQ3N QDN QDN VDD VDD sg13_lv_pmos w=16u l=2u ng=8 ; as XMQ3P
XMQ4N BOOSTPN QDN VDD VDD sg13_lv_pmos w=16u l=2u ng=8 ; as XMQ4P

* PMOS cascodes and loads
XMPCP OUTP GATEPP TOPP VDD sg13_lv_pmos w=300u l=0.3u ng=60 ; 63 uA at gm/Id 25, short for a small gate load on its booster
XMPCN OUTN GATEPN TOPN VDD sg13_lv_pmos w=300u l=0.3u ng=60 ; as XMPCP
XMLP TOPP VBPL VDD VDD sg13_lv_pmos w=588u l=1.4u ng=42 ; 42 units, 63 uA at gm/Id 21, 823 um2 for flicker
XMLN TOPN VBPL VDD VDD sg13_lv_pmos w=588u l=1.4u ng=42 ; as XMLP

* switched-capacitor CMFB
* CMS settles at VBN + (output CM - VCMO), so the output CM error equals the offset that CMC needs
* from VBN (under 2 mV over the corners).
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

* output loads
* Each output carries 1.2 pF. It was added when the input pair ran at twice today's gm, to hold
* the phase-2 crossing well below the folding-node pole. It stays because it narrows the band of
* the thermal noise that is sampled onto Cs1, and settling has the margin for it.
XCLP OUTP VSS cap_cmim w=28u l=28u ; 1.2 pF
XCLN OUTN VSS cap_cmim w=28u l=28u ; 1.2 pF

.ends ota1
