current_design bostra_ctrl

# clkd of the analog macro, 8 kHz, in ns
set clk_period 125000
create_clock -name clk -period $clk_period [get_ports clk]

# bit_in changes as the comparator strobe closes, 0.8 to 4 us ahead of the falling edge that samples it
set_input_delay -clock clk -clock_fall -max [expr {$clk_period - 800}] [get_ports bit_in]
set_input_delay -clock clk -clock_fall -min [expr {$clk_period - 4000}] [get_ports bit_in]

# soc side
set_input_delay -clock clk [expr {0.2 * $clk_period}] [get_ports {rst_n en len[*]}]

# the switch drivers must settle before clk of the macro rises, which leads clkd by up to 5 us
set_output_delay -clock clk [expr {0.2 * $clk_period}] [all_outputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
