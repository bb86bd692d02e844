current_design clkready

set period 62.5
create_clock -name clk_sq -period $period [get_ports clk_sq]
set_input_transition 1.0 [get_ports clk_sq]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# amp_good and bias_good have no phase relation to CLKSQ, so their paths are cut. Each enters
# through its own two-flop synchroniser. bias_good also clears the gate latch directly, and may
# switch that latch's gate in the CLKSQ high phase, which is harmless because READY is still
# held low by the synchronised reset whenever bias_good rises.
set_false_path -from [get_ports {amp_good bias_good}]

# outputs, loaded as CLKSQ is
set_output_delay [expr {0.2 * $period}] -clock clk_sq [get_ports ready]
set_load 0.1 [all_outputs]
