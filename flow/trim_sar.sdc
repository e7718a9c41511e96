# Trim logic constraints

source /opt/signoff/sdc.tcl

# calibration clock
create_clock -name clk -period 10.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n en comp}]
set_load 0.005 [get_ports {code[*] done}]

# The comparator strobes on the falling edge, so comp settles between
# 5.3 and 8 ns after the rising edge that samples it.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 8.0 [get_ports comp]
set_input_delay {*}$outside -min 5.3 [get_ports comp]

# The trim DAC needs 4 ns to settle before the strobe at 5 ns, so code and
# done must be valid 1 ns after the rising edge.
set_output_delay {*}$outside -max 9.0 [get_ports {code[*] done}]
set_output_delay {*}$outside -min 0.0 [get_ports {code[*] done}]

# en enters a synchroniser, and rst_n releases only in the idle state,
# where every register already holds its reset value.
set_max_delay -ignore_clock_latency 10.0 -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]
