# Corner crossings

Every bench of the whole circuit was run once at the seven crossings that the supply, temperature and passive ranges allow beyond the three sign-off corners: ss at 85 C and 1.7 V, ff at 85 C and 1.7 V, ff at -40 C and 1.9 V, sf and fs at 1.8 V and 27 C, ss at -40 C and 1.7 V with res and cap low, and ff at 85 C and 1.9 V with res and cap high. `make crossings` runs them through scripts/crossings.py, which writes every row and the main printed figures, with the command of each run, to the generated note "Figures at the corner crossings". The figures there are from the circuit with the drawn core extracted.

Every locked row is met at every crossing, except the noise-figure stretch row (19.0 to 19.9 dB). The figures below are from the run with the drawn core extracted (624 Ohm loads, devices written per finger). The worst are 6.12 dB of gain (ss, -40 C, low passives, 3.432 GHz), a 326 MHz pole (ff, 85 C, 1.9 V, high passives), 63.3 degrees of phase margin and 4.47 ns of settling margin (ff, -40 C, 1.9 V), 58.1 mV of trim span, 0.88 V of iref headroom and 26.2 dB of loop gain (ss, -40 C, low passives), and 108 mV of saturation margin (ss, 85 C, 1.7 V). The start-up common mode settles within 102 to 113 ns everywhere. The directed search makes no wrong decision at any crossing in this run.

## Misses

Two results miss a project row or a block figure. Neither was mended here, and each stands in signoff/pending.

- bleed2_budget reads 0.335 mA at ff, -40 C and 1.9 V and 0.319 mA at ff, 85 C and 1.9 V with high passives, over the 0.3 mA budget, and 0.175 mA at ss, -40 C and 1.7 V with low passives, under its 0.2 mA floor. Over all crossings bleed 2 runs from 0.175 to 0.335 mA, which is wider than the 0.1 mA window, so no choice of the quad reference or the common-mode reference fits it. The least saturation margin at those three crossings is 191, 200 and 117 mV, and the loop holds the common mode there.
- The comparator bench resolves 12 of its 16 decisions at ff, 85 C and 1.9 V with high passives. The four lost decisions are 1 mV inputs right after a 30 mV step of the other sign, through a lowpass slowed by the high passives, with the shortest strobe delay (1.15 ns). In the search such an input is a die within half a code of the bit-4 threshold, where a lost decision costs at most one code. The system bench at that crossing meets every offset row and makes no wrong decision. A fifth delay buffer in the strobe would help here but moves comp later at ss_cold, where decisions near a tie already settle 0.7 ns before the next clock edge.

## Low-noise input

The crossings were run again on the final low-noise input with the core extracted and every bench in place, the system bench included (`make crossings`, as `scripts/crossings.py -j 6`), which writes the note on the corner crossings table. Every locked row is met at every crossing, and so is every project row but one.

| Figure | Worst crossing | Value | Row |
|---|---|---|---|
| gain, each band | ss, 85 C, 1.7 V | 11.88 dB (4.488 GHz) | at least 8 dB |
| gain spread | ff, 85 C, 1.9 V, high passives | 1.21 dB | at most 1.5 dB |
| S11 | ss, 85 C, 1.7 V | -9.87 dB | at most -9 dB |
| baseband pole | ff, 85 C, 1.9 V, high passives | 337 MHz | at least 330 MHz |
| cm_loop DC gain | ss, -40 C, 1.7 V, low passives | 31.3 dB | at least 29 dB |
| cm_loop phase margin | ff, -40 C, 1.9 V | 55.7 deg | at least 45 deg |
| bleed-2 current | ss, -40 C, 1.7 V, low passives, and ff, 85 C, 1.9 V, high passives | 0.213 and 0.277 mA | 0.2 to 0.3 mA |
| least saturation margin | ss, -40 C, 1.7 V, low passives | 82 mV | at least 50 mV |
| output swing margin | ss, -40 C, 1.7 V, low passives | 155 mV | at least 150 mV |
| transistor IIP3 | ss, -40 C, 1.7 V, low passives | -3.87 dBm | at least -5 dBm |
| noise estimate | ss, 85 C, 1.7 V | 9.31 dB | at most 12 dB |
| settle margin | ff, -40 C, 1.9 V | 4.44 ns | at least 4 ns |
| comparator decisions | every crossing | 16 of 16 | 16 of 16 |

The bleed-2, cm_loop gain, spread and comparator misses of the first run on the low-noise input are mended (notes on bleed 2 at the corner crossings, on the tail coils' tilt and on the comparator at the fast crossings). The system bench calibrates to within 0.80 mV at every crossing, in 81.4 ns, in the nominal and the four directed cases.

In that run one directed case made a decision against the settled output. At ff, -40 C and 1.9 V with an untrimmed offset of 14 codes, the bit-0 trial at code 23 left +0.02 mV at the output, and the comparator kept the bit. The offset copy of the system bench was then half a DAC unit finger, and whole-code offsets put trials on ties (note on the directed offset cases). With the copy sized as a unit finger and the cases at 14.5, -14.5, 9.5 and -9.5 codes, the system bench was run again at all seven crossings (`signoff sim build/crossings/crossings.toml system --corner <the seven crossings> --samples 0 -j 4 --at offset_codes=14.5,-14.5,9.5,-9.5`): 28 of 28 searches make no decision against the settled output, end within -0.55 to 0.17 mV in 81.4 ns, and keep at least 4.43 ns of settling margin (ff, -40 C, 1.9 V). The table of the generated note above is from the earlier run and still shows the old miss.

The tail network's held-tail tilt (rf_tilt_db) reads 1.88 to 2.15 dB, under its 2 dB budget at four crossings, and the driver Gm at 4.488 GHz reads 13.6 mS at ss, 85 C and 1.7 V, under its 14 mS budget. Neither is a row, and the conversion gain and spread rows hold there.
