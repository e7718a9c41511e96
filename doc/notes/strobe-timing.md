# Comparator strobe against the code changes

The review of the first cut found that the comparator chain had 2.8 ns to settle after a trial step, not 4 ns. The system bench printed `settle_margin_ns = 2.8` at every corner.

## Cause

- The latch took its strobe from the clk pin through one clkinv_4, so it strobed about 0.1 ns after the falling clock crossing at 6.0 ns.
- The d_cosim delay was 2.05 ns, from the first routed block. With the bridges and the kit buffers, the code reached the DAC switch gates (c5..c0) at about 3.2 ns.
- The SDC timed code and done against the register clock pin nearest the mean clock arrival (`at_mean_arrival`). That assumes the strobe comes through the same clock tree, so that the tree's insertion delay cancels. The latch takes its clock from the pin, so the insertion delay (0.39 to 0.67 ns at the slow Liberty corner) was taken from the settling time. doc/notes/slack-slow.md says that the tree cancels, which does not hold for the strobe.
- The comparator bench passed because its input steps came 0.2 ns after the rising clock crossing, which left 4.8 ns.

The comparator bench with the old strobe shows how much time the chain needs. Its steps were moved later in steps of 0.4 ns. The hard strobes are the four 1 mV decisions that follow a 30 mV step of the other sign.

| settling time before the strobe | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| 4.9 ns (bench as it was) | 16 of 16 | 16 of 16 | 16 of 16 |
| 4.4 ns | 16 of 16 | 12 of 16 | 16 of 16 |
| 4.0 ns | 12 of 16 | 12 of 16 | 16 of 16 |
| 3.6 ns | 12 of 16 | 12 of 16 | 12 of 16 |

In this bench 4 ns is not enough at tt and ss_cold for a 1 mV input after a 30 mV step. At ss_cold the chain needs more than 4.4 ns.

## Fix

| file | change |
| --- | --- |
| cells/mixer_top.spice | The strobe runs from the clk pin through four sky130_fd_sc_hd__clkdlybuf4s50_1 and then the clkinv_4 to the latch's clock node, which is now named strobe. |
| benches/comparator.sp | The same chain. The input steps lie `t_code` = 1.6 ns after the rising clock crossing, which is where the system bench's code reaches c5..c0 at ss_cold. The bench prints `strobe_delay_ns` and `comp_after_clk_ns`, and the trip points count the strobe delay. |
| flow/trim_sar.sdc | comp, code and done are timed against the rising edge at the clk port, with no reference pin. The output delay is 8.06 ns: the earliest strobe comes 6.14 ns after the rising edge (ff_hot), 4 ns are kept for settling and 0.2 ns for the kit buffers in front of the DAC (0.11 ns at ss_cold). The comp input delay is 8.5 ns max and 6.0 ns min. |
| flow/slack.tcl, scripts/flow.sh | The latest arrival at code and done after the rising edge at the clk port, from the same routed database, is printed as `clk_to_code_slow_ns`. |
| flow/post_cts.tcl | Comment only. The hook still clocks the output registers from the root buffer, which gives the DAC one buffer stage more. |
| benches/system.sp | The d_cosim delay is 1.4272 ns, the `clk_to_code_slow_ns` of scripts/flow.sh at commit b6a74b0. The bench also writes the dac_bridge outputs code5..code0 and the strobe node. |
| majorband/post.py | `settle_margin_ns` is timed from the last change at c5..c0 to the rising edge of the strobe node. `done_after_code_ns` is timed at the dac_bridge outputs for both code and done (see below). The script also prints `strobe_delay_ns` and `comp_after_clk_ns`. |
| signoff/majorband.toml | sky130_fd_sc_hd__clkdlybuf4s50_1 is listed as a `[[cell]]`. |

The delay cells were chosen from a scratch deck (not kept) that drove each candidate chain, with the clkinv_4, into the latch and 10 fF from the 50 Ohm clock source of the system bench. The figures are from the falling clock crossing to the strobe.

| chain before the clkinv_4 | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| none (first cut) | 0.07 ns | 0.10 ns | 0.06 ns |
| 3 clkdlybuf4s50_1 | 1.07 ns | 1.46 ns | 0.89 ns |
| 4 clkdlybuf4s50_1 | 1.38 ns | 1.89 ns | 1.14 ns |
| 4 dlygate4sd2_1 | 0.72 ns | 0.99 ns | 0.55 ns |
| 1 dlygate4sd3_1 | 0.51 ns | none | 0.40 ns |

Three clkdlybuf4s50_1 would leave about 4.9 ns at ss_cold in the comparator bench, at its limit. Four leave 5.3 ns. The chain is slowest at ss_cold, where the comparator chain settles slowest too. dlygate4sd3_1 can't be used: its hvt pfet with L = 0.5 um stops ngspice at ss_cold with fatal BSIM4 parameter checks (Dsub and Pclm out of range).

done and the last code change leave the trim logic at the same clock edge. The old figure took done at its bridge and the code behind the kit buffers, so when the bit-0 decision cleared bit 0 it read -0.07 ns. Both are now taken at the dac_bridge outputs. The figure reads 0 when the bit-0 decision clears bit 0 and one clock period when it keeps it.

## Results

The system bench at the three corners and the 16 mismatch samples at each:

| figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| settle_margin_ns | 4.81 (4.80 to 4.84) | 5.29 (5.27 to 5.34) | 4.59 (4.58 to 4.61) |
| strobe_delay_ns | 1.38 | 1.89 | 1.14 |
| comp_after_clk_ns | 6.68 (up to 7.16) | 7.30 (up to 9.32) | 6.40 (up to 6.76) |
| cal_time_ns | 81.39 | 81.39 | 81.39 |
| offset_mv | -0.92 (-3.85 to 1.26) | -0.68 (-4.24 to 1.82) | -0.69 (-4.99 to 2.37) |
| gain_db | 8.55 | 8.67 | 5.91 |
| done_after_code_ns | 10.0 (0 or 10.0) | 10.0 (0 or 10.0) | 10.0 (0 or 10.0) |

The comparator bench resolves 16 of 16 strobes at every corner. It prints `strobe_delay_ns` 1.381, 1.892 and 1.147 and `comp_after_clk_ns` 6.91, 7.65 and 6.54 at tt, ss_cold and ff_hot.

scripts/flow.sh gives `route_violations = 0`, `slack_slow_ns = 0.3128`, `slack_fast_ns = 0.1591` and `clk_to_code_slow_ns = 1.4272`. At the slow corner the worst paths are the clk port to code[5] (root clock buffer, dfrtp_1, inv_1, slack 0.313 ns) and comp to code[4] (slack 0.324 ns). At the fast corner the worst check is hold from en_meta to en_sync. The logic bench gives 0 failures and 0 unknown outputs.

## Open points

- Two of the 16 mismatch samples at ss_cold make a decision on an input at the comparator's trip point. The latch then settles comp 9.15 ns (sample 10, a strobe before the search starts) and 9.32 ns (sample 8, the bit-0 decision) after the rising edge, that is 0.7 ns before the next one. The 8.5 ns input delay of the SDC doesn't cover these decisions, and no bound would, because the decision time grows without limit as the input goes to zero. The trim logic's comp path leaves 0.32 ns of slack at 8.5 ns, so the SDC can't take the 9.32 ns either. In sample 10, comp also moved twice after one strobe, at 39.11 and 39.78 ns. A rerun of that sample to 52 ns with the latch nodes saved shows why: both StrongARM outputs stay near 0.7 V for about 1.5 ns, both set lines rise above vdd/2, the NOR latch pulls comp low for 0.6 ns, and comp returns high when the StrongARM resolves. A rising edge in that time would sample the wrong value. This is in strongarm_latch and was not changed here.
- At ff_hot, three of the 16 mismatch samples convert below 5 dB after calibration (samples 8, 12 and 3: 3.86, 4.09 and 4.93 dB). The first cut gives 4.14, 4.02 and 4.95 dB on the same samples, so the strobe is not the cause. The function row is judged at the corners only.
- The kit cells are simulated from their schematic netlists, with no layout parasitics. The slow Liberty view (ss_n40C_1v60) gives clkdlybuf4s50_1 0.80 ns per cell, against about 0.43 ns in the transistor bench at ss_cold. In layout the strobe will come later, which adds settling time but moves comp toward the next rising edge.

## Commands

```
make logic
signoff sim signoff/majorband.toml system --corner tt,ss_cold,ff_hot -j 2 --out build/strobe/verify/system
signoff sim signoff/majorband.toml comparator --corner tt,ss_cold,ff_hot -j 2 --out build/strobe/verify/comparator
signoff sim signoff/majorband.toml logic --out build/strobe/verify/logic
scripts/flow.sh
```

The sweep of the old comparator bench and the comparison of delay chains ran from scratch decks under build/strobe/, which are not kept. The first cut's ff_hot samples ran as `signoff sim signoff/majorband.toml system --corner ff_hot -j 2` on an export of commit b82c8b2.
