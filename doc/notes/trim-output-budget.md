# Trim logic output budget at the slow corner

The first flow of trim_sar met routing but missed setup at the slow Liberty corner (sky130_fd_sc_hd__ss_n40C_1v60) by 0.79 ns on the path from the code[5] register to its output port. The SDC requires code and done to be valid 1 ns after the rising clock edge, because the trim DAC is given 4 ns to settle before the comparator strobes on the falling edge. The routed block needs about 2.05 ns from the clk port at that corner (clock tree 0.47 ns, dfstp_1 clock-to-Q 1.35 ns, output buffer 0.23 ns, with the 5% derate). No register choice brings this under 1 ns, so the constraint is left as it is and the miss stands until the settling budget of the calibration sequence is revised or the DAC is shown to settle in less time.
