majorband-mixer model trim search over drawn offsets

* The model card is a copy of the fitted one with v_os0 taken from
* v_os0_draw. The placeholders are filled in by scripts/trim_record.py.
.param flo_mhz=3960
.param v_os0_draw=@V_OS0_DRAW@
.param comparator_offset=@COMPARATOR_OFFSET@
.include @CARD@

* terminate the RF port, 100 Ohm balun
rrfp rfp 0 50
rrfn rfn 0 50

* hold the LO pins at ground through 50 Ohm
rlop lop 0 50
rlon lon 0 50

* calibration clock, rising edges at 1 ns + 10 ns k
vclk clk_s 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 4.9n 10n)
rclk clk_s clk 50

* reset and enable, as in the system bench
vrst rst_s 0 pwl(0 0 15.45n 0 15.55n {vdd})
rrst rst_s rst_n 50
ven en_s 0 pwl(0 0 21.05n 0 21.15n {vdd})
ren en_s en 50

* trim logic through bridges
* Run one draw per ngspice process, with no reset. With several draws in one
* session (alterparam and reset), three draws in 500 lost a code change
* between d_cosim and the dac_bridge and ended on a code other than the
* search's own result. Which draws did so changed with the folder of the run.
.model trim_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model trim_logic d_cosim(simulation="@LOGIC@" delay=1.4590n)
.model trim_dac dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
atrim_in [clk rst_n en comp] [clk_d rst_n_d en_d comp_d] trim_adc
atrim [clk_d rst_n_d en_d comp_d] [code5_d code4_d code3_d code2_d code1_d code0_d done_d half_d] trim_logic
atrim_out [code5_d code4_d code3_d code2_d code1_d code0_d done_d half_d] [code5 code4 code3 code2 code1 code0 done half] trim_dac

* comparator strobed on the falling clock edge
* comparator_offset is referred to the mixer output and added to it, so comp
* rises when v(bbp) - v(bbn) exceeds -comparator_offset. The flip-flop takes
* the inverted clock after the trim logic's own input bridge.
bsense sense 0 v=v(bbp) - v(bbn) + {comparator_offset}
.model sign_adc adc_bridge(in_low=0 in_high=0 rise_delay=10p fall_delay=10p)
.model strobe_inv d_inverter(rise_delay=10p fall_delay=10p)
.model strobe_ff d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=10p fall_delay=10p)
asign [sense] [above_d] sign_adc
astrobe_clk clk_d clk_b_d strobe_inv
astrobe above_d clk_b_d null null comp_q_d null strobe_ff
acomp_out [comp_q_d] [comp] trim_dac

nmix rfp rfn lop lon bbp bbn code5 code4 code3 code2 code1 code0 half majorband

.control
pre_osdi @OSDI@
set num_threads=1
save v(bbp) v(bbn) v(en) v(done) v(half) v(comp) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 10p 125n 0 50p
let vout = v(bbp) - v(bbn)
write trim_search.raw vout v(en) v(done) v(half) v(comp) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
echo "trim draw @DRAW@ done"
.endc
.end
