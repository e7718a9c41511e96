* comparator strobe chain

* Four kit delay buffers give the trim DAC at least 4 ns from the last code
* change at c5..c0 to the strobe at every corner. comp reaches the trim logic
* at least 2.7 ns before the next rising edge, but a decision on an input at
* the trip point can take much longer. The strobe is made from the clk pin,
* not from the trim logic's clock tree.
.subckt strobe_chain clk strobe vdd vss
xdly1 clk vss vss vdd vdd strobe_d1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly2 strobe_d1 vss vss vdd vdd strobe_d2 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly3 strobe_d2 vss vss vdd vdd strobe_d3 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly4 strobe_d3 vss vss vdd vdd strobe_d4 sky130_fd_sc_hd__clkdlybuf4s50_1
xclkinv strobe_d4 vss vss vdd vdd strobe sky130_fd_sc_hd__clkinv_4
.ends
