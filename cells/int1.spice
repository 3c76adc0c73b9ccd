* First integrator

.subckt int1 VDD VSS VINP VINN VREFP VREFN OUTP OUTN SUMP SUMN OTAINP OTAINN CMS CMC
+ BOOSTNP GATENP BOOSTNN GATENN BOOSTPP GATEPP BOOSTPN GATEPN VCMO VCMI IBIAS
+ P1 P1B P2 P2B P1D P1DB DP DPB DN DNB RSTI

* Input and DAC gates pass 0.2 to 0.9 V. Sweep at ss, 1.08 V, 0 C: a TG of Wn 1u / Wp 2u at L 0.3u
* peaks at 14.4 kohm near 0.6 V (8.8k at 0.5 V, 4.4k at 0.85 V, 3.3k at 0.35 V).
* Minimum length is not used because both devices are off near mid-rail there (51 kohm peak).

* input sampling, P half (1.8k peak, 33 tau with the 1 kohm source in phase 1)
XMINP VINP P1D AP VSS sg13_lv_nmos w=8u l=0.3u ng=2
XMIPP VINP P1DB AP VDD sg13_lv_pmos w=16u l=0.3u ng=4

* DAC, P half (370 ohm at 0.85 V, 270 ohm at 0.35 V, 1.2k while crossing mid-rail)
XMDPN AP DP VREFP VSS sg13_lv_nmos w=12u l=0.3u ng=4
XMDPP AP DPB VREFP VDD sg13_lv_pmos w=24u l=0.3u ng=6
XMDNN AP DN VREFN VSS sg13_lv_nmos w=12u l=0.3u ng=4
XMDNP AP DNB VREFN VDD sg13_lv_pmos w=24u l=0.3u ng=6

* sampling capacitor Cs1, P half (4 x 250 fF)
XCS1P1 BP AP cap_cmim w=12.86u l=12.86u
XCS1P2 BP AP cap_cmim w=12.86u l=12.86u
XCS1P3 BP AP cap_cmim w=12.86u l=12.86u
XCS1P4 BP AP cap_cmim w=12.86u l=12.86u

* OTA-side switches, P half (near VCMI, NMOS only)
XMS1P BP P1 VCMI VSS sg13_lv_nmos w=4u l=0.13u
XMS2P BP P2 SUMN VSS sg13_lv_nmos w=8u l=0.13u ng=2

* integrating capacitor Ci1, P half (8 x 250 fF)
XCI1P1 SUMN OUTP cap_cmim w=12.86u l=12.86u
XCI1P2 SUMN OUTP cap_cmim w=12.86u l=12.86u
XCI1P3 SUMN OUTP cap_cmim w=12.86u l=12.86u
XCI1P4 SUMN OUTP cap_cmim w=12.86u l=12.86u
XCI1P5 SUMN OUTP cap_cmim w=12.86u l=12.86u
XCI1P6 SUMN OUTP cap_cmim w=12.86u l=12.86u
XCI1P7 SUMN OUTP cap_cmim w=12.86u l=12.86u
XCI1P8 SUMN OUTP cap_cmim w=12.86u l=12.86u
XMRP SUMN RSTI OUTP VSS sg13_lv_nmos w=2u l=0.13u

* input sampling, N half
XMINN VINN P1D AN VSS sg13_lv_nmos w=8u l=0.3u ng=2
XMIPN VINN P1DB AN VDD sg13_lv_pmos w=16u l=0.3u ng=4

* DAC, N half
XMDPNN AN DP VREFN VSS sg13_lv_nmos w=12u l=0.3u ng=4
XMDPPN AN DPB VREFN VDD sg13_lv_pmos w=24u l=0.3u ng=6
XMDNNN AN DN VREFP VSS sg13_lv_nmos w=12u l=0.3u ng=4
XMDNPN AN DNB VREFP VDD sg13_lv_pmos w=24u l=0.3u ng=6

* sampling capacitor Cs1, N half
XCS1N1 BN AN cap_cmim w=12.86u l=12.86u
XCS1N2 BN AN cap_cmim w=12.86u l=12.86u
XCS1N3 BN AN cap_cmim w=12.86u l=12.86u
XCS1N4 BN AN cap_cmim w=12.86u l=12.86u

* OTA-side switches, N half
XMS1N BN P1 VCMI VSS sg13_lv_nmos w=4u l=0.13u
XMS2N BN P2 SUMP VSS sg13_lv_nmos w=8u l=0.13u ng=2

* integrating capacitor Ci1, N half
XCI1N1 SUMP OUTN cap_cmim w=12.86u l=12.86u
XCI1N2 SUMP OUTN cap_cmim w=12.86u l=12.86u
XCI1N3 SUMP OUTN cap_cmim w=12.86u l=12.86u
XCI1N4 SUMP OUTN cap_cmim w=12.86u l=12.86u
XCI1N5 SUMP OUTN cap_cmim w=12.86u l=12.86u
XCI1N6 SUMP OUTN cap_cmim w=12.86u l=12.86u
XCI1N7 SUMP OUTN cap_cmim w=12.86u l=12.86u
XCI1N8 SUMP OUTN cap_cmim w=12.86u l=12.86u
XMRN SUMP RSTI OUTN VSS sg13_lv_nmos w=2u l=0.13u

* amplifier
XOTA VDD VSS OTAINP OTAINN OUTP OUTN CMS CMC BOOSTNP GATENP BOOSTNN GATENN BOOSTPP GATEPP
+ BOOSTPN GATEPN VCMO IBIAS P1 P1B P2 P2B ota1

.ends int1
