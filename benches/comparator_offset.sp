* Comparator input offset by a tracking search

.param vcm={vdd-0.40}

* tracking search, first move 1 mV a clock period, shrinking by 0.9 a period
.param t_search=20n
.param period=10n
.param move0=1m
.param shrink=0.9
.param c_track=1p

.include benches/bench_iref.spice

* supplies and bias
vdd vdd 0 {vdd}
vdd_cmp vdd_cmp 0 {vdd}
xiref iref vdd bench_iref
xbias iref vg_rf vb_p1 vb_dac vlo_cm vcm_ref vdd 0 bias_mirror

* clock, 50 Ohm source into the strobe chain of mixer_top
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_src clk 50
xdly1 clk 0 0 vdd vdd strobe_d1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly2 strobe_d1 0 0 vdd vdd strobe_d2 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly3 strobe_d2 0 0 vdd vdd strobe_d3 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly4 strobe_d3 0 0 vdd vdd strobe_d4 sky130_fd_sc_hd__clkdlybuf4s50_1
xclkinv strobe_d4 0 0 vdd vdd strobe sky130_fd_sc_hd__clkinv_4

* Integrate the decisions on c_track, so that the input moves down while
* comp is high and up while it is low, by move0 a period at first. The
* move shrinks by a constant factor every period, so the input closes in
* on the trip point and then dithers across it.
ctrack track 0 {c_track}
rtrack track 0 1e12
btrack 0 track i={c_track*move0/period} * (time > t_search ? exp(ln(shrink)*(time - t_search)/period) : 0)
+ * (-tanh((v(comp) - vdd/2)/0.05))

* mixer output stand-in, the 400 Ohm loads at res high (460 Ohm) and 0.5 pF per side
bsidep inp 0 v={vcm} + 0.5*v(track)
bsiden inn 0 v={vcm} - 0.5*v(track)
rsp inp bbp 460
rsn inn bbn 460
cbbp bbp 0 0.5p
cbbn bbn 0 0.5p

* chain under test
xlp bbp bbn fp fn 0 offset_lowpass
xpre fp fn pp pn iref vdd_cmp 0 preamp
xlatch pp pn strobe comp_q vdd_cmp 0 strongarm_latch
xcompbuf comp_q 0 0 vdd vdd comp sky130_fd_sc_hd__buf_2
cload comp 0 5f

* wire estimates as in the top level
cw_bbp bbp 0 15f
cw_bbn bbn 0 15f
cw_fp fp 0 5f
cw_fn fn 0 5f
cw_pp pp 0 5f
cw_pn pn 0 5f
cw_strobe strobe 0 10f

.control
set num_threads=1
tran 20p 420n
let half = 0.5*v(vdd)[0]

* average over the last eight periods
meas tran track_mean avg v(track) from=340n to=420n
meas tran track_low min v(track) from=340n to=420n
meas tran track_high max v(track) from=340n to=420n
let comparator_offset_mv = 1000*track_mean
let dither_mv = 1000*(track_high - track_low)

* Print only if comp still moves in the last eight periods. A trip point
* beyond about 9 mV is out of reach and leaves comp still, so t_dither
* stays undefined and the figure is never printed.
meas tran t_dither when v(comp)=$&half cross=1 from=340n
if t_dither gt 340n
  echo "offset at the stand-in output, mV, and the dither around it"
  print comparator_offset_mv dither_mv
end
.endc
.end
