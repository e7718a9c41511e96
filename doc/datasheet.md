# majorband-mixer datasheet

majorband-mixer is a doubly-balanced Gilbert-cell mixer for SKY130 that converts UWB band group 1 (LO at 3.432, 3.960 or 4.488 GHz) directly to zero IF. The RF ladder ends in the driver's own series resonator, so the input is matched without a resistor at the gate. Two pairs of bleeding current sources take a third of the driver current at the driver and part of the quad current at the outputs, so the res_high_po loads keep their headroom. A 6-bit trim DAC inside the second bleeding pair, with a half-LSB unit, nulls the baseband offset at start-up under control of the trim_sar logic.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rfp, rfn | in | RF input, 100 Ohm differential, from a balun |
| lop, lon | in | LO, 0.4 V peak per side from 50 Ohm |
| bbp, bbn | out | baseband outputs, common mode near vdd - 0.40 V, for 0.5 pF per side and no resistive load (the 400 Ohm loads are inside the core) |
| iref | in | 50 uA reference current, sunk into one diode near 0.8 V |
| clk | in | 100 MHz calibration clock |
| en | in | starts a calibration on its rising edge (trim_sar, asynchronous) |
| rst_n | in | asynchronous reset of trim_sar, active low |
| done | out | high once the trim code is set |
| code[5:0], half | internal | trim code and half-LSB bit from trim_sar to the DAC |
| vdd, vss | supply | 1.7 to 1.9 V |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | -40 to 85 C |
| LO | 3.432, 3.960 or 4.488 GHz, 0.4 V peak per side |
| RF input for the gain figures | -30 dBm, 132 MHz above the LO |
| Coils | lumped outside the core, Q = 10 |
| Baseband load | 0.5 pF per side, no resistive load |

## Start-up and calibration

Hold rst_n low until the supply and iref have settled, then release it. Run the LO at 3.960 GHz, terminate the RF port and assert en. The search decides one bit per clock, starting from the trial code 100000, and done rises 81.4 ns after en at every corner. half rises with done and moves the output up by half a code step, which centres the residual that the search leaves below zero. The code and half then hold until the next rising edge of en or a reset. Stop clk after done, because the latch strobes on every falling edge and its kickback reaches the outputs as spurs at 100 MHz and its harmonics. The two-tone figures below are taken with the clock held low, and the gain figures with it running. After a 20 ns supply ramp the output common mode ends within 1 mV of its reference, and the bias settles within 177 ns, so raise en no earlier than 200 ns after the ramp.

![Calibration trace](img/calibration_tt.png)

## Electrical characteristics

Every transistor figure comes from one `signoff run signoff/majorband.toml` on the circuits of this release, as .ci/run makes it in a fresh clone. mixer_core is simulated as the extraction of its drawn layout and every other block as its schematic. Model figures come from the Verilog-A model, which the model bench fits in the same run at each corner from block simulations of the extracted core.

| Parameter | Source | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Conversion gain, 3.432 GHz | extracted | 13.33 dB | 14.29 dB | 12.42 dB | at least 5 dB |
| Conversion gain, 3.960 GHz | extracted | 13.27 dB | 14.10 dB | 12.55 dB | at least 5 dB |
| Conversion gain, 4.488 GHz | extracted | 12.85 dB | 13.57 dB | 12.16 dB | at least 5 dB |
| Gain spread over the bands | extracted | 0.49 dB | 0.73 dB | 0.39 dB | at most 3 dB |
| Worst S11, 3.168 to 4.752 GHz | extracted | -11.1 dB | -11.5 dB | -10.6 dB | at most -6 dB |
| Baseband pole | extracted | 379 MHz | 350 MHz | 433 MHz | at least 300 MHz |
| IIP3, 3.960 GHz, tones 132 and 165 MHz above the LO | model | -2.6 dBm | -3.9 dBm | -2.6 dBm | at least -8 dBm |
| IIP3, the same tones at -25 dBm each | extracted | -1.1 dBm | -2.7 dBm | -0.9 dBm | |
| Model gain less transistor gain, 3.960 GHz | model and extracted | -0.07 dB | -0.11 dB | -0.06 dB | within 1 dB |
| Trim half-span | extracted | 54.1 mV | 61.0 mV | 46.4 mV | at least 40 mV |
| Offset after calibration | extracted | 0.61 mV | 0.71 mV | 0.53 mV | within 8 mV |
| Calibration time | extracted | 81.4 ns | 81.4 ns | 81.4 ns | at most 100 ns |
| Supply power, LO drive excluded | extracted | 8.87 mW | | | at most 16 mW |
| LO-to-baseband isolation | extracted | 62.4 dB | 62.1 dB | 62.8 dB | at least 40 dB (stretch); 44.6, 44.2 and 44.5 dB worst of 16 samples (records) |
| DSB noise figure, .noise estimate | extracted | 8.0 dB | 7.3 dB | 8.5 dB | at most 12 dB (stretch) |
| Common-mode loop phase margin | extracted | 59.0 deg | 57.6 deg | 61.3 deg | at least 45 deg |

Note that the noise figure is an estimate from .noise, because ngspice has no periodic noise analysis. The RF-side noise is taken through the quad held switched, and the output-side noise at the IF is averaged over 16 static phases of the LO. The model's IIP3 adds the driver's and the quad's third-order terms in magnitude, so it reads under the transistors at every corner.

## Offset before and after trim

The system bench ran 16 fixed-seed mismatch samples at tt in the same run. The untrimmed offset is the output at the search's first trial code, before en.

| Offset, 16 samples at tt | Mean | Sigma | Range |
|---|---|---|---|
| Before trim | 0.58 mV | 5.36 mV | -13.05 to 7.46 mV |
| After trim | 0.11 mV | 1.11 mV | -1.95 to 2.41 mV |

At ss_cold and ff_hot the 16 samples of each corner end between -1.83 and 2.39 mV after trim. The trim-search record on the model, half included (records/trim_search.csv), ends 500 drawn dies between -3.62 and 3.07 mV, with a mean of 0.24 mV, 81.4 ns after en.

## Main curves

![Gain against band](img/gain.png)

![S11](img/s11.png)

![Two tones and compression, model and transistors](img/linearity_3960.png)

The plot is drawn by `make records` (records/linearity_3960.png) on this release and copied here. At tt the transistors' IIP3 from two tones at -25 dBm reads -1.2 dBm in that record and their 1 dB compression point lies near -11.4 dBm, where the model reads -2.6 dBm and -12.3 dBm. The model adds its two cubic terms in magnitude, so it stays under the transistors.

## I/Q pair

mixer_iq_top holds two mixer paths behind one RF port and one LO buffer, for a zero-IF receiver. The Q LO lags the I LO by 90 degrees at every band, so with RF above the LO the Q output leads the I output by 90 degrees, and the wanted signal is I - jQ. The pins are those of the single mixer with the outputs, comparator decisions and trim codes doubled (bbip, bbin, bbqp, bbqn, comp_i, comp_q, codei[5:0], halfi, codeq[5:0], halfq). The LO pins present about 1.2 kOhm per side, so the 50 Ohm source's 0.4 V reaches them nearly unloaded. lo_buffer needs four 18 nH coils outside the core, one at each limiter output, with a Q of 10.

To calibrate, run both trim searches together from one en, with the LO at 3.960 GHz and the RF port terminated. Both are done 81.4 ns after en.

Every figure below is from `signoff run signoff/majorband_iq.toml` in the same fresh-clone run as the table above. Both cores are the extraction of the drawn mixer_core.

| Parameter | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Conversion gain, each path, lowest band | 11.38 dB | 12.01 dB | 10.66 dB | at least 5 dB |
| Gain spread of either path over the bands | 0.58 dB | 0.69 dB | 0.55 dB | at most 3 dB |
| Quadrature error at the IF, worst band | -0.31 deg | 0.25 deg | 0.39 deg | within 2 deg |
| Gain imbalance, Q over I, worst band | 0.017 dB | -0.026 dB | -0.019 dB | within 0.2 dB |
| Image rejection of I - jQ, worst band | 51.1 dB | 51.4 dB | 48.9 dB | at least 30 dB |
| LO peak per side at the quad gates | 0.404 to 0.432 V | 0.370 to 0.413 V | 0.389 to 0.414 V | 0.36 to 0.44 V |
| Worst S11 of the shared port, 3.168 to 4.752 GHz | -11.3 dB | -11.8 dB | -10.7 dB | at most -6 dB |
| Offset of both paths after calibration, 14.5 codes untrimmed | -0.59 mV | -0.70 mV | -0.46 mV | within 8 mV |
| Calibration time of both searches | 81.4 ns | 81.4 ns | 81.4 ns | at most 100 ns |
| DSB noise-figure estimate, I path | 9.8 dB | 9.0 dB | 10.2 dB | at most 12 dB (stretch) |
| Supply power of the pair, LO buffer included | 21.8 mW | | | at most 36 mW at tt |
| Supply power of lo_buffer | 6.31 mW | | | at most 8 mW at tt |

Over mismatch at tt, the quadrature error reads -1.94 to 1.10 deg (3 sigma of 16 samples through the model) and the gain imbalance -0.138 to 0.119 dB, and the image rejection is at least 37.9 dB on every sample. The LO at the quad gates holds 0.36 to 0.44 V per side at the three corners, but not at four of the seven crossings of process, supply, temperature and passives (0.338 to 0.473 V), and four mismatch samples at tt span 0.390 to 0.456 V (the note on the LO buffer).

## Layout

The core (driver pair, both bleeding pairs, quad, trim DAC and loads) is drawn in Magic by layout/mixer_core.tcl. It occupies 9964 um2 (105.8 by 94.2 um), which is mixer_core.area_um2 from `signoff run signoff/mixer_core.toml`, passes DRC with zero errors in the KLayout deck and Magic's full rules, and matches its schematic in LVS. The coils, the input ladder and the remaining blocks are not drawn.

![mixer_core layout](img/mixer_core_layout.png)
