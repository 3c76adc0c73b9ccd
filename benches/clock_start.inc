* Start the clock logic in phase 2, where CLK low at t = 0 puts it
* Without this the operating point of the clock logic failed gmin stepping, source
* stepping and the transient fallback (NaN) at fs, 1.32 V, 0 C.
.nodeset v(p1)=0 v(p1b)={vdd} v(p1d)=0 v(p1db)={vdd} v(p2)={vdd} v(p2b)=0
