# majorband-mixer sign-off report

This report holds the sign-off detail that the README leaves out: the project's own rows, the input budgets, the trim logic, the corner crossings, the figures that each bench prints, how the I/Q pair's mismatch rows are judged, the drawn mixer_core and the model's fit. Unless a section names another run, each figure of the single mixer comes from `signoff run signoff/majorband.toml` in the fresh-clone run of .ci/run on commit ca4d7e6 (December 25, 2026), which the run on 7356375 repeated with the same values. In that run mixer_core is simulated as the extraction of its drawn layout and every other block as its schematic. The pair's figures come from `signoff run signoff/majorband_iq.toml` and the core's from `signoff run signoff/mixer_core.toml`, both in the same run.

## Project rows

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

## Input budgets

The input budgets of the same run, printed by the gain and noise benches and not judged as rows:

| Figure | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| Driver Gm from the available amplitude, 3.432 and 4.488 GHz (gm_drive_*_ms) | 18.3, 15.5 mS | 18.2, 15.0 mS | 19.4, 17.2 mS | at most 20 and at least 14 mS |
| Up-tilt of the tail network, 3.432 to 4.488 GHz (rf_tilt_db) | 2.12 dB | 2.11 dB | 1.92 dB | at least 2 dB |
| Noise terms F - 1: ladder, driver, bleed 1 | 0.90, 1.62, 0.44 | 0.84, 1.25, 0.34 | 1.59, 1.30, 0.44 | 1.4, 1.0, 0.5 |
| Noise terms F - 1: output side (bleed 2, DAC, loads, quad, cm_loop) | 2.33 | 1.90 | 2.75 | 4 |

The tail network's tilt reads 1.92 dB at ff_hot, under its 2 dB budget, the driver term reads over its budget at every corner and the ladder term at ff_hot, while the total stays under 8.6 dB at every corner. These budget misses stand in signoff/pending. The noise estimate's terms and method are in the note on the noise estimate terms.

## Trim logic

The trim logic has its own rows, run once because no transistor corner applies to them. The figures come from `scripts/logic_bench.sh` and `scripts/flow.sh`, which the sign-off runs as the logic and flow benches.

| Row | Bench | Limit | Figure | Status |
|---|---|---|---|---|
| Failed checks of the self-checking bench | logic | 0 | 0 | met, RTL in Icarus |
| Unknown outputs after reset | logic | 0 | 0 | met, RTL in Icarus |
| Routing violations | flow | 0 | 0 | met, routed trim_sar |
| Slack at ss_n40C_1v60, 5% derate | flow | at least 0 ns | 0.281 ns | met, routed trim_sar |
| Slack at ff_n40C_1v95, 5% derate | flow | at least 0 ns | 0.155 ns | met, routed trim_sar |

## Corner crossings

Every bench, the system bench included, was also run once, outside CI, at the seven corner crossings of process, supply, temperature and passives (`make crossings`, as `scripts/crossings.py -j 6` on commit 6af43e6, whose circuits this release keeps), with the core extracted. Every locked row is met at every crossing, the gain is at least 11.9 dB and the gain spread at most 1.21 dB at each, and every project row is met but one. At ff, -40 C and 1.9 V one directed search decided its bit-0 trial on a tie of +0.02 mV, because the system bench's offset copy was then half a DAC unit finger and put a trial on zero. With the copy sized and the cases at half codes, the system bench was run again at the seven crossings with the four directed offsets (28 runs), and every search ends within -0.55 to 0.17 mV in 81.4 ns with no decision against the settled output. The generated table is the note on the corner crossings table, which keeps the first run's figures, and the note on the corner crossings gives the worst case of each figure.

## Bench figures

| Bench | Figures |
|---|---|
| gain | gain_3432_db, gain_3960_db, gain_4488_db, gain_spread_db, power_mw, lo_isolation_db, gm_avail_*_ms (RF current into the quad tail), gm_drive_*_ms (the driver's), rf_tilt_db (the tail network's own up-tilt), rf_quad_ratio_3432 |
| s11 | s11_max_db |
| baseband | pole_mhz |
| stability | phase_margin_deg, loop_dc_lo_db, cm_overshoot_pct, sat_*_mv, replica_overshoot_pct |
| trim | span_mv, reserve_mv, sat_*_mv, sat_output_mv, bleed2_ma |
| core_trim | span_mv, diff_code0_mv, diff_code63_mv |
| system | cal_time_ns, offset_mv, gain_db, settle_margin_ns, done_after_code_ns, wrong_decisions, trial_code_bit*, final_code, final_half |
| startup | vcm_error_mv, startup_settle_ns |
| noise | nf_dsb_db, nf_term_* (F - 1 of each group), conv_gain_*_db, poly_noise_*_nv |
| two_tone | iip3_transistors_dbm, fundamentals, IM3 products, swing_per_side_mv |
| comparator | comparator_offset_mv, hysteresis_mv, resolved_1mv, comp_after_clk_ns |
| comparator_offset | comparator_offset_mv |
| logic | failures, unknown_outputs |
| flow | route_violations, slack_slow_ns, slack_fast_ns, clk_to_code_slow_ns |

The mismatch rows add 16 samples of the trim bench at tt, of the system bench at tt, ss_cold and ff_hot, and of the comparator_offset bench at tt, ss_cold and ff_hot, and the directed rows run the system bench at four untrimmed offsets at every corner. Each bench draws its own samples: sample 5 of the trim bench is not the same die as sample 5 of the system bench, because each netlist draws its mismatch in its own order. `make crossings` runs every bench once at the seven corner crossings, outside CI. The model bench runs its own block decks, three at a time, and took 73 s of wall time and 186 s of CPU time at tt.

## I/Q pair

The README describes the pair. Beyond it: both paths' drivers share gate and source, one bias_mirror and one strobe chain serve both paths, and each limiter's 18 nH tank carries a res_high_po across it, with the limiter's tail current set by a low reference voltage across a matched res_high_po, so that its swing does not follow the resistor corner.

signoff/majorband_iq.toml is the pair's configuration, of kind models, with the single mixer's three corners written in it, rows of its own and no locked file. It runs iq_gain at the three corners and on four samples, iq_model on 16 samples, the others at the three corners, and its fault reruns lo_drive, about 43 minutes of CPU time in all.

Two trim_sar instances run together on one clk, rst_n and en. In co-simulation the Q instance loads its own copy of the library (build/logic/trim_sar_cosim_q.so) and passes its own value to cm_irreversible(), because the vlnggen shim keeps one output table per loaded file (note on two trim searches in one co-simulation).

The mismatch rows of the pair are judged in two ways. The whole pair runs on transistors on four fixed-seed samples of its own, and the 16-sample rows go through a phasor model (note on the I/Q model), which the iq_model bench fits on each sample from one short run of the pair: each path's RF transfer and output impedance from an .ac, and its conversion of an RF tone 264 MHz above the LO with the LO running. The two benches place the same kit devices in the same order, so a sample number is one die in both, and on the 16 dies of `make records-iq` the model lies within 0.20 deg and 0.04 dB of the transistors at every band (records/iq_samples.csv). The quadrature row uses 1.94 of its 2 deg, most of it the buffer's mismatch and its systematic error of -0.3 deg.

`make records-iq` runs, outside CI, the pair's 16 samples on transistors beside the model (records/iq_samples.csv), and `make crossings-iq` runs lo_drive at the seven crossings. The LO drive holds its window at the three corners but not at four crossings (0.338 to 0.473 V), which stands in signoff/pending with its three recorded attempts (note on the LO buffer drive at the corner crossings). The pair's planted fault is a second-stage polyphase resistor on the wrong phase (tests/faults/polyphase_resistor_phase.patch), which the lo_drive row catches (0.178 to 0.189 V at the three corners).

## Layout of mixer_core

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

The wiring capacitance of the nets that set the gain, the tail network and the pole, from `make layout-caps` on the circuits of this release, beside the column drawing of the last release:

| Net | Wiring | Last release | Largest shares |
|---|---|---|---|
| bbp, bbn | 44.8, 45.2 fF | 37.0, 35.8 fF | vdd 15 fF (bleed-2 drain strips beside their sources), vss 5 fF, the tails 8 fF |
| dp, dn | 17.4, 20.3 fF | 30.7, 34.4 fF | sp 5.7 fF, b1p 3.0 fF, gp 2.5 fF |
| tp, tn | 14.8, 16.4 fF | 13.4, 15.2 fF | bbp and bbn 8.4 fF, lop_g and lon_g 3.2 fF |
| gp, gn | 10.0, 10.5 fF | 12.6, 13.2 fF | vss 3.8 fF, dp 2.5 fF |

The output wiring grew with the wider bleed 2 and quad, although the three columns cut the trunks. The pole keeps its margin with 400 Ohm loads. The note on the core floorplan gives each step.

The models configuration simulates the same extraction in every bench, with its parallel fingers merged into m-instances by scripts/merge_fingers.py (`make extracted`), which keeps every capacitor. The extracted core is flat and its devices are renumbered, so the trim and stability benches read the driver, bleed 1, quad, bleed 2 and DAC LSB unit through copies in benches/core_sense.spice. Each copy is driven by VCVS from the core's port voltages, so it carries the device's current and Vdsat and loads nothing.

Besides the verdict, DRC, LVS, area and faults that the README gives, `signoff run signoff/mixer_core.toml` in the same run gave:

| Figure | Value |
|---|---|
| LEF | 3 of 3 items |
| Wiring capacitance, all nets (`make layout-caps`) | 1296 fF |
| Trim half-span on the extracted core, tt, ss_cold, ff_hot | 53.4, 60.2, 45.7 mV |

## Model fit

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
