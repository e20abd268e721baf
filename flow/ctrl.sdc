# ---------------------------------------------------------------------------
# ctrl.sdc -- ctrl constraints, 10 MHz with 5% derate
# ---------------------------------------------------------------------------

current_design ctrl

set period      100.0
set input_delay 20.0
set output_load 0.010
set inputs      [get_ports {rst_n range det}]

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay  $input_delay -clock clk $inputs
set_output_delay $input_delay -clock clk [get_ports ready]
set_load $output_load [get_ports ready]

# det and range come from the analog blocks and rst_n from outside, each
# asynchronous to clk and caught by a two-stage synchroniser (range also
# wakes the gate latch). Their setup bound stays; hold is not checked.
set_false_path -hold -from $inputs

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
