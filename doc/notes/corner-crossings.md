# Corner crossings

Every bench of the whole circuit was run once at the seven crossings that the supply, temperature and passive ranges allow beyond the three sign-off corners: ss at 85 C and 1.7 V, ff at 85 C and 1.7 V, ff at -40 C and 1.9 V, sf and fs at 1.8 V and 27 C, ss at -40 C and 1.7 V with res and cap low, and ff at 85 C and 1.9 V with res and cap high. `make crossings` runs them through scripts/crossings.py, which writes every row and the main printed figures, with the command of each run, to the generated note "Figures at the corner crossings". The figures there are from the circuit with the drawn core extracted.

Every locked row is met at every crossing, except the noise-figure stretch row (19.0 to 19.9 dB). The figures below are from the run with the drawn core extracted (624 Ohm loads, devices written per finger). The worst are 6.12 dB of gain (ss, -40 C, low passives, 3.432 GHz), a 326 MHz pole (ff, 85 C, 1.9 V, high passives), 63.3 degrees of phase margin and 4.47 ns of settling margin (ff, -40 C, 1.9 V), 58.1 mV of trim span, 0.88 V of iref headroom and 26.2 dB of loop gain (ss, -40 C, low passives), and 108 mV of saturation margin (ss, 85 C, 1.7 V). The start-up common mode settles within 102 to 113 ns everywhere. The directed search makes no wrong decision at any crossing in this run.

## Misses

Two results miss a project row or a block figure. Neither was mended here, and each stands in signoff/pending.

- bleed2_budget reads 0.335 mA at ff, -40 C and 1.9 V and 0.319 mA at ff, 85 C and 1.9 V with high passives, over the 0.3 mA budget, and 0.175 mA at ss, -40 C and 1.7 V with low passives, under its 0.2 mA floor. Over all crossings bleed 2 runs from 0.175 to 0.335 mA, which is wider than the 0.1 mA window, so no choice of the quad reference or the common-mode reference fits it. The least saturation margin at those three crossings is 191, 200 and 117 mV, and the loop holds the common mode there.
- The comparator bench resolves 12 of its 16 decisions at ff, 85 C and 1.9 V with high passives. The four lost decisions are 1 mV inputs right after a 30 mV step of the other sign, through a lowpass slowed by the high passives, with the shortest strobe delay (1.15 ns). In the search such an input is a die within half a code of the bit-4 threshold, where a lost decision costs at most one code. The system bench at that crossing meets every offset row and makes no wrong decision. A fifth delay buffer in the strobe would help here but moves comp later at ss_cold, where decisions near a tie already settle 0.7 ns before the next clock edge.

## Low-noise input

The crossings were run again on the low-noise input with the core extracted, as `scripts/crossings.py -j 3 --benches s11,baseband,stability,trim,noise,comparator,startup,gain,two_tone`, which writes the note on the corner crossings table. The system bench was left out for lack of time. Every locked row is met at every crossing, including the noise stretch row (6.8 to 9.3 dB), and the gain is at least 11.7 dB at each. Four project figures miss:

| Figure | Crossing | Value | Row |
|---|---|---|---|
| bleed-2 current | ss, -40 C, 1.7 V, low passives | 0.165 mA | 0.2 to 0.3 mA |
| bleed-2 current | ff, 85 C, 1.9 V, high passives | 0.324 mA | 0.2 to 0.3 mA |
| cm_loop DC gain | ss, -40 C, 1.7 V, low passives | 27.7 dB | at least 29 dB (margin row), 26 dB met |
| gain spread | ff, 85 C, 1.9 V, high passives | 1.74 dB | at most 1.5 dB (margin row), 3 dB met |
| comparator decisions resolved | ff, -40 C, 1.9 V and ff, 85 C, 1.9 V, high passives | 12 of 16 | 16 of 16 |

The bleed-2 current moves with the passives against the transistors, because the load current is set by the load resistors and the quad current by the mirrors. The least saturation margin, 68 mV at the cm_loop tail, sits at the same slow crossing as the low loop gain. None of these was mended in this release, and each stands in signoff/pending.
