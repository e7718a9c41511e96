# Trim logic constraints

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
set_load 0.005 [get_ports {code[*] done half}]

# The comparator in mixer_top strobes after the falling clock edge, through
# four sky130_fd_sc_hd__clkdlybuf4s50_1 and a clkinv_4 that take their clock
# from the clk pin, not from this block's clock tree. So comp, code, done
# and half are timed against the rising edge at the clk port itself (no reference
# pin), and the tree's insertion delay counts against them. The figures
# below are from the system and comparator benches at tt, ss_cold and
# ff_hot, as the note on strobe timing records.

# The strobe chain adds 1.14 ns (ff_hot) to 1.89 ns (ss_cold) to the falling
# edge at 5 ns. comp settles at most 7.30 ns after the rising edge in the
# system bench and 7.65 ns with the 1 mV inputs of the comparator bench,
# both at ss_cold. The upper bound leaves 0.85 ns more for smaller inputs.
# A decision on an input at the trip point takes longer, and no bound
# covers it: two of the 16 mismatch samples at ss_cold settled comp 9.15
# and 9.32 ns after the edge.
# comp cannot move before the earliest strobe, 6.14 ns after the rising
# edge (ff_hot).
set_input_delay -clock clk -max 8.5 [get_ports comp]
set_input_delay -clock clk -min 6.0 [get_ports comp]

# The trim DAC needs 4 ns from the code at its switch gates to the earliest
# strobe at 6.14 ns. The kit buffers in front of the gates take at most
# 0.11 ns (ss_cold), and the budget allows 0.2 ns for them. So code, done
# and half must be valid 6.14 - 4.0 - 0.2 = 1.94 ns after the rising edge at the
# port, and the output delay is 10.0 - 1.94 = 8.06 ns.
set_output_delay -clock clk -max 8.06 [get_ports {code[*] done half}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] done half}]

# en enters a synchroniser, and rst_n releases only in the idle state,
# where every register already holds its reset value.
set_max_delay -ignore_clock_latency 10.0 -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]
