first integrator in-band noise, estimate from .noise plus kT/C
.param vdd=1.2
.param tclk=195.3125n
.param nclk=2
.param vin=-0.5
.param vin0={vin}
.param tin=1n
.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam nclk={nclk}
.include cells/int1.spice
.include cells/int2.spice
.include benches/int1_rig.inc

* no reset: the rig starts at its operating point
Vrst rsts 0 dc 0
Vy ys 0 dc 0
Vforce force 0 dc 0

* differential voltage across Cs1, the charge that phase 2 leaves on it
Bcs1 cs1 0 v = v(xint1.ap) - v(xint1.bp) - v(xint1.an) + v(xint1.bn)

* replica of one Cs1 side, four 250 fF units, to read this corner's capacitance
Vcsr csr 0 dc 0 ac 1
Xcsr1 csr 0 cap_cmim w=12.86u l=12.86u
Xcsr2 csr 0 cap_cmim w=12.86u l=12.86u
Xcsr3 csr 0 cap_cmim w=12.86u l=12.86u
Xcsr4 csr 0 cap_cmim w=12.86u l=12.86u

.include benches/hold.inc

.control
save all

* Cs1 at this corner
ac lin 1 1meg 1meg
let cs1ff = 1e15*mag(i(vcsr))/(2*pi*1e6)
echo "cs1_ff = $&cs1ff"

* noise across Cs1 with the integrator held in phase 2
alter @vinjp[acmag] = 1
alter @vinjp[acphase] = 0
noise v(cs1) vinjp dec 20 10 100g

* the spectrum is the plot before the integrated one
setplot previous
set wr_singlescale
set wr_vecnames
wrdata int1_noise.txt onoise_spectrum

* ota1 input-referred noise, for the in-band flicker that the holds shunt at Cs1
noise v(outp, outn) vinjp dec 20 10 100g
setplot previous
wrdata int1_ota_noise.txt inoise_spectrum
.endc
.end
