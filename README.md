# majorband-mixer

majorband-mixer is a doubly-balanced Gilbert-cell downconversion mixer for SKY130 that converts UWB band group 1 (LO at 3.432, 3.960 or 4.488 GHz) to zero IF. Two current-bleeding pairs let the quad and the loads run at less than the driver current, so the loads drop little DC while the driver keeps its transconductance. A 6-bit DAC with a half-LSB unit trims the baseband offset, set at start-up by a SAR search in synthesisable SystemVerilog from a StrongARM comparator on the outputs. A second mode, mixer_iq_top, pairs two such paths behind one RF port and one LO buffer (section I/Q pair). The datasheet for users of the IP is doc/datasheet.md; the sign-off detail behind this page is the sign-off report, doc/signoff-report.md.

```
 rfp/rfn 100 Ohm --> rf_match --> driver pair --> tail_coils --> quad --> loads --> bbp/bbn
                     ladder, Lg, Ls  | bleed 1      coil, MIM      | LO     | bleed 2, trim_dac
 lop/lon 50 Ohm  --> lo_coupling ----------------------------------+        | cm_loop
                                                                            v
                     comp <-- strongarm_latch <-- preamp <-- offset_lowpass
 iref --> bias_mirror --> every bias     code[5:0], half <-- trim_sar <-- clk, en, rst_n, comp
```

## Getting started

You need ngspice 45 with d_cosim and vlnggen, Verilator, Icarus Verilog, OpenROAD-flow-scripts ($FLOW_HOME), Yosys, Magic, Netgen, KLayout with its Python module, the SKY130 PDK under $PDK_ROOT, Python 3 with pip, and `signoff`, a required tool that runs the benches at every corner and judges each figure against the specification. Its last line is the verdict: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failed item stands in signoff/pending.

Run the main job, the system bench at the typical corner, which prints the calibration time, the offset after calibration and the gain (`make system CORNER=ss_cold` runs another corner):

```
make system
```

Run the tests and the sign-off of every configuration in signoff/:

```
make check
```

Both commands install the Python packages of requirements.txt, build the co-simulation libraries of trim_sar, and draw and extract mixer_core first. `make check` runs the three configurations one after another, each with every core. CI aims at 30 minutes on eight cores. .ci/run in a fresh clone with an empty HOME took 26 minutes on ca4d7e6 on the earlier machine, and 79 and 90 minutes on 366cc9f and b307973 on the present one, about three times slower per thread, where the single mixer's spec check alone takes 46 to 50 minutes (note on the CI time-out on a slower machine, and signoff/pending).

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

trim_sar takes clk, rst_n (asynchronous, active low), en (asynchronous, through a two-flop synchroniser) and comp, and drives code[5:0], half and done. A rising edge of en starts a search. done and half rise with the bit-0 decision, at most 90 ns after en, and half lifts the output by half a code step to centre the residual. All three then hold, whatever en does, until the next rising edge of en or a reset; half is low after reset and during a search.

## Start-up and calibration

After the supply reaches its level with the LO running, the bias and the output common-mode loop settle within 177 ns at every corner (startup bench) and within 168 ns at every crossing. You should raise en no earlier than 200 ns after the supply ramp. The comparator strobes 1.0 to 1.9 ns after each falling clock edge, so each trial code has at least 4.4 ns to settle at the DAC before its decision at every corner and crossing.

## Results

Every figure below is from `signoff run signoff/majorband.toml` in the fresh-clone run of .ci/run on ca4d7e6, with mixer_core extracted from its layout, every other block as its schematic, and the model fitted in the same run. The verdict is SIGNOFF PASS. The datasheet gives each corner; the sign-off report gives the project's own rows, budgets and crossings.

| Row | Limit | Worst of tt, ss_cold, ff_hot | Source |
|---|---|---|---|
| Conversion gain at 3.432, 3.960 and 4.488 GHz | at least 5 dB | 12.42, 12.55, 12.16 dB | extracted core |
| Gain spread over the bands | at most 3 dB | 0.73 dB | extracted core |
| Worst S11, 3.168 to 4.752 GHz | at most -6 dB | -10.6 dB | extracted core |
| Baseband pole, 0.5 pF per side | at least 300 MHz | 350 MHz | extracted core |
| Common-mode loop phase margin | at least 45 deg | 57.6 deg | extracted core |
| Output common mode after a supply ramp | within 50 mV | 0.68 mV | extracted core |
| Trim half-span | at least 40 mV | 46.4 mV | extracted core |
| Offset after calibration | within 8 mV | 0.71 mV | extracted core |
| Calibration time | at most 100 ns | 81.4 ns | extracted core |
| Whole circuit with its logic, gain at 4.092 GHz | at least 5 dB | 12.54 dB | extracted core |
| Supply power (judged at tt only) | at most 16 mW | 8.87 mW at tt | extracted core |
| LO-to-baseband isolation (stretch) | at least 40 dB | 62.1 dB | extracted core |
| DSB noise figure estimate (stretch) | at most 12 dB | 8.5 dB | extracted core |
| IIP3, tones 132 and 165 MHz above a 3.960 GHz LO | at least -8 dBm | -3.86 dBm | model fitted on the extracted core |
| Model gain less transistor gain, 3.960 GHz | within 1 dB | -0.11 dB | model and extracted core |

Over 16 fixed-seed mismatch samples of each row's own bench, the offset after calibration stays within -1.95 to 2.41 mV at tt and -1.83 to 2.39 mV at ss_cold and ff_hot, the trim reserve is 39.6 mV or more at tt (all extracted core), and the comparator offset sigma is at most 0.55 mV (schematic blocks).

Every open item is listed with its reason in signoff/pending, which CI prints.

`make plots PLOT_RUN=build/signoff/majorband/spec` drew the curves below from that run.

![Conversion gain](doc/img/gain.png)
![S11](doc/img/s11.png)
![Start-up trim](doc/img/calibration_tt.png)

## I/Q pair

mixer_iq_top holds two paths, each with the drawn core, tail coils, lo_coupling, cm_loop, comparator and code drivers, behind one RF ladder. lo_buffer splits the LO into I and Q in a two-stage RC polyphase and restores the drive with a gain stage and a limiter per phase, each into an 18 nH coil outside the core. The Q LO lags the I LO by 90 degrees, so with RF above the LO the Q output leads the I output.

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

Every figure below is from `signoff run signoff/majorband_iq.toml` in the same fresh-clone run, with both cores extracted and every other block as its schematic. Its verdict is SIGNOFF PASS, 18 of 18 spec items and its fault caught.

| Row | Limit | Worst of tt, ss_cold, ff_hot | Source |
|---|---|---|---|
| Lowest gain of both paths over the bands | at least 5 dB | 10.66 dB | extracted cores |
| Largest gain spread of either path | at most 3 dB | 0.69 dB | extracted cores |
| Quadrature error at the IF, worst band | within 2 deg | 0.39 deg | extracted cores |
| Gain imbalance, Q over I, worst band | within 0.2 dB | -0.026 dB | extracted cores |
| Image rejection of I - jQ, worst band | at least 30 dB | 48.9 dB | extracted cores |
| Least LO peak per side at a quad gate | at least 0.36 V | 0.370 V | extracted cores |
| Greatest LO peak per side at a quad gate | at most 0.44 V | 0.432 V | extracted cores |
| Worst S11 of the shared port | at most -6 dB | -10.7 dB | extracted cores |
| Offset of both paths after both searches, 14.5 and -14.5 codes untrimmed | within 8 mV | -0.70 mV | extracted cores |
| Later done after en | at most 100 ns | 81.4 ns | extracted cores |
| Supply power of the pair | at most 36 mW | 21.8 mW at tt | extracted cores |
| Supply power of lo_buffer | at most 8 mW | 6.31 mW at tt | extracted cores |
| DSB noise-figure estimate of the I path (stretch) | at most 12 dB | 10.2 dB | extracted cores |

Over mismatch at tt, four transistor samples give -1.35 to 0.40 deg of quadrature error, -0.044 to 0.092 dB of imbalance and at least 38.1 dB of image rejection (extracted cores). Through the phasor model fitted on 16 samples (note on the I/Q model), the 3 sigma quadrature error is -1.94 to 1.10 deg against 2 deg, the imbalance -0.138 to 0.119 dB and the image rejection at least 37.9 dB (model fitted on the extracted cores).

The times below are the CPU time of one run at tt on one thread, post script included (`signoff sim signoff/majorband_iq.toml BENCH --corner tt --samples 0 -j 1` under /usr/bin/time, on ca4d7e6's circuits). The configuration takes about 43 CPU minutes.

| Bench | What it runs | Time at tt |
|---|---|---|
| iq_gain | I and Q phasors at the IF, each band | 103 s |
| iq_s11 | .ac of the shared RF port | 3 s |
| lo_drive | lo_buffer into the pair | 14 s |
| iq_system | both trim searches in d_cosim | 193 s |
| iq_noise | noise estimate of the I path | 24 s |
| iq_model | phasor model fit, per sample | 53 s a run |

## Benches

Each bench is an ngspice deck under benches/ or a script under scripts/; the sign-off report lists what each prints. The times are the CPU time of one run at tt on one thread with the core extracted (`signoff sim signoff/majorband.toml BENCH --corner tt --samples 0 -j 1` under /usr/bin/time, on 3e0f957's circuits), post script included.

| Bench | What it runs | Time at tt |
|---|---|---|
| gain | RF 132 MHz above each band's LO at a mid code | 48 s |
| s11 | .ac of the RF port | 3 s |
| baseband | .ac of the outputs, both quad states | 3 s |
| stability | cm_loop gain by Tian's probes, steps | 32 s |
| trim | codes 0 and 63, saturation margins | 29 s |
| core_trim | trim of the core alone, for mixer_core | 33 s |
| system | trim_sar in d_cosim, then an RF tone | 5.6 min |
| startup | 20 ns supply ramp from 0 V | 120 s |
| noise | noise-figure estimate from .noise | 13 s |
| two_tone | two tones at -25 dBm, 3.960 GHz LO | 19 s |
| comparator | comparator chain, ramp and 1 mV steps | 77 s |
| comparator_offset | the chain tracking its trip point | 12 s |
| logic | trim_sar's own bench in Icarus | under 1 s |
| flow | trim_sar through OpenROAD, timed | 4 min on two cores |

## Layout

mixer_core (driver pair, both bleeding pairs, quad, trim DAC and loads) is drawn by layout/mixer_core.tcl in Magic; `make layout` builds its GDS and LEF under build/layout. The coils, the MIM capacitors and the other blocks are not drawn. In the same fresh-clone run, `signoff run signoff/mixer_core.toml` gave SIGNOFF PASS: no DRC errors, an LVS match, 9964 um2 (105.8 by 94.2 um), and both planted faults caught. `make layout-png` draws the picture below.

![Drawn mixer_core](doc/img/mixer_core_layout.png)

## Model

model/majorband_mixer.va is a continuous-time Verilog-A model that OpenVAF compiles (`make model`): a cubic RF transconductance, a tanh switch on the LO, one output pole and a per-bit offset. The model bench fits it at each corner from block simulations of the extracted core; the sign-off report gives its equations, decks and planted faults.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit per block |
| layout | the Magic script that draws mixer_core |
| rtl | trim_sar and its co-simulation shell |
| benches | ngspice decks |
| majorband | raw reader and measurement code for the post scripts |
| signoff | sign-off configuration, locked limits and the pending list |
| model | Verilog-A model of the mixer |
| records | sweeps too long for CI and the pair's 16 transistor samples (`make records`, `make records-iq`, generator scripts/records.py) |
| flow | OpenROAD flow configuration for trim_sar |
| scripts | bench scripts, plots, crossings, finger merge, layout picture |
| tests | measurement tests, logic benches, planted faults |
| doc | datasheet, sign-off report, design review, design notes and plots |
