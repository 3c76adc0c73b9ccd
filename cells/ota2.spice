* Second-integrator OTA

.subckt ota2 VDD VSS INP INN OUTP OUTN CMS CMC BOOSTNP GATENP BOOSTNN GATENN VCMO IBIAS
+ P1 P1B P2 P2B

* PMOS reference (IBIAS sinks 10 uA; PMOS unit is 5u/0.5u at 2.5 uA, 0.25 uA/sq)
XMPB IBIAS IBIAS VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 ; 4 units, weak inversion as in ota1
XMPM1 VBN IBIAS VDD VDD sg13_lv_pmos w=5u l=0.5u ; 2.5 uA into the sink reference
XMPM2 VBNY IBIAS VDD VDD sg13_lv_pmos w=5u l=0.5u ; 2.5 uA into the folding-node reference

* folding-node reference (same scheme as ota1 at a quarter of the current)
XRREF VREF VSS VSS rppd w=0.5u l=80u ; 160 sq, 42 kohm x 2.5 uA = 0.105 V
XMNR VBNY VBNY VREF VSS sg13_lv_nmos w=1u l=0.5u ; one Vgs above VREF
XMNBC VBN VBNY VBNX VSS sg13_lv_nmos w=1u l=0.5u ; matches MNR, so VBNX follows VREF
XMNB VBNX VBN VSS VSS sg13_lv_nmos w=4.5u l=1u ; sink unit 4.5u/1u at 2.5 uA (0.55 uA/sq)

* PMOS cascode reference (2.5 uA)
XMPD2 VBPD VBPD VDD VDD sg13_lv_pmos w=5u l=0.5u ; 1 unit at load density
XRPC VBPD VBPC VSS rppd w=0.5u l=112u ; 58 kohm x 2.5 uA, as in ota1
XMNMC VBPC VBNY VBPCX VSS sg13_lv_nmos w=1u l=0.5u ; holds MNM at VREF
XMNM VBPCX VBN VSS VSS sg13_lv_nmos w=4.5u l=1u ; 1 sink unit

* load replica (2.5 uA)
XMPXC VBPL VBPC VBPZ VDD sg13_lv_pmos w=5.4u l=0.5u ng=2 ; output cascode density
XMPX VBPZ VBPL VDD VDD sg13_lv_pmos w=5u l=0.5u ; 1 load unit
XMNXC VBPL VBNY VBPLX VSS sg13_lv_nmos w=1u l=0.5u ; holds MNX at VREF
XMNX VBPLX VBN VSS VSS sg13_lv_nmos w=4.5u l=1u ; 1 sink unit

* input pair
XMPT TAIL IBIAS VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8 ; 8 units, 20 uA, low so that the sinks can exceed it
XMIP FOLDN INP TAIL TAIL sg13_lv_pmos w=3u l=0.3u ; gm low so that phase 1 stays stable
XMIN FOLDP INN TAIL TAIL sg13_lv_pmos w=3u l=0.3u ; bulk on TAIL as in ota1

* folding sinks, half fixed and half under CMFB
* Each side sinks about 1.2 times the tail, so neither NMOS cascode cuts off while the pair slews.
* The fixed width is set in simulation so that CMC sits within 1.5 mV of VBN over the corners.
XMSP FOLDP VBN VSS VSS sg13_lv_nmos w=18u l=1u ng=4 ; 4 units
XMSN FOLDN VBN VSS VSS sg13_lv_nmos w=18u l=1u ng=4 ; 4 units
XMCP FOLDP CMC VSS VSS sg13_lv_nmos w=20.25u l=1u ng=4 ; 4.5 units
XMCN FOLDN CMC VSS VSS sg13_lv_nmos w=20.25u l=1u ng=4 ; 4.5 units

* NMOS cascodes
XMNCP OUTP GATENP FOLDP VSS sg13_lv_nmos w=12.3u l=0.5u ng=3 ; 14 uA at ota1 cascode density
XMNCN OUTN GATENN FOLDN VSS sg13_lv_nmos w=12.3u l=0.5u ng=3 ; 14 uA at ota1 cascode density

* cascode boosters
XMBTP BTP IBIAS VDD VDD sg13_lv_pmos w=5u l=0.5u ; 1 unit, 2.5 uA
XMB1P BDP VREF BTP VDD sg13_lv_pmos w=4u l=0.5u ; ota1 booster density, bulk on VDD
XMB2P BOOSTNP FOLDP BTP VDD sg13_lv_pmos w=4u l=0.5u ; ota1 booster density, bulk on VDD
XMB3P BDP BDP VSS VSS sg13_lv_nmos w=0.7u l=1u ; mirror load
XMB4P BOOSTNP BDP VSS VSS sg13_lv_nmos w=0.7u l=1u ; mirror load
XMBTN BTN IBIAS VDD VDD sg13_lv_pmos w=5u l=0.5u ; 1 unit, 2.5 uA
XMB1N BDN VREF BTN VDD sg13_lv_pmos w=4u l=0.5u ; as XMB1P
XMB2N BOOSTNN FOLDN BTN VDD sg13_lv_pmos w=4u l=0.5u ; as XMB2P
XMB3N BDN BDN VSS VSS sg13_lv_nmos w=0.7u l=1u ; as XMB3P
XMB4N BOOSTNN BDN VSS VSS sg13_lv_nmos w=0.7u l=1u ; as XMB4P

* PMOS cascodes and loads
XMPCP OUTP VBPC TOPP VDD sg13_lv_pmos w=25u l=0.5u ng=5 ; 14 uA at ota1 cascode density
XMPCN OUTN VBPC TOPN VDD sg13_lv_pmos w=25u l=0.5u ng=5 ; 14 uA at ota1 cascode density
XMLP TOPP VBPL VDD VDD sg13_lv_pmos w=25u l=0.5u ng=5 ; 5 units, 14 uA
XMLN TOPN VBPL VDD VDD sg13_lv_pmos w=25u l=0.5u ng=5 ; 5 units, 14 uA

* output load
* In phase 1 and in reset the feedback factor is near 1 and the outputs carry only the comparator,
* so 200 fF per side is added to hold the margin at or above 70 degrees.
XCLP OUTP VSS cap_cmim w=11.5u l=11.5u ; 200 fF
XCLN OUTN VSS cap_cmim w=11.5u l=11.5u ; 200 fF

* switched-capacitor CMFB (as in ota1)
XCCP OUTP CMS cap_cmim w=5.7u l=5.7u ; 50 fF sense
XCCN OUTN CMS cap_cmim w=5.7u l=5.7u ; 50 fF sense
XCSP SP SPB cap_cmim w=3.1u l=3.1u ; 15 fF
XCSN SN SNB cap_cmim w=3.1u l=3.1u ; 15 fF

* CMFB gates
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

.ends ota2
