watsd2 modulator, -6 dBFS 20 kHz sine
.param vdd=1.2
.param tclk=195.3125n
.param tramp=0.5u
.param amp=0.25
.param fin=20k
* 299 cycles: 3 before the clock starts, 40 of lead-in and the 256-cycle window
.param ncycles=299
.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam ncycles={ncycles}

* input on the common-mode ramp, the sine from the end of the ramp
Vinp inps incm sin(0 {amp/2} {fin} {tramp})
Vinn inns incm sin(0 {-amp/2} {fin} {tramp})

.include benches/mod_rig.inc

.control
* supply power over the 256-cycle window, cycles 43 to 298
let tfrom = 43*tclk
let tto = 299*tclk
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
