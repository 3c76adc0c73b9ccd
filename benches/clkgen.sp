clock generator edges, non-overlap and supply current
.param vdd=1.2
.param tclk=195.3125n
.param tdelay=48.828125n

* Feed the bench and the clock generator from separate supplies
vdd vdd 0 {vdd}
vgen vgen 0 {vdd}
vrst rst 0 pwl(0 {vdd} 20n {vdd} 21n 0)

* Drive the clock through 50 ohm, starting low
vclk clksrc 0 pulse(0 {vdd} {tdelay} 1n 1n {tclk/2-1n} {tclk})
rclk clksrc clk 50

* Hold the switch terminals at their usual levels
vcmi vcmi 0 {vdd/4}
vcm vcm 0 {vdd/2}
vrefp vrefp 0 0.85
vrefn vrefn 0 0.35

* Alternate the comparator input every two cycles
* Y then reads 1, 1, 0, 0, so each DAC select runs once after itself and once
* after the other. The input steps in the middle of phase 2.
vinp inp 0 pulse({vdd/2-10m} {vdd/2+10m} {tdelay-tclk/4} 1n 1n {2*tclk-1n} {4*tclk})
vinn inn 0 pulse({vdd/2+10m} {vdd/2-10m} {tdelay-tclk/4} 1n 1n {2*tclk-1n} {4*tclk})

xclk vgen 0 clk rst y p1 p1b p1d p1db p2 p2b dp dpb dn dnb ckc rsti clkgen

* Clock the comparator through the top cell's reset gate, as in the modulator
.include cells/sdm2.spice
xckr vdd 0 ckc rsti ckr ckrgate
xcmp vdd 0 inp inn ckr rsti y yb comparator

* Load P1 with the OTA-side switches of int1 and int2 and the CMFB switches of both OTAs
xg_p1a vcmi p1 vcmi 0 sg13_lv_nmos w=4u l=0.13u m=2
xg_p1b vcmi p1 vcmi 0 sg13_lv_nmos w=1u l=0.13u m=2
xg_p1c vcm p1 vcm 0 sg13_lv_nmos w=0.5u l=0.3u m=8
xg_p1bar vcm p1b vcm vdd sg13_lv_pmos w=1u l=0.3u m=8

* Load P1D with the input switches of int1 and int2
xg_p1da vcm p1d vcm 0 sg13_lv_nmos w=8u l=0.3u ng=2 m=2
xg_p1db vcm p1d vcm 0 sg13_lv_nmos w=2u l=0.3u m=2
xg_p1dbara vcm p1db vcm vdd sg13_lv_pmos w=16u l=0.3u ng=4 m=2
xg_p1dbarb vcm p1db vcm vdd sg13_lv_pmos w=4u l=0.3u m=2

* Load P2 as P1, with the larger integrating switches
xg_p2a vcmi p2 vcmi 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=2
xg_p2b vcmi p2 vcmi 0 sg13_lv_nmos w=2u l=0.13u m=2
xg_p2c vcm p2 vcm 0 sg13_lv_nmos w=0.5u l=0.3u m=8
xg_p2bar vcm p2b vcm vdd sg13_lv_pmos w=1u l=0.3u m=8

* Load the DAC selects with the reference switches of int1 and int2
xg_dpa vrefp dp vrefp 0 sg13_lv_nmos w=12u l=0.3u ng=4
xg_dpb vrefn dp vrefn 0 sg13_lv_nmos w=12u l=0.3u ng=4
xg_dpc vrefp dp vrefp 0 sg13_lv_nmos w=3u l=0.3u
xg_dpd vrefn dp vrefn 0 sg13_lv_nmos w=3u l=0.3u
xg_dpbara vrefp dpb vrefp vdd sg13_lv_pmos w=24u l=0.3u ng=6
xg_dpbarb vrefn dpb vrefn vdd sg13_lv_pmos w=24u l=0.3u ng=6
xg_dpbarc vrefp dpb vrefp vdd sg13_lv_pmos w=6u l=0.3u ng=2
xg_dpbard vrefn dpb vrefn vdd sg13_lv_pmos w=6u l=0.3u ng=2
xg_dna vrefn dn vrefn 0 sg13_lv_nmos w=12u l=0.3u ng=4
xg_dnb vrefp dn vrefp 0 sg13_lv_nmos w=12u l=0.3u ng=4
xg_dnc vrefn dn vrefn 0 sg13_lv_nmos w=3u l=0.3u
xg_dnd vrefp dn vrefp 0 sg13_lv_nmos w=3u l=0.3u
xg_dnbara vrefn dnb vrefn vdd sg13_lv_pmos w=24u l=0.3u ng=6
xg_dnbarb vrefp dnb vrefp vdd sg13_lv_pmos w=24u l=0.3u ng=6
xg_dnbarc vrefn dnb vrefn vdd sg13_lv_pmos w=6u l=0.3u ng=2
xg_dnbard vrefp dnb vrefp vdd sg13_lv_pmos w=6u l=0.3u ng=2

* Load the reset line with the reset switches
xg_rsta vcm rsti vcm 0 sg13_lv_nmos w=2u l=0.13u m=2
xg_rstb vcm rsti vcm 0 sg13_lv_nmos w=1u l=0.13u m=2

* Add the wire loads of the modulator
cw_clk clk 0 20f
cw_rst rst 0 20f
cw_p1 p1 0 20f
cw_p1b p1b 0 20f
cw_p1d p1d 0 20f
cw_p1db p1db 0 20f
cw_p2 p2 0 20f
cw_p2b p2b 0 20f
cw_dp dp 0 20f
cw_dpb dpb 0 20f
cw_dn dn 0 20f
cw_dnb dnb 0 20f
cw_ckc ckc 0 20f
cw_ckr ckr 0 3f
cw_rsti rsti 0 20f
cw_y y 0 5f

* Shunt every node as the whole-modulator decks do
* Without the shunt the operating point of the clock logic fails gmin stepping
* and depends on source stepping, which failed at ss for some driver sizes.
.options rshunt=1e12

.include benches/clock_start.inc

* Hold reltol at 1e-4, where the clock generator was sized and its edges judged
.options reltol=1e-4

.save v(clk) v(y) v(vgen) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(dp) v(dpb) v(dn) v(dnb) i(vgen)
* A 2 ns step limit, as in the modulator decks: reltol 1e-4 sets the steps on the edges,
* and against a 0.5 ns limit no edge, gap or margin moved by more than 4 ps at ss.
.tran 0.1n {tdelay+6*tclk} 0 2n

.control
run

* Write the phase lines and the generator's own supply for scripts/clock_phases.py
set wr_singlescale
set wr_vecnames
wrdata clkgen.txt v(clk) v(y) v(vgen) i(vgen) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(dp) v(dpb) v(dn) v(dnb)
.endc

.end
