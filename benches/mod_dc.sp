watsd2 modulator, +0.25 FS DC input
.param vdd=1.2
.param tclk=195.3125n
.param vin=0.125
.param ncycles=296
.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam ncycles={ncycles}

* input
Vinp inps 0 {0.6+vin/2}
Vinn inns 0 {0.6-vin/2}

.include benches/mod_rig.inc

.control
set wr_singlescale
set wr_vecnames
wrdata mod_dc.txt v(clk) v(y) v(inp) v(inn) v(xdut.v1p) v(xdut.v1n)
.endc
.end
