* Second integrator

.subckt int2 VDD VSS VINP VINN VREFP VREFN OUTP OUTN SUMP SUMN OTAINP OTAINN CMS CMC
+ BOOSTNP GATENP BOOSTNN GATENN VCMO VCMI IBIAS
+ P1 P1B P2 P2B P1D P1DB DP DPB DN DNB RSTI

* Input and DAC gates pass 0.2 to 0.9 V. Sweep at ss, 1.08 V, 0 C: a TG of Wn 1u / Wp 2u at L 0.3u
* peaks at 14.4 kohm near 0.6 V (8.8k at 0.5 V, 4.4k at 0.85 V, 3.3k at 0.35 V).
* Minimum length is not used because both devices are off near mid-rail there (51 kohm peak).

* v1 sampling, P half (7.2k peak with 250 fF, 50 tau in phase 1)
XMINP VINP P1D AP VSS sg13_lv_nmos w=2u l=0.3u
XMIPP VINP P1DB AP VDD sg13_lv_pmos w=4u l=0.3u

* DAC, P half (1.5k at 0.85 V, 1.1k at 0.35 V, a quarter of the int1 gates)
XMDPN AP DP VREFP VSS sg13_lv_nmos w=3u l=0.3u
XMDPP AP DPB VREFP VDD sg13_lv_pmos w=6u l=0.3u ng=2
XMDNN AP DN VREFN VSS sg13_lv_nmos w=3u l=0.3u
XMDNP AP DNB VREFN VDD sg13_lv_pmos w=6u l=0.3u ng=2

* sampling capacitor Cs2, P half (250 fF)
XCS2P BP AP cap_cmim w=12.86u l=12.86u

* OTA-side switches, P half (near VCMI, NMOS only)
XMS1P BP P1 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XMS2P BP P2 SUMN VSS sg13_lv_nmos w=2u l=0.13u

* integrating capacitor Ci2, P half (2 x 250 fF)
XCI2P1 SUMN OUTP cap_cmim w=12.86u l=12.86u
XCI2P2 SUMN OUTP cap_cmim w=12.86u l=12.86u
XMRP SUMN RSTI OUTP VSS sg13_lv_nmos w=1u l=0.13u

* input sampling, N half
XMINN VINN P1D AN VSS sg13_lv_nmos w=2u l=0.3u
XMIPN VINN P1DB AN VDD sg13_lv_pmos w=4u l=0.3u

* DAC, N half
XMDPNN AN DP VREFN VSS sg13_lv_nmos w=3u l=0.3u
XMDPPN AN DPB VREFN VDD sg13_lv_pmos w=6u l=0.3u ng=2
XMDNNN AN DN VREFP VSS sg13_lv_nmos w=3u l=0.3u
XMDNPN AN DNB VREFP VDD sg13_lv_pmos w=6u l=0.3u ng=2

* sampling capacitor Cs2, N half
XCS2N BN AN cap_cmim w=12.86u l=12.86u

* OTA-side switches, N half
XMS1N BN P1 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XMS2N BN P2 SUMP VSS sg13_lv_nmos w=2u l=0.13u

* integrating capacitor Ci2, N half
XCI2N1 SUMP OUTN cap_cmim w=12.86u l=12.86u
XCI2N2 SUMP OUTN cap_cmim w=12.86u l=12.86u
XMRN SUMP RSTI OUTN VSS sg13_lv_nmos w=1u l=0.13u

* amplifier
XOTA VDD VSS OTAINP OTAINN OUTP OUTN CMS CMC BOOSTNP GATENP BOOSTNN GATENN VCMO IBIAS
+ P1 P1B P2 P2B ota2

* estimated wire loads (0.15 fF/um)
CWAP AP VSS 3f
CWAN AN VSS 3f
CWBP BP VSS 2f
CWBN BN VSS 2f
CWSUMP SUMP VSS 3f
CWSUMN SUMN VSS 3f
CWINP OTAINP VSS 2f
CWINN OTAINN VSS 2f
CWOUTP OUTP VSS 6f
CWOUTN OUTN VSS 6f
CWCMS CMS VSS 2f
CWCMC CMC VSS 2f
.ends int2
