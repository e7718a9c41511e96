# Corner crossings

Every bench of the whole circuit was run once at the seven crossings that the supply, temperature and passive ranges allow beyond the three sign-off corners: ss at 85 C and 1.7 V, ff at 85 C and 1.7 V, ff at -40 C and 1.9 V, sf and fs at 1.8 V and 27 C, ss at -40 C and 1.7 V with res and cap low, and ff at 85 C and 1.9 V with res and cap high. `make crossings` runs them through scripts/crossings.py, which writes every row and the main printed figures, with the command of each run, to the generated note "Figures at the corner crossings". The figures there are from the corner-closure circuit.

Every locked row is met at every crossing, except the noise-figure stretch row (18.8 to 19.8 dB). The worst figures are 6.82 dB of gain (ss, -40 C, low passives, 3.432 GHz), a 343 MHz pole, 61.4 degrees of phase margin and 4.49 ns of settling margin (ff, -40 C, 1.9 V), 62 mV of trim span, 0.88 V of iref headroom and 99 mV of saturation margin (ss, 85 C, 1.7 V). The start-up common mode settles within 101 to 111 ns everywhere.

## Misses

Three results miss a project row or a block figure. None was mended here, and each stands in signoff/pending.

- bleed2_budget reads 0.333 mA at ff, -40 C and 1.9 V and 0.315 mA at ff, 85 C and 1.9 V with high passives, over the 0.3 mA budget. Over all crossings bleed 2 runs from 0.205 to 0.333 mA, which is wider than the 0.1 mA window, so no choice of the quad reference fits it. Its saturation margin at those two crossings is 204 and 216 mV, and the loop holds the common mode there.
- search_directed counts one wrong decision at sf and at fs. Each is a decision on a settled output of -0.025 mV (sf, trial code 18) and +0.049 mV (fs, trial code 22), a tie well inside the comparator's resolution. The bit-4 and bit-3 decisions that the directed cases aim at are right, and the offsets end within -2.4 and -0.2 mV.
- The comparator bench resolves 12 of its 16 decisions at ff, 85 C and 1.9 V with high passives. The four lost decisions are 1 mV inputs right after a 30 mV step of the other sign, through a lowpass slowed by the high passives, with the shortest strobe delay (1.15 ns). In the search such an input is a die within half a code of the bit-4 threshold, where a lost decision costs at most one code. The system bench at that crossing meets every offset row and makes no wrong decision. A fifth delay buffer in the strobe would help here but moves comp later at ss_cold, where decisions near a tie already settle 0.7 ns before the next clock edge.
