* int1 rig: first integrator with its loop-break pins open, second integrator as load
.include benches/stimulus.inc

Xint1 vdd 0 inp inn refp refn outp outn sump sumn otainp otainn cms cmc
+ boostnp gatenp boostnn gatenn boostpp gatepp boostpn gatepn vcmo vcmi ib1
+ p1 p1b p2 p2b p1d p1db dp dpb dn dnb rsti int1

* loop breaks: differential injection at the ota1 inputs, common mode at the CMFB pins
Vinjp otainp sump dc 0 ac 0 180
Vinjn otainn sumn dc 0 ac 0
Vinjc cmc cms dc 0 ac 0
Iinjp 0 sump dc 0 ac 0
Iinjn 0 sumn dc 0 ac 0 180
Iinjc 0 cms dc 0 ac 0

* booster loop breaks, one per cascode gate
.csparam pboosters=1
Vinjnp gatenp boostnp dc 0 ac 0
Vinjnn gatenn boostnn dc 0 ac 0
Vinjpp gatepp boostpp dc 0 ac 0
Vinjpn gatepn boostpn dc 0 ac 0
Iinjnp 0 boostnp dc 0 ac 0
Iinjnn 0 boostnn dc 0 ac 0
Iinjpp 0 boostpp dc 0 ac 0
Iinjpn 0 boostpn dc 0 ac 0

* floating nodes held through noiseless resistors, 1 Tohm in the transient
Rhsp sump hsp 1T noisy=0
Vhsp hsp 0 dc {vdd/4}
Rhsn sumn hsn 1T noisy=0
Vhsn hsn 0 dc {vdd/4}
Rhcm cms hcm 1T noisy=0
Vhcm hcm hcmfine dc {vdd/2}
Vhcmfine hcmfine 0 dc 0

.include benches/start.inc

* int2, in reset, needs only its common-mode start
Bstc2 0 cm2 i = 1m*v(start)*(time < 1p ? 1 : 0)*((v(v2p) + v(v2n))/2 - v(vcmo2))

* load: int2 held in reset so that v2 stays put, comparator on its output
* In reset int2 pumps charge into its VCMI every cycle, so it has a bias block of its
* own, and the VCMI and VCMO of int1 stay where the modulator has them.
Xbias2 vdd 0 ib1load ib2load vcmo2 vcmi2 bias
Xint2 vdd 0 outp outn refp refn v2p v2n s2p s2n s2p s2n cm2 cm2
+ b2p b2p b2n b2n vcmo2 vcmi2 ib2load
+ p1 p1b p2 p2b p1d p1db dp dpb dn dnb vdd int2
* unused IB1 of the second bias block, loaded as ota1 loads it
Xload1 ib1load ib1load vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xcmp vdd 0 v2p v2n ckc rsti yq yqb comparator
Cw_outp outp 0 6f
Cw_outn outn 0 6f
