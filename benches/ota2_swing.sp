ota2 open-loop gain against output swing in the second integrator, static
.param vdd=1.2
* input step of the two halves of the transfer curve
.param sweepstep=4u
.csparam sweepstep={sweepstep}
.include cells/int2.spice

Vdd vdd 0 {vdd}
Vddota vdd vddota dc 0

* bias block, its first output loaded by the IBIAS diode of ota1
Xbias vdd 0 ib1 ib2 vcmo vcmi bias
Xload1 ib1 ib1 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4

* phase-2 state, 50 ohm per phase line
Vp2 p2s 0 dc {vdd}
Rp2 p2s p2 50
Vp2b p2bs 0 dc 0
Rp2b p2bs p2b 50
Vp1 p1s 0 dc 0
Rp1 p1s p1 50
Vp1b p1bs 0 dc {vdd}
Rp1b p1bs p1b 50

* differential input about VCMI, swept by Vdiff
Vdiff diff 0 dc 0
Binp inp 0 v = v(vcmi) + v(diff)/2
Binn inn 0 v = v(vcmi) - v(diff)/2

* phase-2 state of the switches: input gates open, DAC on VREFP for the P half
Vp1d p1d 0 dc 0
Vp1db p1db 0 dc {vdd}
Vdp dp 0 dc {vdd}
Vdpb dpb 0 dc 0
Vdn dn 0 dc 0
Vdnb dnb 0 dc {vdd}
Vrst rsti 0 dc 0
Vrefp refp 0 dc 0.85
Vrefn refn 0 dc 0.35

* The loop is open at the loop-break pins and the summing nodes sit at VCMI, so
* only the off reset switches carry current at DC. Each other loop-break pair is
* joined as the modulator joins it. The CMFB sense node has only capacitors at
* DC, so the bench drives the joined sense and control node. It holds the output
* common mode at VCMO with a gain of 300 from the sink reference.
Vsump sump vcmi dc 0
Vsumn sumn vcmi dc 0
Xint2 vddota 0 vcmo vcmo refp refn outp outn sump sumn inp inn cmc cmc
+ boostnp boostnp boostnn boostnn vcmo vcmi ib2
+ p1 p1b p2 p2b p1d p1db dp dpb dn dnb rsti int2
Bcm cmc 0 v = max(0, min(v(vdd), v(xint2.xota.vbn) + 300*((v(outp) + v(outn))/2 - v(vcmo))))

* load: the comparator, in reset
Xcmp vdd 0 outp outn 0 vdd yq yqb comparator
Cw_outp outp 0 4f
Cw_outn outn 0 4f

.control
save v(diff) v(outp) v(outn) v(vcmo) i(vddota)

* zero input
op
let vos = v(outp) - v(outn)
let cmerr = 1e3*((v(outp) + v(outn))/2 - v(vcmo))
let iota = 1e6*abs(i(vddota))
echo "output at zero input: $&vos V differential, common mode $&cmerr mV from VCMO"
echo "ota2 supply current: $&iota uA"

* transfer curve, one half at a time
* Each half starts from zero input, because an operating point solved with the
* output against a rail can settle on a state with both outputs low. A third,
* finer sweep about zero gives the zero-output gain its points.
set wr_singlescale
set wr_vecnames
dc vdiff 0 30m $&sweepstep
let cm = 1e3*((v(outp) + v(outn))/2 - v(vcmo))
let cmmax = vecmax(abs(cm))
echo "largest output common-mode error, positive half: $&cmmax mV"
wrdata ota2_swing_pos.txt v(outp) v(outn) cm
let backstep = -sweepstep
dc vdiff 0 -30m $&backstep
let cm = 1e3*((v(outp) + v(outn))/2 - v(vcmo))
let cmmax = vecmax(abs(cm))
echo "largest output common-mode error, negative half: $&cmmax mV"
wrdata ota2_swing_neg.txt v(outp) v(outn) cm
dc vdiff -100u 100u 0.5u
wrdata ota2_swing_zero.txt v(outp) v(outn)
.endc
.end
