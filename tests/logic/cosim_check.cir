Trim search co-simulation check

.param vdd=1.8
.param lsb=2m
.param offset=-83m

vdd vdd 0 {vdd}

* clock, reset and enable
* Rising clock edges cross vdd/2 at 10 ns steps, and en crosses 0.1 ns
* after the edge at 40 ns.
vclk clk 0 pulse(0 {vdd} 9.95n 100p 100p 4.9n 10n)
vrst rst_n 0 pwl(0 0 25n 0 25.1n {vdd})
ven en 0 pwl(0 0 40.05n 0 40.15n {vdd} 140n {vdd} 140.1n 0)

* trim logic through bridges
* The d_cosim delay is the routed clk-to-code figure at the slow Liberty
* corner, as in the system bench.
.model trim_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model trim_logic d_cosim(simulation="$ROOT/build/logic/trim_sar_cosim.so" delay=1.4590n)
.model trim_dac dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
atrim_in [clk rst_n en comp] [clk_d rst_n_d en_d comp_d] trim_adc
atrim [clk_d rst_n_d en_d comp_d] [code5_d code4_d code3_d code2_d code1_d code0_d done_d half_d] trim_logic
atrim_out [code5_d code4_d code3_d code2_d code1_d code0_d done_d half_d] [code5 code4 code3 code2 code1 code0 done half] trim_dac

* mixer output model
bout vout 0 v={offset} + {lsb}*(32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/{vdd}
rout vout 0 1k

* comparator strobed on the falling clock edge
.model sign_adc adc_bridge(in_low=0 in_high=0 rise_delay=10p fall_delay=10p)
.model strobe_inv d_inverter(rise_delay=10p fall_delay=10p)
.model strobe_ff d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=10p fall_delay=10p)
asign [vout] [above_d] sign_adc
astrobe_clk clk_d clk_b_d strobe_inv
astrobe above_d clk_b_d null null comp_d_q null strobe_ff
acomp_out [comp_d_q] [comp] trim_dac

* code as a number
bcode code_value 0 v=32*(v(code5) > {vdd/2}) + 16*(v(code4) > {vdd/2}) + 8*(v(code3) > {vdd/2}) + 4*(v(code2) > {vdd/2}) + 2*(v(code1) > {vdd/2}) + (v(code0) > {vdd/2})
rcode code_value 0 1k

.control
set num_threads=1
tran 10p 180n

* Check the code 3 ns after each edge, the hold after en falls at 140 ns,
* done and half. The offset of -41.5 LSB keeps bits 5, 3 and 0 and clears
* 4, 2 and 1, so a wrong bit order changes the sequence. The output model
* leaves out half, so comp stays put after done.
compose check_ns values 35 65 73 83 93 103 113 123 135 175
compose expected_code values 32 32 48 40 44 42 41 41 41 41
compose expected_done values 0 0 0 0 0 0 0 1 1 1
compose expected_half values 0 0 0 0 0 0 0 1 1 1
let failures = 0
let index = 0
repeat 10
  let at_ns = check_ns[index]
  let at_time = at_ns * 1e-9
  let code_wanted = expected_code[index]
  let done_wanted = expected_done[index]
  let half_wanted = expected_half[index]
  meas tran code_seen find v(code_value) at=$&at_time
  meas tran done_seen find v(done) at=$&at_time
  meas tran half_seen find v(half) at=$&at_time
  let done_bit = done_seen gt 0.9
  let half_bit = half_seen gt 0.9
  if abs(code_seen - code_wanted) gt 0.01 or done_bit ne done_wanted or half_bit ne half_wanted
    let failures = failures + 1
    echo "cosim check: at $&at_ns ns code $&code_seen done $&done_bit half $&half_bit, expected $&code_wanted $&done_wanted $&half_wanted"
  end
  let index = index + 1
end

* done rises with the bit 0 decision at the edge at 120 ns
meas tran done_rise when v(done)=0.9 rise=1
let cal_time_ns = (done_rise - 40.1e-9) * 1e9
echo "cosim check: done rises $&cal_time_ns ns after en"
if done_rise lt 120e-9 or done_rise gt 122e-9
  let failures = failures + 1
  echo "cosim check: done not at the edge at 120 ns"
end

* half rises at the same edge as done
meas tran half_rise when v(half)=0.9 rise=1
if abs(half_rise - done_rise) gt 0.05n
  let failures = failures + 1
  echo "cosim check: half and done rise apart"
end

echo "cosim_failures = $&failures"
.endc

.end
