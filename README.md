# majorband-mixer

majorband-mixer is a doubly-balanced Gilbert-cell downconversion mixer for SKY130 that converts UWB band group 1 (LO at 3.432, 3.960 or 4.488 GHz) to zero IF. Two current-bleeding pairs let the switching quad run at two thirds of the driver current and the loads at less than that, so the loads drop little DC while the driver keeps its transconductance. The RF ladder ends in the driver's own series resonator, so the gate sees the passive voltage gain of the match and no resistor terminates it. A coil and a MIM between each driver drain and its quad pair resonate near 6 GHz and lift the RF current toward the top band. A 6-bit DAC inside the second bleeding pair trims the baseband offset, with a half-LSB unit that centres the result, and a SAR search in synthesisable SystemVerilog sets it at start-up from a StrongARM comparator on the outputs. A second mode, mixer_iq_top, pairs two such paths behind one RF port with one LO buffer that drives both quads in quadrature (section I/Q pair).

```
 rfp/rfn 100 Ohm --> rf_match --> driver pair --> tail_coils --> quad --> loads --> bbp/bbn
                     ladder, Lg, Ls  | bleed 1      coil, MIM      | LO     | bleed 2, trim_dac
 lop/lon 50 Ohm  --> lo_coupling ----------------------------------+        | cm_loop
                                                                            v
                     comp <-- strongarm_latch <-- preamp <-- offset_lowpass
 iref --> bias_mirror --> every bias     code[5:0], half <-- trim_sar <-- clk, en, rst_n, comp
```

## Results

Every figure below is a transistor-level simulation from one `signoff run signoff/majorband.toml` on the circuits and layout of this release, as .ci/run made it in a fresh clone (the run of December 25, 2026, on commit ca4d7e6, and the run on 7356375, after commits that change documents, records and the records collector only, which gave the same values in both configurations). Every row of the single mixer reads as in the earlier fresh-clone runs on e682198 and 9b2826f, except the directed search rows, whose offsets moved to half codes. mixer_core is simulated as the extraction of its drawn layout, and every other block as its schematic with the wire estimates between blocks. The model rows come from the Verilog-A model, fitted in the same run at each corner from block simulations of the extracted core. `make check` repeats the same run. The datasheet for users of the IP is doc/datasheet.md. The verdict of that run is SIGNOFF PASS, and the analog configuration of mixer_core and the I/Q pair's configuration give SIGNOFF PASS in the same run. The figures that the specification and the architecture budget but no row judges, and that are not met, stand in signoff/pending.

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Conversion gain, 3.432 GHz | gain | at least 5 dB | 13.33 dB | 14.29 dB | 12.42 dB | met, extracted core |
| Conversion gain, 3.960 GHz | gain | at least 5 dB | 13.27 dB | 14.10 dB | 12.55 dB | met, extracted core |
| Conversion gain, 4.488 GHz | gain | at least 5 dB | 12.85 dB | 13.57 dB | 12.16 dB | met, extracted core |
| Gain spread over the bands | gain | at most 3 dB | 0.49 dB | 0.73 dB | 0.39 dB | met, extracted core |
| Worst S11, 3.168 to 4.752 GHz | s11 | at most -6 dB | -11.1 dB | -11.5 dB | -10.6 dB | met, extracted core |
| Baseband pole, 0.5 pF per side | baseband | at least 300 MHz | 379 MHz | 350 MHz | 433 MHz | met, extracted core |
| Common-mode loop phase margin | stability | at least 45 deg | 59.0 deg | 57.6 deg | 61.3 deg | met, extracted core |
| Output common mode after a supply ramp | startup | within 50 mV | 0.52 mV | 0.31 mV | 0.68 mV | met, extracted core |
| Trim half-span | trim | at least 40 mV | 54.1 mV | 61.0 mV | 46.4 mV | met, extracted core |
| Offset after calibration | system | within 8 mV | 0.61 mV | 0.71 mV | 0.53 mV | met, extracted core |
| Calibration time | system | at most 100 ns | 81.4 ns | 81.4 ns | 81.4 ns | met, extracted core |
| Whole circuit with its logic, gain at 4.092 GHz | system | at least 5 dB | 13.26 dB | 14.08 dB | 12.54 dB | met, extracted core |
| Supply power (judged at tt only) | gain | at most 16 mW | 8.87 mW | | | met, extracted core |
| LO-to-baseband isolation (stretch) | gain | at least 40 dB | 62.4 dB | 62.1 dB | 62.8 dB | met, extracted core |
| DSB noise figure estimate (stretch) | noise | at most 12 dB | 8.0 dB | 7.3 dB | 8.5 dB | met, extracted core |
| IIP3, tones 132 and 165 MHz above a 3.960 GHz LO | model | at least -8 dBm | -2.57 dBm | -3.86 dBm | -2.59 dBm | met, model fitted on the extracted core |
| Model gain less transistor gain, 3.960 GHz | model | within 1 dB | -0.07 dB | -0.11 dB | -0.06 dB | met, model and extracted core |

The mismatch rows run 16 fixed-seed samples each, and every row holds the draws of its own bench. The trim and system benches draw their mismatch in their own orders, so the calibration row and the trim coverage row cover different dies.

| Row | Bench | Limit | Range | Status |
|---|---|---|---|---|
| Offset after calibration, every sample at tt | system | within 8 mV | -1.95 to 2.41 mV | met, extracted core |
| Trim reserve beyond the untrimmed offset, tt | trim | at least 0 mV | 39.6 to 54.4 mV | met, extracted core |
| Offset after calibration, every sample at ss_cold and ff_hot (project row) | system | within 8 mV | -1.83 to 2.39 mV | met, extracted core |
| Comparator input offset sigma at tt, ss_cold, ff_hot (project row) | comparator_offset | at most 1.0 mV | 0.53, 0.55, 0.54 mV | met, schematic blocks |

The project's own rows guard the bias, the loops, the search and the margins of the low-noise input. They run at tt, ss_cold and ff_hot. The directed rows run the system bench with an untrimmed offset that the bit-4 trial (14.5 and -14.5 codes) or the bit-3 trial (9.5 and -9.5 codes) overshoots by 1.5 codes. The offsets are half codes, because the zero lies at code 32 and a whole number of codes would put a trial on a tie (note on the directed offset cases).

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Offset after calibration, directed bit-4 and bit-3 cases | system | within 8 mV | -0.44 mV worst | -0.60 mV worst | -0.34 mV worst | met, extracted core |
| Decisions against the settled output, directed cases | system | 0 | 0 | 0 | 0 | met, extracted core |
| Settling time from the last code change to the strobe | system | at least 4 ns | 4.75 ns | 5.21 ns | 4.54 ns | met, extracted core |
| iref headroom below vdd | s11 | at least 0.3 V | 1.01 V | 0.88 V | 1.15 V | met, extracted core |
| Least saturation margin, LO running | trim | at least 50 mV | 210 mV | 105 mV | 169 mV | met, extracted core |
| Bleed-2 current per side, LO running | trim | 0.2 to 0.3 mA | 0.244 mA | 0.222 mA | 0.272 mA | met, extracted core |
| Common-mode loop DC gain | stability | at least 26 dB | 37.7 dB | 37.8 dB | 36.8 dB | met, extracted core |
| Replica bias overshoot after a 20 uA step | stability | at most 10% | 0% | 0% | 0% | met, extracted core |
| Comparator decisions resolved, 1 mV after 30 mV steps | comparator | 16 of 16 | 16 | 16 | 16 | met, schematic |
| IIP3 of the transistors, -25 dBm tones | two_tone | at least -5 dBm | -1.10 dBm | -2.65 dBm | -0.95 dBm | met, extracted core |
| Model gain less transistor gain, 0.3 V of LO | model | within 1 dB | -0.01 dB | 0.00 dB | -0.02 dB | met, model and extracted core |
| Conversion gain, each band | gain | at least 8 dB | 12.85 dB | 13.57 dB | 12.16 dB | met, extracted core |
| Gain spread | gain | at most 1.5 dB | 0.49 dB | 0.73 dB | 0.39 dB | met, extracted core |
| Worst S11 | s11 | at most -9 dB | -11.1 dB | -11.5 dB | -10.6 dB | met, extracted core |
| Baseband pole | baseband | at least 330 MHz | 379 MHz | 350 MHz | 433 MHz | met, extracted core |
| Common-mode loop DC gain | stability | at least 29 dB | 37.7 dB | 37.8 dB | 36.8 dB | met, extracted core |
| Supply power (tt only) | gain | at most 14 mW | 8.87 mW | | | met, extracted core |
| Saturation margin of bleed 2 and a DAC unit, for the upward swing | trim | at least 150 mV | 214 mV | 244 mV | 169 mV | met, extracted core |
| RF current per side at -20 dBm over the quad current, 3.432 GHz | gain | at most 0.6 | 0.46 | 0.48 | 0.45 | met, extracted core |

The input budgets of the same run, printed by the gain and noise benches and not judged as rows:

| Figure | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| Driver Gm from the available amplitude, 3.432 and 4.488 GHz (gm_drive_*_ms) | 18.3, 15.5 mS | 18.2, 15.0 mS | 19.4, 17.2 mS | at most 20 and at least 14 mS |
| Up-tilt of the tail network, 3.432 to 4.488 GHz (rf_tilt_db) | 2.12 dB | 2.11 dB | 1.92 dB | at least 2 dB |
| Noise terms F - 1: ladder, driver, bleed 1 | 0.90, 1.62, 0.44 | 0.84, 1.25, 0.34 | 1.59, 1.30, 0.44 | 1.4, 1.0, 0.5 |
| Noise terms F - 1: output side (bleed 2, DAC, loads, quad, cm_loop) | 2.33 | 1.90 | 2.75 | 4 |

The tail network's tilt reads 1.92 dB at ff_hot, under its 2 dB budget, the driver term reads over its budget at every corner and the ladder term at ff_hot, while the total stays under 8.6 dB at every corner. These budget misses stand in signoff/pending. The noise estimate's terms and method are in the note on the noise estimate terms.

The trim logic has its own rows, run once because no transistor corner applies to them. The figures come from `scripts/logic_bench.sh` and `scripts/flow.sh`, which the sign-off runs as the logic and flow benches.

| Row | Bench | Limit | Figure | Status |
|---|---|---|---|---|
| Failed checks of the self-checking bench | logic | 0 | 0 | met, RTL in Icarus |
| Unknown outputs after reset | logic | 0 | 0 | met, RTL in Icarus |
| Routing violations | flow | 0 | 0 | met, routed trim_sar |
| Slack at ss_n40C_1v60, 5% derate | flow | at least 0 ns | 0.281 ns | met, routed trim_sar |
| Slack at ff_n40C_1v95, 5% derate | flow | at least 0 ns | 0.155 ns | met, routed trim_sar |

Every bench, the system bench included, was also run once, outside CI, at the seven corner crossings of process, supply, temperature and passives (`make crossings`, as `scripts/crossings.py -j 6` on commit 6af43e6, whose circuits this release keeps), with the core extracted. Every locked row is met at every crossing, the gain is at least 11.9 dB and the gain spread at most 1.21 dB at each, and every project row is met but one. At ff, -40 C and 1.9 V one directed search decided its bit-0 trial on a tie of +0.02 mV, because the system bench's offset copy was then half a DAC unit finger and put a trial on zero. With the copy sized and the cases at half codes, the system bench was run again at the seven crossings with the four directed offsets (28 runs), and every search ends within -0.55 to 0.17 mV in 81.4 ns with no decision against the settled output. The generated table is the note on the corner crossings table, which keeps the first run's figures, and the note on the corner crossings gives the worst case of each figure.

Every open item of both configurations is listed with its reason in signoff/pending, which CI prints.

The datasheet curves below were drawn by `make plots PLOT_RUN=build/signoff/majorband/spec` from the sign-off run named above.

![Conversion gain](doc/img/gain.png)
![S11](doc/img/s11.png)
![Start-up trim](doc/img/calibration_tt.png)

## I/Q pair

mixer_iq_top is the second mode of the IP: one RF port, two mixer paths and one LO buffer, for a zero-IF receiver that needs both quadratures. The ladder's last section resonates the gates of both paths' drivers, which share gate and source, and each path holds the drawn core with its own tail coils, lo_coupling, cm_loop, comparator and code drivers. One bias_mirror and one strobe chain serve both. lo_buffer takes the single differential LO of the specification at a high impedance (about 1.2 kOhm a side), splits it into I and Q in a two-stage RC polyphase, and restores the drive with a gain stage and a limiter per phase. Each limiter drives a tank of an 18 nH coil outside the core with a res_high_po across it, and its tail current is a low reference voltage across a matched res_high_po, so its swing does not follow the resistor corner. The Q LO lags the I LO by 90 degrees, so with RF above the LO the Q output leads the I output.

Band hopping inside the guard interval is not built in this release.

```
                       +--> tail_coils, mixer_core (I) --> bbip/bbin --> comparator --> comp_i
 rfp/rfn --> rf_match_iq (one ladder, both drivers' gates)
                       +--> tail_coils, mixer_core (Q) --> bbqp/bbqn --> comparator --> comp_q
 lop/lon --> lo_buffer: lo_polyphase --> lo_limiter (I) --> lo_coupling --> quad (I)
                                     --> lo_limiter (Q) --> lo_coupling --> quad (Q)
 iref --> bias_mirror --> both paths     codei, halfi <-- trim_sar (I)    codeq, halfq <-- trim_sar (Q)
```

| Pin | Direction | Description |
|---|---|---|
| rfp, rfn | in | RF input, 100 Ohm differential |
| lop, lon | in | LO, 0.4 V peak per side from 50 Ohm, about 1.2 kOhm per side at the pin |
| bbip, bbin, bbqp, bbqn | out | I and Q baseband outputs, common mode near vdd - 0.40 V, for 0.5 pF per side and no resistive load (the 400 Ohm loads are inside the core) |
| iref | in | 50 uA reference current |
| clk | in | 10 ns calibration clock, one strobe chain for both comparators |
| comp_i, comp_q | out | comparator decisions, to each path's trim_sar |
| codei[5:0], halfi, codeq[5:0], halfq | in | each path's trim code and half-LSB bit |
| vdd, vss | supply | 1.8 V |

Two trim_sar instances run together on one clk, rst_n and en. In co-simulation the Q instance loads its own copy of the library (build/logic/trim_sar_cosim_q.so) and passes its own value to cm_irreversible(), because the vlnggen shim keeps one output table per loaded file (note on two trim searches in one co-simulation).

signoff/majorband_iq.toml is the pair's configuration, of kind models, with the single mixer's three corners written in it and rows of its own. It includes no locked file. Every figure below is from `signoff run signoff/majorband_iq.toml` in the fresh-clone run of .ci/run named in the Results section, with both cores simulated as the extraction of the drawn mixer_core and every other block as its schematic. The verdict of that run is SIGNOFF PASS, with 18 of 18 spec items and its one fault caught.

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Lowest gain of both paths over the bands (iq_gain_min) | iq_gain | at least 5 dB | 11.38 dB | 12.01 dB | 10.66 dB | met, extracted cores |
| Largest gain spread of either path (iq_gain_spread) | iq_gain | at most 3 dB | 0.58 dB | 0.69 dB | 0.55 dB | met, extracted cores |
| Quadrature error at the IF, worst band (iq_phase_error) | iq_gain | within 2 deg | -0.31 deg | 0.25 deg | 0.39 deg | met, extracted cores |
| Gain imbalance, Q over I, worst band (iq_gain_imbalance) | iq_gain | within 0.2 dB | 0.017 dB | -0.026 dB | -0.019 dB | met, extracted cores |
| Image rejection of I - jQ, worst band (image_rejection) | iq_gain | at least 30 dB | 51.1 dB | 51.4 dB | 48.9 dB | met, extracted cores |
| Least LO peak per side at a quad gate (lo_drive) | lo_drive | at least 0.36 V | 0.404 V | 0.370 V | 0.389 V | met, extracted cores |
| Greatest LO peak per side at a quad gate (lo_drive_high) | lo_drive | at most 0.44 V | 0.432 V | 0.413 V | 0.414 V | met, extracted cores |
| Worst S11 of the shared port (iq_s11) | iq_s11 | at most -6 dB | -11.3 dB | -11.8 dB | -10.7 dB | met, extracted cores |
| Offset of both paths after both searches, 14.5 and -14.5 codes untrimmed (iq_offset_cal) | iq_system | within 8 mV | -0.59 mV | -0.70 mV | -0.46 mV | met, extracted cores |
| Later done after en (iq_cal_time) | iq_system | at most 100 ns | 81.4 ns | 81.4 ns | 81.4 ns | met, extracted cores |
| Supply power of the pair (iq_power, tt only) | iq_gain | at most 36 mW | 21.8 mW | | | met, extracted cores |
| Supply power of lo_buffer (lo_buffer_power, tt only) | lo_drive | at most 8 mW | 6.31 mW | | | met, extracted cores |
| DSB noise-figure estimate of the I path (iq_noise_figure, stretch) | iq_noise | at most 12 dB | 9.8 dB | 9.0 dB | 10.2 dB | met, extracted cores |

The mismatch rows of the pair are judged in two ways. The whole pair runs on transistors on four fixed-seed samples of its own, and the 16-sample rows go through a phasor model (note on the I/Q model), which the iq_model bench fits on each sample from one short run of the pair: each path's RF transfer and output impedance from an .ac, and its conversion of an RF tone 264 MHz above the LO with the LO running. The two benches place the same kit devices in the same order, so a sample number is one die in both, and on the 16 dies of `make records-iq` the model lies within 0.20 deg and 0.04 dB of the transistors at every band (records/iq_samples.csv). The quadrature row uses 1.94 of its 2 deg, most of it the buffer's mismatch and its systematic error of -0.3 deg.

| Row | Bench | Limit | Figure | Status |
|---|---|---|---|---|
| Quadrature error on 4 samples of the pair (iq_phase_error_samples) | iq_gain | within 2 deg on every sample | -1.35 to 0.40 deg | met, extracted cores |
| Gain imbalance on 4 samples (iq_gain_imbalance_samples) | iq_gain | within 0.2 dB on every sample | -0.044 to 0.092 dB | met, extracted cores |
| Image rejection on 4 samples (image_rejection_samples) | iq_gain | at least 30 dB on every sample | 38.1 dB least | met, extracted cores |
| Quadrature error, 3 sigma about the mean of 16 samples (iq_phase_error_mismatch) | iq_model | within 2 deg | -1.94 to 1.10 deg | met, model fitted on the extracted cores |
| Gain imbalance, 3 sigma about the mean of 16 samples (iq_gain_imbalance_mismatch) | iq_model | within 0.2 dB | -0.138 to 0.119 dB | met, model fitted on the extracted cores |
| Image rejection on every one of 16 samples (image_rejection_mismatch) | iq_model | at least 30 dB | 37.9 dB least | met, model fitted on the extracted cores |

The times below are the CPU time of one run at tt on one thread, post script included (`signoff sim signoff/majorband_iq.toml BENCH --corner tt --samples 0 -j 1` under /usr/bin/time, on commit ca4d7e6's circuits). The configuration runs iq_gain at the three corners and on four samples, iq_model on 16 samples, the others at the three corners, and its fault reruns lo_drive, about 43 minutes of CPU time in all.

| Bench | What it runs | Time at tt |
|---|---|---|
| iq_gain | mixer_iq_top at mid codes, the LO alone for 30.3 ns, then RF at -30 dBm 132 MHz above each band's LO; I and Q phasors at the IF from one run, the LO fundamental at the four quad gates, supply power | 103 s |
| iq_s11 | .ac of the shared RF port, both quads balanced | 3 s |
| lo_drive | lo_buffer into mixer_iq_pair with its own supply source, 2 ns to settle and ten LO periods per band | 14 s |
| iq_system | both trim searches in d_cosim, en 0.1 ns after a clock edge, untrimmed offsets per path (offset_codes_i, offset_codes_q) | 193 s |
| iq_noise | the single mixer's noise estimate on the I path, the Q quad a quarter period behind | 24 s |
| iq_model | command: one deck of the pair per corner or sample, the phasor model fitted from it | 53 s a run, 16 runs at tt |

`make records-iq` runs, outside CI, the pair's 16 samples on transistors beside the model (records/iq_samples.csv), and `make crossings-iq` runs lo_drive at the seven crossings. The LO drive holds its window at the three corners but not at four crossings (0.338 to 0.473 V), which stands in signoff/pending with its three recorded attempts (note on the LO buffer drive at the corner crossings). The pair's planted fault is a second-stage polyphase resistor on the wrong phase (tests/faults/polyphase_resistor_phase.patch), which the lo_drive row catches (0.178 to 0.189 V at the three corners).

## Getting started

You need ngspice 45 with d_cosim and vlnggen, Verilator, Icarus Verilog, OpenROAD-flow-scripts with $FLOW_HOME set, Yosys, Magic, Netgen, KLayout (with its Python module for the layout picture), the SKY130 PDK under $PDK_ROOT, Python 3 with pip, and `signoff`. `signoff` is a required tool: it runs the benches at every corner and judges each figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands in signoff/pending.

Run the main job, the system bench at the typical corner, which prints the calibration time, the offset after calibration and the gain:

```
make system
```

Run the tests and the sign-off of every configuration in signoff/:

```
make check
```

Both commands install the Python packages of requirements.txt, build the co-simulation libraries of trim_sar, and draw and extract mixer_core from source first. `make check`, run by .ci/run in a fresh clone with an empty HOME, took 26 minutes on eight cores on ca4d7e6 and 27.4 minutes on 7356375. It runs the three configurations side by side: the single mixer's took 20 minutes (15.5 minutes of spec rows and 4.3 minutes of its six faults), the analog configuration of mixer_core about 2 minutes, and the I/Q pair's, at the lowest priority so that it fills the cores that the others leave idle, ended 26 minutes after the start. `make system CORNER=ss_cold` runs another corner.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rfp, rfn | in | RF input, 100 Ohm differential |
| lop, lon | in | LO, 0.4 V peak per side from 50 Ohm |
| bbp, bbn | out | baseband outputs, common mode near vdd - 0.40 V, for 0.5 pF per side and no resistive load (the 400 Ohm loads are inside the core) |
| iref | in | 50 uA reference current, sunk by the IP into one diode near 0.8 V (at least 0.87 V of headroom below vdd) |
| clk | in | 10 ns calibration clock |
| comp | out | comparator decision, to trim_sar |
| code[5:0] | in | trim code from trim_sar |
| half | in | half-LSB trim from trim_sar, high with done |
| vdd, vss | supply | 1.8 V |

trim_sar takes clk, rst_n (asynchronous, active low), en (asynchronous, through a two-flop synchroniser) and comp, and drives code[5:0], half and done. A rising edge of the synchronised en starts a search. done rises with the bit-0 decision, at most 90 ns after en, and half rises with it, which moves the output up by half a code step. The search keeps the last trial below zero, so the half step centres the residual. The code, half and done then hold, whatever en does, until the next rising edge of en or a reset. half is low after reset and throughout a search.

## Start-up and calibration

After the supply reaches its level with the LO running, the bias and the output common-mode loop settle within 177 ns at every corner (startup bench) and within 168 ns at every crossing. You should raise en no earlier than 200 ns after the supply ramp. The comparator strobes 1.0 to 1.9 ns after each falling clock edge, through kit delay buffers, so each trial code has at least 4.4 ns to settle at the DAC before its decision at every corner and crossing.

## Benches

Each bench is a plain ngspice deck under benches/ or a script under scripts/. The times are the CPU time of one run at tt on one thread with the core extracted (`signoff sim signoff/majorband.toml BENCH --corner tt --samples 0 -j 1` under /usr/bin/time, on commit 3e0f957's circuits), post script included.

| Bench | What it runs | Figures | Time at tt |
|---|---|---|---|
| gain | mixer_top at a fixed mid code, the LO (lo_amp peak per side, 0.4 V by default) alone for 30.3 ns, then RF at -30 dBm 132 MHz above each band's LO for 30.3 ns a band, and an .ac of the RF path at the band centres | gain_3432_db, gain_3960_db, gain_4488_db, gain_spread_db, power_mw, lo_isolation_db, gm_avail_*_ms (RF current into the quad tail), gm_drive_*_ms (the driver's), rf_tilt_db (the tail network's own up-tilt), rf_quad_ratio_3432 | 48 s |
| s11 | .ac of the RF port from 3.0 to 5.0 GHz | s11_max_db | 3 s |
| baseband | .ac of the output node in both quad states, with every load on it | pole_mhz | 3 s |
| stability | cm_loop loop gain, broken with Tian's probes at the LO-equivalent operating point, a common-mode step with the LO running, saturation margins, and a current step into the replica bias | phase_margin_deg, loop_dc_lo_db, cm_overshoot_pct, sat_*_mv, replica_overshoot_pct | 32 s |
| trim | codes 0 and 63 with the LO running, saturation margins and bleed-2 current | span_mv, reserve_mv, sat_*_mv, sat_output_mv, bleed2_ma | 29 s |
| core_trim | mixer_core with its analog neighbours and no code buffers, codes 0 and 63 with the LO running, for the analog configuration | span_mv, diff_code0_mv, diff_code63_mv | 33 s, the core extracted finger by finger |
| system | mixer_top with trim_sar in d_cosim, en placed 0.1 ns after a clock edge, an optional untrimmed offset in trim codes (offset_codes), offset with the RF port terminated, then an RF tone | cal_time_ns, offset_mv, gain_db, settle_margin_ns, done_after_code_ns, wrong_decisions, trial_code_bit*, final_code, final_half | 5.6 min |
| startup | mixer_top from every node at 0 V, supply ramped in 20 ns, LO running, 500 ns | vcm_error_mv, startup_settle_ns | 120 s |
| noise | an estimate from .noise: the RF-side terms with the quad held switched at the three band centres, and the output-side terms at the 132 MHz IF averaged over 16 static phases of the LO, each referred to the source (double sideband) | nf_dsb_db, nf_term_* (F - 1 of each group), conv_gain_*_db, poly_noise_*_nv | 13 s |
| two_tone | mixer_top at LO 3.960 GHz with tones 132 and 165 MHz above at -25 dBm each, the clock held low, one 33 MHz period transformed | iip3_transistors_dbm, fundamentals, IM3 products, swing_per_side_mv | 19 s |
| comparator | offset_lowpass, preamp and strongarm_latch with the strobe chain of mixer_top, driven from 460 Ohm (the loads at res high) and 0.5 pF per side, a slow differential ramp and 1 mV decisions after 30 mV steps | comparator_offset_mv, hysteresis_mv, resolved_1mv, comp_after_clk_ns | 77 s |
| comparator_offset | the same chain in a tracking loop that walks its input to the trip point, for the 16-sample offset row | comparator_offset_mv | 12 s |
| logic | self-checking bench and reset test of trim_sar in Icarus, co-simulation library rebuilt | failures, unknown_outputs | under 1 s |
| flow | stock OpenROAD flow of trim_sar on sky130hd, timed at the slow and fast Liberty corners with a 5% derate against the clk port | route_violations, slack_slow_ns, slack_fast_ns, clk_to_code_slow_ns | 4 min on two cores |

The mismatch rows add 16 samples of the trim bench at tt, of the system bench at tt, ss_cold and ff_hot, and of the comparator_offset bench at tt, ss_cold and ff_hot, and the directed rows run the system bench at four untrimmed offsets at every corner. Each bench draws its own samples: sample 5 of the trim bench is not the same die as sample 5 of the system bench, because each netlist draws its mismatch in its own order. `make crossings` runs every bench once at the seven corner crossings, outside CI. The model bench runs its own block decks, three at a time, and took 73 s of wall time and 186 s of CPU time at tt.

## Layout

mixer_core is drawn by layout/mixer_core.tcl, one Magic script that places the kit's own device cells and types every wire, and `make layout` builds build/layout/mixer_core.gds and its LEF, build/layout/mixer_core.lef, from it. Each row of devices carries its m1 straps, m2 stubs to a band of m3 buses above and below, and m4 trunks join the rows. The core is drawn in three columns: the signal stack in the middle, DAC side N on its left and side P on its right, so the outputs reach the DAC switches at the height of the load centres. The signal stack, from the bottom, is:

| Row | Devices per side | Arrangement |
|---|---|---|
| driver pair | 16 fingers of 2/0.15 | two eight-finger units, interdigitated ABBA |
| bleed 1 | 8 fingers of 2/0.15, and a res_high_po of 2.85 by 2.2 from vdd to its sources | two four-finger units, ABBA, in its own n-well, sources on b1p and b1n |
| switching quad | 6 fingers of 4/0.15 a device | two three-finger units a device, common-centroid Q1 Q2 Q4 Q3 Q3 Q4 Q2 Q1 |
| loads | two segments of 2.85 by 6.2 | common-centroid between dummies (D A B B A D), the bbn segments turned over |
| bleed 2 | 12 fingers of 5/0.25 | two six-finger units, ABBA |

Each DAC column has its switch row on top and four rows of 4/1 unit fingers below, with every drain strip shared by two fingers and the upper bits spread over the rows and about the middle of each row. The half-LSB pair sits beside the LSB finger. The coils and the MIM capacitors stay outside the core. Every port, and b1p and b1n, is labelled on metal in the top cell.

The analog configuration, signoff/mixer_core.toml, holds the drawn core to zero DRC errors in the kit's KLayout deck and in Magic's full rules, to an LVS match, to its LEF (size, pins on their own nets' metal, every metal under a PIN or OBS), and to its own locked row on the extracted core (core_trim, which wires the core to bias_mirror, rf_match, tail_coils, lo_coupling and cm_loop as mixer_top does). Its planted faults are a quad drain on the wrong output in the layout and side N of the DAC on the wrong bits in the schematic, and LVS catches both.

`signoff run signoff/mixer_core.toml`, in the same fresh-clone run of .ci/run, gave:

| Figure | Value |
|---|---|
| Verdict | SIGNOFF PASS |
| DRC errors, KLayout deck and Magic's full rules | 0 |
| LVS | match |
| LEF | 3 of 3 items |
| Area (mixer_core.area_um2) | 9964 um2, 105.8 by 94.2 um |
| Wiring capacitance, all nets (`make layout-caps`) | 1296 fF |
| Trim half-span on the extracted core, tt, ss_cold, ff_hot | 53.4, 60.2, 45.7 mV |
| Faults caught | 2 of 2, both by lvs |

The wiring capacitance of the nets that set the gain, the tail network and the pole, from `make layout-caps` on this commit, beside the column drawing of the last release:

| Net | Wiring | Last release | Largest shares |
|---|---|---|---|
| bbp, bbn | 44.8, 45.2 fF | 37.0, 35.8 fF | vdd 15 fF (bleed-2 drain strips beside their sources), vss 5 fF, the tails 8 fF |
| dp, dn | 17.4, 20.3 fF | 30.7, 34.4 fF | sp 5.7 fF, b1p 3.0 fF, gp 2.5 fF |
| tp, tn | 14.8, 16.4 fF | 13.4, 15.2 fF | bbp and bbn 8.4 fF, lop_g and lon_g 3.2 fF |
| gp, gn | 10.0, 10.5 fF | 12.6, 13.2 fF | vss 3.8 fF, dp 2.5 fF |

The output wiring grew with the wider bleed 2 and quad, although the three columns cut the trunks. The pole keeps its margin with 400 Ohm loads. The note on the core floorplan gives each step.

The models configuration simulates the same extraction in every bench, with its parallel fingers merged into m-instances by scripts/merge_fingers.py (`make extracted`), which keeps every capacitor. The extracted core is flat and its devices are renumbered, so the trim and stability benches read the driver, bleed 1, quad, bleed 2 and DAC LSB unit through copies in benches/core_sense.spice. Each copy is driven by VCVS from the core's port voltages, so it carries the device's current and Vdsat and loads nothing.

The picture below is made by `make layout-png` from the built layout.

![Drawn mixer_core](doc/img/mixer_core_layout.png)

## Model

model/majorband_mixer.va is a continuous-time Verilog-A model that OpenVAF compiles (`make model`). The RF input x passes a cubic a1·x + a3·x³, held at its peak beyond the point where its slope reaches zero, and is multiplied by the quad's limiting switch, tanh(v_lo/v_sw) of the LO voltage v_lo, divided by the fundamental of that switch at the nominal 0.8 V differential peak. At the nominal drive the conversion is the fitted one, and a weaker LO costs only what the switch loses. The product and the offset pass one output pole. The offset is v_os0 plus one step for each code bit and one for the half-LSB pin (dh, driven by half), so the DAC's departure from binary weights is kept. a1 and a3 are given at the three band centres and interpolated in the LO frequency.

The model bench (scripts/model_bench.py) fits the model at each corner from block simulations of its own (benches/model):

| Deck | What it gives |
|---|---|
| offset | offset at codes 0, 1, 2, 4, 8, 16, 32 and 63 and with the half unit alone, with the LO running, output common mode, quad tail voltages |
| rf | RF current per side into the held quad tails from an .ac at each band's first tone (132 MHz above the LO), and its third-order term from two tones at -25 dBm with the tails free, the LO running and the current read in the tail coils |
| quad | conversion from two tones of tail current (300 uA each, near a -25 dBm tone) to the output, with the LO running, and its third-order term, and a second run at 0.3 V of LO that fits v_sw |
| baseband | output pole and load resistance with the quad switched |
| gain | the whole circuit at 3.960 GHz, RF at -30 dBm, with 0.4 and 0.3 V of LO, for the comparison only |

The planted faults of the models configuration are a late done in trim_sar (caught by the logic bench), a DAC reference diode with 64 fingers in bias_mirror (caught by trim_span), the lower resistor of the quad gate common-mode divider at half its length (caught by bleed2_budget), the tail MIM at twice its side (caught by gain_spread), the quad current reference drawn with 4 fingers instead of 11 (caught by the model's iip3, which the model fitted from the faulty runs reads at -8.9, -9.4 and -8.7 dBm at tt, ss_cold and ff_hot), and a model that multiplies by the LO linearly (caught by model_agreement_lo300). The design note on the model agreement fault says why the quad gate divider and tail MIM faults no longer reach the model's rows. The model is then run with two tones at -40, -35 and -30 dBm, whose IM3 must follow a 3:1 slope, and with one tone at -30 dBm at both LO drives. The bench prints the fitted card, iip3_dbm, gain_delta_db and gain_delta_lo300_db, and says which netlist of the core it used. The two third-order terms are added in magnitude, so the model's IIP3 is a lower bound of the cascade.

## Records

`make records` runs, outside CI, the sweeps too long for it, and `make records-iq` the I/Q pair's 16 samples on transistors beside its model. They are committed in records/ with the generator scripts/records.py, and records/README.md names the runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit per block, mixer_top and mixer_iq_top join them |
| layout | the Magic script that draws mixer_core |
| rtl | trim_sar and its co-simulation shell |
| benches | ngspice decks |
| majorband | raw reader and measurement code for the post scripts |
| signoff | sign-off configuration, locked limits and the pending list |
| model | Verilog-A model of the mixer |
| records | long records and their configuration (`make records`) |
| flow | OpenROAD flow configuration for trim_sar |
| scripts | the logic and flow benches, plots, corner crossings, the finger merge, the layout picture and its wiring capacitance |
| tests | measurement tests, logic benches, planted faults |
| doc | design review, design notes and datasheet plots |
