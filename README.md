# majorband-mixer

majorband-mixer is a doubly-balanced Gilbert-cell downconversion mixer for SKY130 that converts UWB band group 1 (LO at 3.432, 3.960 or 4.488 GHz) to zero IF. Two current-bleeding pairs let the switching quad run at a third of the driver current, so the loads drop little DC while the driver keeps its transconductance. A 6-bit DAC inside the second bleeding pair trims the baseband offset, and a SAR search in synthesisable SystemVerilog sets it at start-up from a StrongARM comparator on the outputs.

```
 rfp/rfn 100 Ohm --> rf_match --> driver pair --> tail_coils --> quad --> loads --> bbp/bbn
                     ladder, Ls      | bleed 1                    | LO     | bleed 2, trim_dac
 lop/lon 50 Ohm  --> lo_coupling ----------------------------------+        | cm_loop
                                                                            v
                     comp <-- strongarm_latch <-- preamp <-- offset_lowpass
 iref --> bias_mirror --> every bias          code[5:0] <-- trim_sar <-- clk, en, rst_n, comp
```

## Results

Every figure below is a transistor-level simulation of the schematic with the wire estimates, made by the sign-off command's simulation of the bench named in the table. No block is drawn yet, so no figure comes from an extracted layout, and the Verilog-A model is not built yet. The corner figures come from `signoff sim signoff/majorband.toml gain s11 baseband stability trim system noise comparator --corner tt,ss_cold,ff_hot --samples 0 --out build/sim_all`, and the mismatch figures from `signoff sim signoff/majorband.toml system trim --corner tt --samples 16 --out build/sim_mc`. `make check` repeats both in its `signoff run`.

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Conversion gain, 3.432 GHz | gain | at least 5 dB | 8.31 dB | 10.18 dB | 5.35 dB | met, schematic |
| Conversion gain, 3.960 GHz | gain | at least 5 dB | 8.68 dB | 10.14 dB | 6.02 dB | met, schematic |
| Conversion gain, 4.488 GHz | gain | at least 5 dB | 8.31 dB | 9.32 dB | 5.95 dB | met, schematic |
| Gain spread over the bands | gain | at most 3 dB | 0.37 dB | 0.86 dB | 0.67 dB | met, schematic |
| Worst S11, 3.168 to 4.752 GHz | s11 | at most -6 dB | -15.2 dB | -13.0 dB | -12.5 dB | met, schematic |
| Baseband pole, 0.5 pF per side | baseband | at least 300 MHz | 378 MHz | 310 MHz | 584 MHz | met, schematic |
| Common-mode loop phase margin | stability | at least 45 deg | 55.2 deg | 68.3 deg | 64.1 deg | met, schematic |
| Trim half-span | trim | at least 40 mV | 66.1 mV | 75.8 mV | 48.5 mV | met, schematic |
| Offset after calibration | system | within 8 mV | -1.05 mV | -1.28 mV | -0.73 mV | met, schematic |
| Calibration time | system | at most 100 ns | 82.0 ns | 82.0 ns | 82.0 ns | met, schematic |
| Whole circuit with its logic, gain at 4.092 GHz | system | at least 5 dB | 8.68 dB | 10.09 dB | 6.04 dB | met, schematic |
| Supply power (judged at tt only) | gain | at most 16 mW | 10.2 mW | 8.4 mW | 12.5 mW | met, schematic |
| LO-to-baseband isolation (stretch) | gain | at least 40 dB | 125 dB | 103 dB | 120 dB | met, schematic |
| DSB noise figure estimate (stretch) | noise | at most 12 dB | 19.3 dB | 17.2 dB | 21.4 dB | missed, schematic |
| IIP3 | model | at least -8 dBm | | | | open, no model yet |
| Model gain less transistor gain | model | within 1 dB | | | | open, no model yet |

The mismatch rows run 16 fixed-seed samples at tt. The calibration row uses the same samples as the trim coverage row.

| Row | Bench | Limit | Worst of 16 | Range | Status |
|---|---|---|---|---|---|
| Offset after calibration, every sample | system | within 8 mV | -4.42 mV (sample 8) | -4.42 to 0.91 mV | met, schematic |
| Trim reserve beyond the untrimmed offset | trim | at least 0 mV | 45.3 mV (sample 9) | 45.3 to 70.4 mV | met, schematic |

The trim logic has its own rows, run once because no transistor corner applies to them. The figures come from `scripts/logic_bench.sh` and `scripts/flow.sh`, which the sign-off runs as the logic and flow benches.

| Row | Bench | Limit | Figure | Status |
|---|---|---|---|---|
| Failed checks of the self-checking bench | logic | 0 | 0 | met, RTL in Icarus |
| Unknown outputs after reset | logic | 0 | 0 | met, RTL in Icarus |
| Routing violations | flow | 0 | 0 | met, routed trim_sar |
| Slack at ss_n40C_1v60, 5% derate | flow | at least 0 ns | 0.074 ns | met, routed trim_sar |
| Slack at ff_n40C_1v95, 5% derate | flow | at least 0 ns | 0.086 ns | met, routed trim_sar |

Every open row is listed with its reason in signoff/pending, which CI prints.

The datasheet curves below were drawn by `make plots PLOT_RUN=build/sim_all/spec` from the corner run named above.

![Conversion gain](doc/img/gain.png)
![S11](doc/img/s11.png)
![Start-up trim](doc/img/calibration_tt.png)

## Getting started

You need ngspice 45 with d_cosim and vlnggen, Verilator, Icarus Verilog, OpenROAD-flow-scripts with $FLOW_HOME set, Yosys, Magic, Netgen, the SKY130 PDK under $PDK_ROOT, Python 3 with pip, and `signoff`. `signoff` is a required tool: it runs the benches at every corner and judges each figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands in signoff/pending.

Run the main job, the system bench at the typical corner, which prints the calibration time, the offset after calibration and the gain:

```
make system
```

Run the tests and the sign-off of every configuration in signoff/:

```
make check
```

Both commands install the Python packages of requirements.txt and build the co-simulation library of trim_sar from source first. `make system CORNER=ss_cold` runs another corner.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rfp, rfn | in | RF input, 100 Ohm differential |
| lop, lon | in | LO, 0.4 V peak per side from 50 Ohm |
| bbp, bbn | out | baseband outputs, common mode vdd - 0.40 V, 0.5 pF per side |
| iref | in | 50 uA reference current, sunk by the IP |
| clk | in | 10 ns calibration clock |
| comp | out | comparator decision, to trim_sar |
| code[5:0] | in | trim code from trim_sar |
| vdd, vss | supply | 1.8 V |

trim_sar takes clk, rst_n (asynchronous, active low), en (asynchronous, through a two-flop synchroniser) and comp, and drives code[5:0] and done. A rising edge of the synchronised en starts a search. done rises with the bit-0 decision, at most 90 ns after en, and the code and done then hold, whatever en does, until the next rising edge of en or a reset.

## Benches

Each bench is a plain ngspice deck under benches/ or a script under scripts/. The CPU times are for one run at tt on one thread.

| Bench | What it runs | Figures | CPU at tt |
|---|---|---|---|
| gain | mixer_top at a fixed mid code, RF at -30 dBm 132 MHz above each band's LO, 30.3 ns a band, and an .ac of the RF path at the band centres | gain_3432_db, gain_3960_db, gain_4488_db, gain_spread_db, power_mw, lo_isolation_db, gm_avail_*_ms, rf_quad_ratio | 20 s |
| s11 | .ac of the RF port from 3.0 to 5.0 GHz | s11_max_db | 2 s |
| baseband | .ac of the output node in both quad states, with every load on it | pole_mhz | 2 s |
| stability | cm_loop loop gain, broken with Tian's probes at the LO-equivalent operating point, and a common-mode step with the LO running | phase_margin_deg, cm_overshoot_pct | 15 s |
| trim | codes 0 and 63 with the LO running | span_mv, reserve_mv | 21 s |
| system | mixer_top with trim_sar in d_cosim, en placed 0.1 ns after a clock edge, offset with the RF port terminated, then an RF tone | cal_time_ns, offset_mv, gain_db, settle_margin_ns, done_after_code_ns | 58 s |
| noise | .noise with the quad held static, an estimate | nf_dsb_db | 2 s |
| comparator | offset_lowpass, preamp and strongarm_latch with a slow differential ramp | comparator_offset_mv, hysteresis_mv | 51 s |
| logic | self-checking bench and reset test of trim_sar in Icarus, co-simulation library rebuilt | failures, unknown_outputs | under 1 s |
| flow | stock OpenROAD flow of trim_sar on sky130hd, timed at the slow and fast Liberty corners with a 5% derate | route_violations, slack_slow_ns, slack_fast_ns | 4 min on two cores |

The mismatch rows add 16 samples of the trim and system benches. No model bench exists yet.

## Layout

mixer_core is not drawn yet, and every figure above is from its schematic. The drawn core must be held by a configuration of kind analog of its own, which requires zero DRC errors, an LVS match and the extracted simulation of the core's rows. The models configuration must then simulate that same extracted netlist, and the planted layout fault must be caught by the analog configuration. Both configurations and the layout fault stand in signoff/pending until then.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit per block, mixer_top joins them |
| rtl | trim_sar and its co-simulation shell |
| benches | ngspice decks |
| majorband | raw reader and measurement code for the post scripts |
| signoff | sign-off configuration, locked limits and the pending list |
| flow | OpenROAD flow configuration for trim_sar |
| tests | measurement tests, logic benches, planted faults |
| doc | design review, design notes and datasheet plots |
