first-integrator capacitor ratio as drawn, differential charge transfer in phase 2
.param vdd=1.2
.include cells/ota1.spice
.include cells/int1.spice

Vdd vdd 0 {vdd}

* switches held in phase 2, the DAC on VREFP for the P half and VREFN for the N half
Vp1d p1d 0 dc 0
Vp1db p1db 0 dc {vdd}
Vp1 p1 0 dc 0
Vp1b p1b 0 dc {vdd}
Vp2 p2 0 dc {vdd}
Vp2b p2b 0 dc 0
Vdp dp 0 dc {vdd}
Vdpb dpb 0 dc 0
Vdn dn 0 dc 0
Vdnb dnb 0 dc {vdd}
Vrst rsti 0 dc 0

* every other pin on a source; ota1 is unbiased, with IBIAS on VDD
Vinp vinp 0 dc 0.6
Vinn vinn 0 dc 0.6
Vrefp refp 0 dc 0.85 ac 0
Vrefn refn 0 dc 0.35 ac 0
Vcmi vcmi 0 dc 0.3
Vcmo vcmo 0 dc 0.6
Voutp outp 0 dc 0.6 ac 0
Voutn outn 0 dc 0.6 ac 0
Vsump sump 0 dc 0.3
Vsumn sumn 0 dc 0.3
Votap otainp 0 dc 0.3
Votan otainn 0 dc 0.3
Vcms cms 0 dc 0.3
Vcmc cmc 0 dc 0.3
Vbnp boostnp 0 dc 0.6
Vbnn boostnn 0 dc 0.6
Vbpp boostpp 0 dc 0.6
Vbpn boostpn 0 dc 0.6
Xint1 vdd 0 vinp vinn refp refn outp outn sump sumn otainp otainn cms cmc
+ boostnp boostnp boostnn boostnn boostpp boostpp boostpn boostpn vcmo vcmi vdd
+ p1 p1b p2 p2b p1d p1db dp dpb dn dnb rsti int1

.control
* A differential step moves both halves at once, so the charge that a half's
* input couples into the other summing node counts against it.
op

* Cs1 of each half: charge from its DAC reference into its summing node, less
* the charge into the other one
alter vrefp ac = 1
ac lin 1 100k 100k
let csp = 1e15*mag(i(vsumn) - i(vsump))/(2*pi*100e3)
alter vrefp ac = 0
alter vrefn ac = 1
ac lin 1 100k 100k
let csn = 1e15*mag(i(vsump) - i(vsumn))/(2*pi*100e3)
alter vrefn ac = 0

* Ci1 of each half: the same from its output
alter voutp ac = 1
ac lin 1 100k 100k
let cip = 1e15*mag(i(vsumn) - i(vsump))/(2*pi*100e3)
alter voutp ac = 0
alter voutn ac = 1
ac lin 1 100k 100k
let cin = 1e15*mag(i(vsump) - i(vsumn))/(2*pi*100e3)

* each value lives in the plot of its own analysis
let csp = ac1.csp
let csn = ac2.csn
let cip = ac3.cip
let ratio_p = csp/cip
let ratio_n = csn/cin
echo "cs1_p_ff = $&csp"
echo "cs1_n_ff = $&csn"
echo "ci1_p_ff = $&cip"
echo "ci1_n_ff = $&cin"
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
.endc
.end
