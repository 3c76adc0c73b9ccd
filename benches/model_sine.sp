watsd2 modulator, -6 dBFS 20 kHz sine for the model's swing agreement
.param vdd=1.2
.param tclk=195.3125n
.param tramp=0.5u
.param amp=0.25
.param fin=20k
* 243 cycles: 3 before the clock starts, 40 of lead-in and 200 compared with the model
.param ncycles=243
.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam ncycles={ncycles}

* input on the common-mode ramp, the sine from the end of the ramp
Vinp inps incm sin(0 {amp/2} {fin} {tramp})
Vinn inns incm sin(0 {-amp/2} {fin} {tramp})

.include benches/mod_rig.inc

.control
set wr_singlescale
set wr_vecnames
wrdata model_sine.txt v(clk) v(y) v(inp) v(inn) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.endc
.end
