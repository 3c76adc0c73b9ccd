* one-pole amplifier in place of ota1
* Deliberately ideal, for testing the loop-margin measurement only: the open-loop
* gain is 2*gm*ro, and the common mode, sensed through 150 fF per side as in
* ota1, follows VCMO through a loop gain of 300.
.subckt ota1 VDD VSS INP INN OUTP OUTN CMS CMC BOOSTNP GATENP BOOSTNN GATENN BOOSTPP GATEPP BOOSTPN GATEPN
+ VCMO IBIAS P1 P1B P2 P2B
Gp VSS OUTP INP INN {gm}
Gn VSS OUTN INN INP {gm}
Rop OUTP CMX {ro}
Ron OUTN CMX {ro}
Cop OUTP VSS 0.2p
Con OUTN VSS 0.2p
Bcm CMX VSS v = v(VCMO) - 300*(v(CMC) - v(VCMO))
Ccp OUTP CMS 150f
Ccn OUTN CMS 150f
Rib VDD IBIAS 60k
* the booster pins have nothing to drive here
Rbnp BOOSTNP VSS 1meg
Rgnp GATENP VSS 1meg
Rbnn BOOSTNN VSS 1meg
Rgnn GATENN VSS 1meg
Rbpp BOOSTPP VSS 1meg
Rgpp GATEPP VSS 1meg
Rbpn BOOSTPN VSS 1meg
Rgpn GATEPN VSS 1meg
.ends
