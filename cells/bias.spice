* Constant-gm bias and common-mode ladder

.subckt bias VDD VSS IB1 IB2 VCMO VCMI

* beta multiplier
* W/L 5 puts 10 uA near threshold, and L 2 um keeps the area small
XM1 NG NG VSS VSS sg13_lv_nmos w=10u l=2u ng=1
* eight units of XM1, so 10 uA sets about 100 mV across XR1 in weak inversion
XM2 PG NG NS VSS sg13_lv_nmos w=80u l=2u ng=8
* 10.2 kOhm, set in simulation for 10 uA at tt
XR1 NS VSS VSS rppd w=2u l=78.5u
* same W and L as the diode load at the IBIAS pin of each OTA, so PG sits at that pin's voltage
XM3 PG PG VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XM4 NG PG VDD VDD sg13_lv_pmos w=10u l=1u ng=1 ; matches XM3

* start-up
* about 0.15 uA pull-up, which is all the branch draws once the reference runs
XM5 KICK VSS VDD VDD sg13_lv_pmos w=0.5u l=100u ng=1
* copy of XM1, so a running reference pulls KICK to ground
XM6 KICK NG VSS VSS sg13_lv_nmos w=10u l=2u ng=1
* pulls PG low while the reference is off
XM7 PG KICK VSS VSS sg13_lv_nmos w=1u l=1u ng=1

* output mirrors
* Each output copies XM2 and XR1 rather than the diode XM1. Its drain then sits at PG (a
* PMOS diode of the OTA's size at the same current), which cancels the drain-induced
* threshold shift that gives a plain long-L mirror a 10% error here.
XM8 IB1 NG S1 VSS sg13_lv_nmos w=80u l=2u ng=8 ; matches XM2
XR6 S1 VSS VSS rppd w=2u l=78.5u ; matches XR1
XM9 IB2 NG S2 VSS sg13_lv_nmos w=80u l=2u ng=8 ; matches XM2
XR7 S2 VSS VSS rppd w=2u l=78.5u ; matches XR1

* common-mode ladder
* four equal 100 kOhm units, 3 uA at 1.2 V
XR2 VDD MID VSS rppd w=0.5u l=190u
XR3 MID VCMO VSS rppd w=0.5u l=190u
XR4 VCMO VCMI VSS rppd w=0.5u l=190u
XR5 VCMI VSS VSS rppd w=0.5u l=190u

* decoupling
* 3.75 pF on VCMO
XC1 VCMO VSS cap_cmim w=50u l=50u
* 7.5 pF on VCMI, which takes the sampling capacitors' charge every phase 1
XC2 VCMI VSS cap_cmim w=50u l=50u
XC3 VCMI VSS cap_cmim w=50u l=50u
.ends bias
