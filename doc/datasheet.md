# majorband-mixer datasheet

majorband-mixer is a doubly-balanced Gilbert-cell mixer for SKY130 that converts UWB band group 1 (LO at 3.432, 3.960 or 4.488 GHz) directly to zero IF. The RF ladder ends in the driver's own series resonator, so the input is matched without a resistor at the gate. Two pairs of bleeding current sources take a third of the driver current at the driver and part of the quad current at the outputs, so the res_high_po loads keep their headroom. A 6-bit trim DAC inside the second bleeding pair, with a half-LSB unit, nulls the baseband offset at start-up under control of the trim_sar logic.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rfp, rfn | in | RF input, 100 Ohm differential, from a balun |
| lop, lon | in | LO, 0.4 V peak per side from 50 Ohm |
| bbp, bbn | out | baseband outputs, common mode near vdd - 0.40 V, rated for 0.5 pF per side, 400 Ohm loads |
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

## Layout

The core (driver pair, both bleeding pairs, quad, trim DAC and loads) is drawn in Magic by layout/mixer_core.tcl. It occupies 9964 um2 (105.8 by 94.2 um), which is mixer_core.area_um2 from `signoff run signoff/mixer_core.toml`, passes DRC with zero errors in the KLayout deck and Magic's full rules, and matches its schematic in LVS. The coils, the input ladder and the remaining blocks are not drawn.

![mixer_core layout](img/mixer_core_layout.png)
