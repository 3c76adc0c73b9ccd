watsd2 modulator, +0.25 FS DC input
.param vdd=1.2
.param tclk=195.3125n
.param tramp=0.5u
.param vin=0.125
* 299 cycles: 3 before the clock starts, 40 of lead-in and the 256-cycle window
.param ncycles=299
.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam ncycles={ncycles}

* input, ramped with the common mode
Vinp inps incm pwl(0 0 {tramp} {vin/2})
Vinn inns incm pwl(0 0 {tramp} {-vin/2})

.include benches/mod_rig.inc

.control
set wr_singlescale
set wr_vecnames
wrdata mod_dc.txt v(clk) v(y) v(inp) v(inn) v(xdut.v1p) v(xdut.v1n)
.endc
.end
