* int2 rig: second integrator with its loop-break pins open, comparator as load
* The bench input stands in for v1.
.include benches/stimulus.inc

Xint2 vdd 0 inp inn refp refn outp outn sump sumn otainp otainn cms cmc
+ boostnp gatenp boostnn gatenn vcmo vcmi ib2
+ p1 p1b p2 p2b p1d p1db dp dpb dn dnb rsti int2

* loop breaks: differential injection at the ota2 inputs, common mode at the CMFB pins
Vinjp otainp sump dc 0 ac 0 180
Vinjn otainn sumn dc 0 ac 0
Vinjc cmc cms dc 0 ac 0
Iinjp 0 sump dc 0 ac 0
Iinjn 0 sumn dc 0 ac 0 180
Iinjc 0 cms dc 0 ac 0

* booster loop breaks, one per cascode gate
.csparam pboosters=0
Vinjnp gatenp boostnp dc 0 ac 0
Vinjnn gatenn boostnn dc 0 ac 0
Iinjnp 0 boostnp dc 0 ac 0
Iinjnn 0 boostnn dc 0 ac 0

* floating nodes held through noiseless resistors, 1 Tohm in the transient
Rhsp sump hsp 1T noisy=0
Vhsp hsp 0 dc {vdd/4}
Rhsn sumn hsn 1T noisy=0
Vhsn hsn 0 dc {vdd/4}
Rhcm cms hcm 1T noisy=0
Vhcm hcm hcmfine dc {vdd/2}
Vhcmfine hcmfine 0 dc 0

.include benches/start.inc

* load: comparator
Xcmp vdd 0 outp outn ckc rsti yq yqb comparator
Cw_outp outp 0 4f
Cw_outn outn 0 4f
