* Offset comparator chain

.param vcm={vdd-0.40}
.func vp(mv) {vcm+0.5e-3*mv}
.func vn(mv) {vcm-0.5e-3*mv}

.include benches/bench_iref.spice

* supplies and bias
vdd vdd 0 {vdd}
vdd_cmp vdd_cmp 0 {vdd}
xiref iref vdd bench_iref
xbias iref vg_rf vb_p1 vb_dac vlo_cm vcm_ref vdd 0 bias_mirror

* clock, 50 Ohm source into the strobe chain of mixer_top
* Rising edges cross vdd/2 at 0.05 ns + 10 ns k, falling edges 5 ns later.
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_src clk 50
xdly1 clk 0 0 vdd vdd strobe_d1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly2 strobe_d1 0 0 vdd vdd strobe_d2 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly3 strobe_d2 0 0 vdd vdd strobe_d3 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly4 strobe_d3 0 0 vdd vdd strobe_d4 sky130_fd_sc_hd__clkdlybuf4s50_1
xclkinv strobe_d4 0 0 vdd vdd strobe sky130_fd_sc_hd__clkinv_4

* mixer output stand-in, the 400 Ohm loads at res high (460 Ohm) and 0.5 pF per side
* Each side carries half of the difference, in mV. The ramp finds the trip
* points. Each 1 mV decision then follows a step of the input, which lies
* t_code after the rising clock crossing: that is where the system bench's
* code reaches the DAC switch gates (c5..c0) at ss_cold, with the d_cosim
* delay of benches/system.sp. The chain so gets the settling time that it
* gets in mixer_top, not the 4.8 ns and more of a step at the rising edge.
.param t_code=1.6n
vsidep inp 0 pwl(0 {vp(-6)} 20n {vp(-6)} 1220n {vp(6)} 2420n {vp(-6)}
+ {2430n+t_code} {vp(-6)} {2430.1n+t_code} {vp(1)} {2440n+t_code} {vp(1)} {2440.1n+t_code} {vp(-1)}
+ {2450n+t_code} {vp(-1)} {2450.1n+t_code} {vp(1)} {2460n+t_code} {vp(1)} {2460.1n+t_code} {vp(-1)}
+ {2470n+t_code} {vp(-1)} {2470.1n+t_code} {vp(1)} {2480n+t_code} {vp(1)} {2480.1n+t_code} {vp(-1)}
+ {2490n+t_code} {vp(-1)} {2490.1n+t_code} {vp(1)} {2500n+t_code} {vp(1)} {2500.1n+t_code} {vp(-1)}
+ {2510n+t_code} {vp(-1)} {2510.1n+t_code} {vp(30)} {2520n+t_code} {vp(30)} {2520.1n+t_code} {vp(-1)}
+ {2530n+t_code} {vp(-1)} {2530.1n+t_code} {vp(-30)} {2540n+t_code} {vp(-30)} {2540.1n+t_code} {vp(1)}
+ {2550n+t_code} {vp(1)} {2550.1n+t_code} {vp(30)} {2560n+t_code} {vp(30)} {2560.1n+t_code} {vp(-1)}
+ {2570n+t_code} {vp(-1)} {2570.1n+t_code} {vp(-30)} {2580n+t_code} {vp(-30)} {2580.1n+t_code} {vp(1)})
vsiden inn 0 pwl(0 {vn(-6)} 20n {vn(-6)} 1220n {vn(6)} 2420n {vn(-6)}
+ {2430n+t_code} {vn(-6)} {2430.1n+t_code} {vn(1)} {2440n+t_code} {vn(1)} {2440.1n+t_code} {vn(-1)}
+ {2450n+t_code} {vn(-1)} {2450.1n+t_code} {vn(1)} {2460n+t_code} {vn(1)} {2460.1n+t_code} {vn(-1)}
+ {2470n+t_code} {vn(-1)} {2470.1n+t_code} {vn(1)} {2480n+t_code} {vn(1)} {2480.1n+t_code} {vn(-1)}
+ {2490n+t_code} {vn(-1)} {2490.1n+t_code} {vn(1)} {2500n+t_code} {vn(1)} {2500.1n+t_code} {vn(-1)}
+ {2510n+t_code} {vn(-1)} {2510.1n+t_code} {vn(30)} {2520n+t_code} {vn(30)} {2520.1n+t_code} {vn(-1)}
+ {2530n+t_code} {vn(-1)} {2530.1n+t_code} {vn(-30)} {2540n+t_code} {vn(-30)} {2540.1n+t_code} {vn(1)}
+ {2550n+t_code} {vn(1)} {2550.1n+t_code} {vn(30)} {2560n+t_code} {vn(30)} {2560.1n+t_code} {vn(-1)}
+ {2570n+t_code} {vn(-1)} {2570.1n+t_code} {vn(-30)} {2580n+t_code} {vn(-30)} {2580.1n+t_code} {vn(1)})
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
tran 20p 2600n
let half = 0.5*v(vdd)[0]

* delay of the strobe chain, from the falling clock crossing to the strobe
meas tran t_clk_fall when v(clk)=$&half fall=1 from=2430n
meas tran t_strobe when v(strobe)=$&half rise=1 from=2430n
let strobe_delay_ns = 1e9*(t_strobe - t_clk_fall)
print strobe_delay_ns

* find the trip points, 0.1 mV per strobe
* A decision is read at the strobe before comp moves, and the trip lies half a step below it.
meas tran t_up when v(comp)=$&half rise=1 from=25n
meas tran t_down when v(comp)=$&half fall=1 from=1225n
let strobe_up = floor((t_up - 5.05n - 1e-9*strobe_delay_ns)/10n)*10n + 5.05n + 1e-9*strobe_delay_ns
let strobe_down = floor((t_down - 5.05n - 1e-9*strobe_delay_ns)/10n)*10n + 5.05n + 1e-9*strobe_delay_ns
let trip_up = -6m + (strobe_up - 20n)*1e4 - 0.05m
let trip_down = 6m - (strobe_down - 1220n)*1e4 + 0.05m
let comparator_offset_mv = 500*(trip_up + trip_down)
let hysteresis_mv = 1000*(trip_up - trip_down)
echo "offset and trip points, mV at the stand-in output"
print comparator_offset_mv hysteresis_mv

* check one decision per strobe
* Where comp differs from its last read, it has crossed vdd/2 once since
* then, and the crossing is timed from the rising clock crossing of its
* own period. The latest of these tells how close comp comes to the next
* rising edge, where the trim logic samples it.
compose expect values 1 0 1 0 1 0 1 0 1 0 0 1 1 0 0 1
let correct = 0
let comp_after_clk_ns = 0
meas tran comp_before find v(comp) at=2429.5n
let last = comp_before gt half
let k = 0
while k < 16
  let t_read = 2439.5n + k*10n
  meas tran comp_read find v(comp) at=$&t_read
  let decision = comp_read gt half
  let correct = correct + 1 - abs(decision - expect[k])
  if decision ne last
    let t_from = t_read - 10n
    meas tran t_comp when v(comp)=$&half cross=1 from=$&t_from
    let after = 1e9*(t_comp - (2430.05n + k*10n))
    if after gt comp_after_clk_ns
      let comp_after_clk_ns = after
    end
  end
  let last = decision
  let k = k + 1
end
let resolved_1mv = correct
echo "strobes resolved out of 16, 1 mV inputs"
print resolved_1mv
echo "latest comp crossing after the rising clock crossing, ns"
print comp_after_clk_ns

* average comparator supply
meas tran i_cmp avg i(vdd_cmp) from=100n to=1100n
let comparator_ua = -1e6*i_cmp
print comparator_ua
.endc
.end
