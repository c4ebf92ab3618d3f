# A tester drives the sequencer at 50 MHz. The macro's cycle is set by its own ACK, not by
# this clock, so nothing is gained by a faster one, and tester channels run well at 20 ns.
set clk_period 20.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# PORTS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 [all_outputs]
set_input_delay [expr {$clk_period * $io_fraction}] -clock clk $inputs
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
