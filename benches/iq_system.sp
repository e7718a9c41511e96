majorband-mixer I/Q pair with both trim searches

.param offset_codes_i=0
.param offset_codes_q=0

.include cells/mixer_iq_top.spice
.include benches/bench_iref.spice

* supply and bias
vvdd vdd 0 {vdd}
xiref iref vdd bench_iref

* RF port terminated, 50 Ohm per side
rrfp rfp 0 50
rrfn rfn 0 50

* LO, 0.4 V peak per side through 50 Ohm
vlop lop_s 0 sin(0 0.4 3.96g 0 0 0)
vlon lon_s 0 sin(0 0.4 3.96g 0 0 180)
rlop lop_s lop 50
rlon lon_s lon 50

* calibration clock, rising edges at 1 ns + 10 ns k
vclk clk_s 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 4.9n 10n)
rclk clk_s clk 50

* reset and enable, shared by both searches
vrst rst_s 0 pwl(0 0 15.45n 0 15.55n {vdd})
rrst rst_s rst_n 50
ven en_s 0 pwl(0 0 21.05n 0 21.15n {vdd})
ren en_s en 50

* trim logic, one instance per path
* The delay is the routed block's slow-corner clk-to-code time, as in the
* system bench.
.model trim_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model trim_dac dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model trim_logic_i d_cosim(simulation="$ROOT/build/logic/trim_sar_cosim.so" delay=1.4590n)

* The Q search loads its own copy of the library (make logic), because the
* vlnggen shim keeps its last outputs in one static table per loaded file.
* Each instance passes its own value to cm_irreversible(), and a second 1
* crashes ngspice 45.
.model trim_logic_q d_cosim(simulation="$ROOT/build/logic/trim_sar_cosim_q.so" delay=1.4590n irreversible=2)

atrim_in [clk rst_n en comp_i comp_q] [clk_d rst_n_d en_d comp_i_d comp_q_d] trim_adc

atrim_i [clk_d rst_n_d en_d comp_i_d] [codei5_d codei4_d codei3_d codei2_d codei1_d codei0_d done_i_d halfi_d] trim_logic_i
atrim_i_out [codei5_d codei4_d codei3_d codei2_d codei1_d codei0_d done_i_d halfi_d]
+ [codei5 codei4 codei3 codei2 codei1 codei0 done_i halfi] trim_dac

atrim_q [clk_d rst_n_d en_d comp_q_d] [codeq5_d codeq4_d codeq3_d codeq2_d codeq1_d codeq0_d done_q_d halfq_d] trim_logic_q
atrim_q_out [codeq5_d codeq4_d codeq3_d codeq2_d codeq1_d codeq0_d done_q_d halfq_d]
+ [codeq5 codeq4 codeq3 codeq2 codeq1 codeq0 done_q halfq] trim_dac

* untrimmed I offset of offset_codes_i trim steps, positive raises bbip
* The copies are wired as in the system bench, 2 |offset_codes| LSB fingers
* from vb_dac into one output, and cut off through 1 TOhm at 0.
xoffset_i offset_i_d offset_i_g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=6.58 ps=6.58
+ m={max(2*abs(offset_codes_i), 1)}
roffset_i_p offset_i_d bbip {offset_codes_i > 0 ? 1m : 1e12}
roffset_i_n offset_i_d bbin {offset_codes_i < 0 ? 1m : 1e12}
roffset_i_g offset_i_g xdut.xpair.vb_dac {offset_codes_i != 0 ? 1m : 1e12}
roffset_i_off offset_i_g vdd {offset_codes_i != 0 ? 1e12 : 1m}

* untrimmed Q offset of offset_codes_q trim steps, positive raises bbqp
xoffset_q offset_q_d offset_q_g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=6.58 ps=6.58
+ m={max(2*abs(offset_codes_q), 1)}
roffset_q_p offset_q_d bbqp {offset_codes_q > 0 ? 1m : 1e12}
roffset_q_n offset_q_d bbqn {offset_codes_q < 0 ? 1m : 1e12}
roffset_q_g offset_q_g xdut.xpair.vb_dac {offset_codes_q != 0 ? 1m : 1e12}
roffset_q_off offset_q_g vdd {offset_codes_q != 0 ? 1e12 : 1m}

* next-stage loads
cloadip bbip 0 0.5p
cloadin bbin 0 0.5p
cloadqp bbqp 0 0.5p
cloadqn bbqn 0 0.5p

xdut rfp rfn lop lon bbip bbin bbqp bbqn iref clk comp_i comp_q
+ codei5 codei4 codei3 codei2 codei1 codei0 halfi
+ codeq5 codeq4 codeq3 codeq2 codeq1 codeq0 halfq vdd 0 mixer_iq_top

.control
save v(vdd) v(bbip) v(bbin) v(bbqp) v(bbqn) v(en) v(done_i) v(done_q) v(clk) v(comp_i) v(comp_q) i(vvdd)
save v(xdut.xpair.ci5) v(xdut.xpair.ci4) v(xdut.xpair.ci3) v(xdut.xpair.ci2) v(xdut.xpair.ci1) v(xdut.xpair.ci0) v(xdut.xpair.chi)
save v(xdut.xpair.cq5) v(xdut.xpair.cq4) v(xdut.xpair.cq3) v(xdut.xpair.cq2) v(xdut.xpair.cq1) v(xdut.xpair.cq0) v(xdut.xpair.chq)
save v(codei5) v(codei4) v(codei3) v(codei2) v(codei1) v(codei0) v(halfi)
save v(codeq5) v(codeq4) v(codeq3) v(codeq2) v(codeq1) v(codeq0) v(halfq)
save v(xdut.xpair.strobe)

* The post reads both offsets over one 132 MHz period from 115 ns, so the
* run ends just after 122.58 ns.
echo "iq_system: transient to 122.7 ns"
tran 5p 122.7n 0 5p

* name the vectors for the post script
let vouti = v(bbip)-v(bbin)
let voutq = v(bbqp)-v(bbqn)
let vcmi = (v(bbip)+v(bbin))/2
let vcmq = (v(bbqp)+v(bbqn))/2
let en = v(en)
let clk = v(clk)
let done_i = v(done_i)
let done_q = v(done_q)
let comp_i = v(comp_i)
let comp_q = v(comp_q)
let ci5 = v(xdut.xpair.ci5)
let ci4 = v(xdut.xpair.ci4)
let ci3 = v(xdut.xpair.ci3)
let ci2 = v(xdut.xpair.ci2)
let ci1 = v(xdut.xpair.ci1)
let ci0 = v(xdut.xpair.ci0)
let chi = v(xdut.xpair.chi)
let cq5 = v(xdut.xpair.cq5)
let cq4 = v(xdut.xpair.cq4)
let cq3 = v(xdut.xpair.cq3)
let cq2 = v(xdut.xpair.cq2)
let cq1 = v(xdut.xpair.cq1)
let cq0 = v(xdut.xpair.cq0)
let chq = v(xdut.xpair.chq)
let codei5 = v(codei5)
let codei4 = v(codei4)
let codei3 = v(codei3)
let codei2 = v(codei2)
let codei1 = v(codei1)
let codei0 = v(codei0)
let halfi = v(halfi)
let codeq5 = v(codeq5)
let codeq4 = v(codeq4)
let codeq3 = v(codeq3)
let codeq2 = v(codeq2)
let codeq1 = v(codeq1)
let codeq0 = v(codeq0)
let halfq = v(halfq)
let strobe = v(xdut.xpair.strobe)
let isup = -i(vvdd)
write iq_system.raw vouti voutq vcmi vcmq en clk done_i done_q comp_i comp_q ci5 ci4 ci3 ci2 ci1 ci0 chi cq5 cq4 cq3 cq2 cq1 cq0 chq codei5 codei4 codei3 codei2 codei1 codei0 halfi codeq5 codeq4 codeq3 codeq2 codeq1 codeq0 halfq strobe isup
echo "iq_system: wrote iq_system.raw"
.endc
.end
