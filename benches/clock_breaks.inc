* Clock-edge breakpoint comb

* breakpoints every 0.1 ns through the 4 ns after each clock edge
* Without them a long step can land across a switch edge after the clock edge, and the
* transient stops with 'timestep too small' at clk (seen at ff, 1.32 V and 85 C in
* the held rigs, and at ss, 1.32 V and 0 C in the settling lead-in).
Vbreak brk 0 pwl(0 0 0.1n 0 0.2n 0 0.3n 0 0.4n 0 0.5n 0 0.6n 0 0.7n 0 0.8n 0 0.9n 0 1n 0
+ 1.1n 0 1.2n 0 1.3n 0 1.4n 0 1.5n 0 1.6n 0 1.7n 0 1.8n 0 1.9n 0 2n 0 2.1n 0 2.2n 0 2.3n
+ 0 2.4n 0 2.5n 0 2.6n 0 2.7n 0 2.8n 0 2.9n 0 3n 0 3.1n 0 3.2n 0 3.3n 0 3.4n 0 3.5n 0
+ 3.6n 0 3.7n 0 3.8n 0 3.9n 0 4n 0 {tclk/2} 0 {tclk/2+0.1n} 0 {tclk/2+0.2n} 0
+ {tclk/2+0.3n} 0 {tclk/2+0.4n} 0 {tclk/2+0.5n} 0 {tclk/2+0.6n} 0 {tclk/2+0.7n} 0
+ {tclk/2+0.8n} 0 {tclk/2+0.9n} 0 {tclk/2+1n} 0 {tclk/2+1.1n} 0 {tclk/2+1.2n} 0
+ {tclk/2+1.3n} 0 {tclk/2+1.4n} 0 {tclk/2+1.5n} 0 {tclk/2+1.6n} 0 {tclk/2+1.7n} 0
+ {tclk/2+1.8n} 0 {tclk/2+1.9n} 0 {tclk/2+2n} 0 {tclk/2+2.1n} 0 {tclk/2+2.2n} 0
+ {tclk/2+2.3n} 0 {tclk/2+2.4n} 0 {tclk/2+2.5n} 0 {tclk/2+2.6n} 0 {tclk/2+2.7n} 0
+ {tclk/2+2.8n} 0 {tclk/2+2.9n} 0 {tclk/2+3n} 0 {tclk/2+3.1n} 0 {tclk/2+3.2n} 0
+ {tclk/2+3.3n} 0 {tclk/2+3.4n} 0 {tclk/2+3.5n} 0 {tclk/2+3.6n} 0 {tclk/2+3.7n} 0
+ {tclk/2+3.8n} 0 {tclk/2+3.9n} 0 {tclk/2+4n} 0 {tclk} 0) r=0
Rbreak brk 0 1meg
