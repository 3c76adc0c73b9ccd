watsd2 modulator, -6 dBFS 20 kHz sine
.param vdd=1.2
.param tclk=195.3125n
.param amp=0.25
.param fin=20k
.param ncycles=296
.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam ncycles={ncycles}

* input
Vinp inps 0 sin(0.6 {amp/2} {fin})
Vinn inns 0 sin(0.6 {-amp/2} {fin})

.include benches/mod_rig.inc

.control
* supply power over the last 256 cycles
let tfrom = 40*tclk
let tto = 296*tclk
let ivdd = 1
meas tran ivdd avg i(vdd) from=$&tfrom to=$&tto
let psum = -ivdd*vdd*1e3
if psum > 0
  echo "power_mw = $&psum"
else
  echo "supply power measure failed"
end

set wr_singlescale
set wr_vecnames
wrdata mod_sine.txt v(clk) v(y) v(inp) v(inn) v(xdut.v1p) v(xdut.v1n)
.endc
.end
