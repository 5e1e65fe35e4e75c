# CLOCK
create_clock -name clk -period 5000 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set data_inputs [get_ports pd]
# gclk, the clock gate's output to the delay line, is timed as data against clk, so that its
# latency through the gate and the tree is bounded like any output's.
set data_outputs [get_ports {d[*] smp en gclk code[*] done}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -clock clk -max 1000 $data_inputs
set_input_delay -clock clk -min 0 $data_inputs
set_output_delay -clock clk -max 1000 $data_outputs
set_output_delay -clock clk -min 0 $data_outputs

# The comparator's latch changes dec only inside the window, which opens on clk falling
# (2500 ns) and ends at least 300 ns before clk rises.
set_input_delay -clock clk -max 4700 [get_ports dec]
set_input_delay -clock clk -min 2500 [get_ports dec]

# start comes from the host's clock and enters through two flip-flops on the gated clock
# (rtl/sar_ctrl.sv): no path from it is timed.
set_false_path -from [get_ports start]
