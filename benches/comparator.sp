* Offset comparator chain

.param vcm={vdd-0.40}
.func vp(mv) {vcm+0.5e-3*mv}
.func vn(mv) {vcm-0.5e-3*mv}

* supplies and bias
vdd vdd 0 {vdd}
vdd_cmp vdd_cmp 0 {vdd}
iref vdd iref 50u
xbias iref vg_rf vb_p1 vb_dac vlo_cm vcm_ref vb_tail vdd 0 bias_mirror

* clock, 50 Ohm source into the kit inverter
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_src clk 50
xclkinv clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__clkinv_4

* mixer output stand-in, 690 Ohm loads and 0.5 pF per side
* Each side carries half of the difference, in mV.
vsidep inp 0 pwl(0 {vp(-6)} 20n {vp(-6)} 1220n {vp(6)} 2420n {vp(-6)}
+ 2430.2n {vp(-6)} 2430.3n {vp(1)} 2440.2n {vp(1)} 2440.3n {vp(-1)} 2450.2n {vp(-1)} 2450.3n {vp(1)} 2460.2n {vp(1)} 2460.3n {vp(-1)}
+ 2470.2n {vp(-1)} 2470.3n {vp(1)} 2480.2n {vp(1)} 2480.3n {vp(-1)} 2490.2n {vp(-1)} 2490.3n {vp(1)} 2500.2n {vp(1)} 2500.3n {vp(-1)}
+ 2510.2n {vp(-1)} 2510.3n {vp(30)} 2520.2n {vp(30)} 2520.3n {vp(-1)} 2530.2n {vp(-1)} 2530.3n {vp(-30)} 2540.2n {vp(-30)} 2540.3n {vp(1)}
+ 2550.2n {vp(1)} 2550.3n {vp(30)} 2560.2n {vp(30)} 2560.3n {vp(-1)} 2570.2n {vp(-1)} 2570.3n {vp(-30)} 2580.2n {vp(-30)} 2580.3n {vp(1)})
vsiden inn 0 pwl(0 {vn(-6)} 20n {vn(-6)} 1220n {vn(6)} 2420n {vn(-6)}
+ 2430.2n {vn(-6)} 2430.3n {vn(1)} 2440.2n {vn(1)} 2440.3n {vn(-1)} 2450.2n {vn(-1)} 2450.3n {vn(1)} 2460.2n {vn(1)} 2460.3n {vn(-1)}
+ 2470.2n {vn(-1)} 2470.3n {vn(1)} 2480.2n {vn(1)} 2480.3n {vn(-1)} 2490.2n {vn(-1)} 2490.3n {vn(1)} 2500.2n {vn(1)} 2500.3n {vn(-1)}
+ 2510.2n {vn(-1)} 2510.3n {vn(30)} 2520.2n {vn(30)} 2520.3n {vn(-1)} 2530.2n {vn(-1)} 2530.3n {vn(-30)} 2540.2n {vn(-30)} 2540.3n {vn(1)}
+ 2550.2n {vn(1)} 2550.3n {vn(30)} 2560.2n {vn(30)} 2560.3n {vn(-1)} 2570.2n {vn(-1)} 2570.3n {vn(-30)} 2580.2n {vn(-30)} 2580.3n {vn(1)})
rsp inp bbp 690
rsn inn bbn 690
cbbp bbp 0 0.5p
cbbn bbn 0 0.5p

* chain under test
xlp bbp bbn fp fn 0 offset_lowpass
xpre fp fn pp pn vb_tail vdd_cmp 0 preamp
xlatch pp pn clk_b comp_q vdd_cmp 0 strongarm_latch
xcompbuf comp_q 0 0 vdd vdd comp sky130_fd_sc_hd__buf_2
cload comp 0 5f

* wire estimates as in the top level
cw_bbp bbp 0 15f
cw_bbn bbn 0 15f
cw_fp fp 0 5f
cw_fn fn 0 5f
cw_pp pp 0 5f
cw_pn pn 0 5f
cw_clkb clk_b 0 10f

.control
set num_threads=1
tran 20p 2600n
let half = 0.5*v(vdd)[0]

* find the trip points, 0.1 mV per strobe
* A decision is read at the strobe before comp moves, and the trip lies half a step below it.
meas tran t_up when v(comp)=$&half rise=1 from=25n
meas tran t_down when v(comp)=$&half fall=1 from=1225n
let strobe_up = floor((t_up - 5n)/10n)*10n + 5n
let strobe_down = floor((t_down - 5n)/10n)*10n + 5n
let trip_up = -6m + (strobe_up - 20n)*1e4 - 0.05m
let trip_down = 6m - (strobe_down - 1220n)*1e4 + 0.05m
let comparator_offset_mv = 500*(trip_up + trip_down)
let hysteresis_mv = 1000*(trip_up - trip_down)
echo "offset and trip points, mV at the stand-in output"
print comparator_offset_mv hysteresis_mv

* check one decision per strobe
compose expect values 1 0 1 0 1 0 1 0 1 0 0 1 1 0 0 1
let correct = 0
let k = 0
while k < 16
  let t_read = 2439.5n + k*10n
  meas tran comp_read find v(comp) at=$&t_read
  let decision = comp_read gt half
  let correct = correct + 1 - abs(decision - expect[k])
  let k = k + 1
end
let resolved_1mv = correct
echo "strobes resolved out of 16, 1 mV inputs"
print resolved_1mv

* average comparator supply
meas tran i_cmp avg i(vdd_cmp) from=100n to=1100n
let comparator_ua = -1e6*i_cmp
print comparator_ua
.endc
.end
