# majorband-mixer datasheet

majorband-mixer is a doubly-balanced Gilbert-cell mixer for SKY130 that converts UWB band group 1 (LO at 3.432, 3.960 or 4.488 GHz) directly to zero IF. Two pairs of bleeding current sources let the switching quad carry a third of the driver current, so the res_high_po loads keep their headroom. A 6-bit trim DAC inside the second bleeding pair nulls the baseband offset at start-up under control of the trim_sar logic.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rfp, rfn | in | RF input, 100 Ohm differential, from a balun |
| lop, lon | in | LO, 0.4 V peak per side from 50 Ohm |
| bbp, bbn | out | baseband outputs, common mode near vdd - 0.39 V, rated for 0.5 pF per side |
| iref | in | 50 uA reference current, sunk into one diode near 0.8 V |
| clk | in | 100 MHz calibration clock |
| en | in | starts a calibration on its rising edge (trim_sar, asynchronous) |
| rst_n | in | asynchronous reset of trim_sar, active low |
| done | out | high once the trim code is set |
| vdd, vss | supply | 1.7 to 1.9 V |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | -40 to 85 C |
| LO | 3.432, 3.960 or 4.488 GHz, 0.4 V peak per side |
| RF input for the gain figures | -30 dBm, 132 MHz above the LO |
| Coils | lumped outside the core, Q = 10 |

## Start-up and calibration

Hold rst_n low until the supply and iref have settled, then release it. Run the LO at 3.960 GHz, terminate the RF port and assert en. The search decides one bit per clock, starting from the trial code 100000, and done rises 81.4 ns after en at every corner. The code then holds until the next rising edge of en or a reset. After a 20 ns supply ramp the output common mode ends within 1 mV of its reference.

![Calibration trace](img/calibration_tt.png)

## Electrical characteristics

Every transistor figure comes from one `signoff run signoff/majorband.toml` on the circuits of this release, as .ci/run makes it in a fresh clone. mixer_core is simulated as the extraction of its drawn layout and every other block as its schematic. Model figures come from the Verilog-A model, which the model bench fits in the same run at each corner from block simulations of the extracted core.

| Parameter | Source | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Conversion gain, 3.432 GHz | extracted | 7.68 dB | 9.22 dB | 5.99 dB | at least 5 dB |
| Conversion gain, 3.960 GHz | extracted | 8.07 dB | 9.28 dB | 6.65 dB | at least 5 dB |
| Conversion gain, 4.488 GHz | extracted | 7.77 dB | 8.50 dB | 6.63 dB | at least 5 dB |
| Gain spread over the bands | extracted | 0.39 dB | 0.78 dB | 0.66 dB | at most 3 dB |
| Worst S11, 3.168 to 4.752 GHz | extracted | -15.2 dB | -13.0 dB | -12.5 dB | at most -6 dB |
| Baseband pole | extracted | 349 MHz | 315 MHz | 419 MHz | at least 300 MHz |
| IIP3, 3.960 GHz, tones 132 and 165 MHz above the LO | model | 4.4 dBm | 2.8 dBm | 5.0 dBm | at least -8 dBm |
| Model gain less transistor gain, 3.960 GHz | model and extracted | 0.05 dB | 0.25 dB | -0.08 dB | within 1 dB |
| Trim half-span | extracted | 67.2 mV | 76.2 mV | 56.7 mV | at least 40 mV |
| Offset after calibration | extracted | -1.53 mV | -1.78 mV | -1.23 mV | within 8 mV |
| Calibration time | extracted | 81.4 ns | 81.4 ns | 81.4 ns | at most 100 ns |
| Supply power, LO drive excluded | extracted | 11.3 mW | | | at most 16 mW |
| LO-to-baseband isolation | extracted | 60.2 dB | 58.8 dB | 60.9 dB | at least 40 dB (stretch), 42.3 dB worst of 16 samples at tt (records) |
| DSB noise figure, .noise estimate | extracted | 19.0 dB | 17.5 dB | 20.7 dB | at most 12 dB (stretch, missed) |
| Common-mode loop phase margin | extracted | 71.4 deg | 66.0 deg | 75.7 deg | at least 45 deg |

Note that the noise figure is an estimate from .noise with the quad held in one state, because ngspice has no periodic noise analysis. It misses its stretch goal. The gate termination of the input ladder alone costs at least 3 dB of it.

## Offset before and after trim

The system bench ran 16 fixed-seed mismatch samples at tt in the same run. The untrimmed offset is the output at the search's first trial code, before en.

| Offset, 16 samples at tt | Mean | Sigma | Range |
|---|---|---|---|
| Before trim | 1.30 mV | 5.92 mV | -11.52 to 11.68 mV |
| After trim | -1.64 mV | 1.80 mV | -4.65 to 2.11 mV |

At ss_cold and ff_hot the 16 samples end between -5.44 and 2.03 mV after trim. On the model, 500 untrimmed offsets drawn from the transistors' sigma end between -5.30 and 1.82 mV (records/trim_search.csv, made by `make records`).

## Main curves

![Gain against band](img/gain.png)

![S11](img/s11.png)

![Two tones and compression, model and transistors](img/linearity_3960.png)

The plot is drawn by `make records` (records/linearity_3960.png) and copied here.

The model's 1 dB compression point at 3.960 GHz is -5.4 dBm at tt. The transistors reach a 1.2 dB drop at -5 dBm in the same record, and their IIP3 from two tones at -25 dBm is 5.0 dBm against the model's 4.4 dBm.

## Layout

The core (driver pair, both bleeding pairs, quad, trim DAC and loads) is drawn in Magic by layout/mixer_core.tcl. It occupies 12195 um2, which is mixer_core.area_um2 from `signoff run signoff/mixer_core.toml`, passes DRC with zero errors in the KLayout deck and Magic's full rules, and matches its schematic in LVS. The coils, the input ladder and the remaining blocks are not drawn.

![mixer_core layout](img/mixer_core_layout.png)
