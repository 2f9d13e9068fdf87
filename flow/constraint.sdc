# Timing logic on the 2.1 MHz converter clock
set period 476.19
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 -setup [get_clocks clk]
set_clock_uncertainty 0.05 -hold [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# the switch drivers' inputs and their wiring
set_load 0.03 [all_outputs]

set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# RST_N is asynchronous and enters through the two-flop synchroniser. Its path to the synchroniser
# keeps a bound in place of recovery, and no hold check, since it may change at any time.
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay 10 -from [get_ports rst_n] -ignore_clock_latency
set_false_path -hold -from [get_ports rst_n]
