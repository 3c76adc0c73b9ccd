# sinc3_decim timing

# One clock, 5.12 MHz. The period is written out because the platform reads it
# from this line to set the synthesis delay target.
create_clock -name clk -period 195.3125 [get_ports clk]
set period [get_property [get_clocks clk] period]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Y changes on the falling edge of CLK and is sampled on the next rising edge
set_input_delay -clock clk -clock_fall -max 20 [get_ports y]
set_input_delay -clock clk -clock_fall -min 0 [get_ports y]

# reset and outputs
set_input_delay -clock clk -max [expr {0.5 * $period}] [get_ports rst]
set_input_delay -clock clk -min 0 [get_ports rst]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
