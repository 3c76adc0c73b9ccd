* two-pole test amplifier in the ota1 slot
* Ideal elements, for testing the loop-margin measurement only. The differential gain
* is a0 with poles at f1 and f2. The output common mode is VCMO less acm times CMC above
* two thirds of VCMO, with one pole at fcm, which puts CMS near 0.4 V as in ota1, and
* like ota1's it has no DC path to the outputs. Each output is a source behind 100 ohm
* that stays between the rails, as a real stage does, so that the operating point
* keeps its outputs in the supply while the bias is still off, and a wrong sign
* latches them at a rail instead of running away.
.subckt ota1 VDD VSS INP INN OUTP OUTN CMS CMC BOOSTNP GATENP BOOSTNN GATENN BOOSTPP GATEPP
+ BOOSTPN GATEPN VCMO IBIAS P1 P1B P2 P2B

* differential path, two poles
Bd d1 VSS v = 0.5*{a0}*(v(INP) - v(INN))
Rd1 d1 d2 1k
Cd1 d2 VSS {1/(6.283185307*1k*f1)}
Bd2 d3 VSS v = v(d2, VSS)
Rd2 d3 d4 1k
Cd2 d4 VSS {1/(6.283185307*1k*f2)}

* common-mode path, one pole
Bc c1 VSS v = -{acm}*(v(CMC) - 2*v(VCMO)/3)
Rc c1 c2 1k
Cc c2 VSS {1/(6.283185307*1k*fcm)}

* outputs, held between the rails with unit slope at mid-supply
Bop outpi VSS v = 0.5*v(VDD, VSS)*(1 + tanh((v(VCMO, VSS) + v(c2, VSS) + v(d4, VSS))/max(0.5*v(VDD, VSS), 1e-3) - 1))
Bon outni VSS v = 0.5*v(VDD, VSS)*(1 + tanh((v(VCMO, VSS) + v(c2, VSS) - v(d4, VSS))/max(0.5*v(VDD, VSS), 1e-3) - 1))
Rop outpi OUTP 100
Ron outni OUTN 100

* common-mode sense, 150 fF per side as in ota1
Ccp OUTP CMS 150f
Ccn OUTN CMS 150f

* bias current as ota1 draws it, and the unused booster pins
XMIB IBIAS IBIAS VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4
Rbnp BOOSTNP VSS 1meg
Rgnp GATENP VSS 1meg
Rbnn BOOSTNN VSS 1meg
Rgnn GATENN VSS 1meg
Rbpp BOOSTPP VSS 1meg
Rgpp GATEPP VSS 1meg
Rbpn BOOSTPN VSS 1meg
Rgpn GATEPN VSS 1meg
.ends
