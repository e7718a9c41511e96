# Search decisions on the mismatch samples

The system bench prints, for each run, the number of search decisions that disagree with the settled output at the strobe (wrong_decisions), the untrimmed offset at the first trial and the offset after calibration. The table holds every mismatch sample of the sign-off run of this release (`signoff run signoff/majorband.toml` on commit 9b2826f, in a fresh clone), 16 at each corner. A sample number is the same die at every corner of this bench, because the draw does not depend on the corner (the untrimmed offsets at tt and ss_cold correlate at 0.9996), but not the same die as in another bench. Each wrong decision is given with its bit and the settled output at its strobe, from the raw file of the run.

| Corner | Sample | Untrimmed (mV) | After calibration (mV) | Wrong decisions | Final code, half |
|---|---|---|---|---|---|
| tt | 1 | 7.46 | -0.30 | 0 | 27, 1 |
| tt | 2 | -2.69 | -0.01 | 0 | 33, 1 |
| tt | 3 | -3.67 | 2.41 | 1 (bit 0 at +1.58 mV) | 35, 1 |
| tt | 4 | 6.35 | 0.74 | 0 | 28, 1 |
| tt | 5 | 3.15 | 0.31 | 0 | 30, 1 |
| tt | 6 | -0.85 | 1.73 | 1 (bit 0 at +0.77 mV) | 33, 1 |
| tt | 7 | 1.16 | -0.18 | 0 | 31, 1 |
| tt | 8 | 6.92 | 0.50 | 0 | 28, 1 |
| tt | 9 | 6.51 | -1.25 | 1 (bit 2 at -0.21 mV) | 27, 1 |
| tt | 10 | -2.64 | -0.07 | 0 | 33, 1 |
| tt | 11 | -1.92 | 0.76 | 0 | 33, 1 |
| tt | 12 | 2.51 | -0.55 | 0 | 30, 1 |
| tt | 13 | -13.05 | 0.05 | 0 | 39, 1 |
| tt | 14 | -4.53 | -1.95 | 1 (bit 1 at -1.18 mV) | 33, 1 |
| tt | 15 | 2.01 | 0.91 | 1 (bit 0 at +0.10 mV) | 31, 1 |
| tt | 16 | 2.50 | -1.35 | 1 (bit 1 at -0.50 mV) | 29, 1 |
| ss_cold | 1 | 9.05 | 0.26 | 0 | 27, 1 |
| ss_cold | 2 | -3.23 | -0.18 | 0 | 33, 1 |
| ss_cold | 3 | -4.49 | 2.39 | 1 (bit 0 at +1.47 mV) | 35, 1 |
| ss_cold | 4 | 7.62 | -0.61 | 0 | 27, 1 |
| ss_cold | 5 | 3.79 | 0.50 | 0 | 30, 1 |
| ss_cold | 6 | -0.94 | 1.97 | 1 (bit 0 at +0.89 mV) | 33, 1 |
| ss_cold | 7 | 1.36 | -0.22 | 0 | 31, 1 |
| ss_cold | 8 | 8.47 | -0.81 | 0 | 27, 1 |
| ss_cold | 9 | 7.82 | -0.97 | 0 | 27, 1 |
| ss_cold | 10 | -2.60 | 0.24 | 0 | 33, 1 |
| ss_cold | 11 | -2.22 | 0.85 | 0 | 33, 1 |
| ss_cold | 12 | 2.96 | -0.48 | 0 | 30, 1 |
| ss_cold | 13 | -15.26 | -0.48 | 0 | 39, 1 |
| ss_cold | 14 | -4.92 | -0.31 | 0 | 34, 1 |
| ss_cold | 15 | 2.55 | 1.25 | 1 (bit 0 at +0.35 mV) | 31, 1 |
| ss_cold | 16 | 3.08 | -1.20 | 1 (bit 1 at -0.23 mV) | 29, 1 |
| ff_hot | 1 | 6.09 | -0.53 | 0 | 27, 1 |
| ff_hot | 2 | -2.21 | 0.07 | 0 | 33, 1 |
| ff_hot | 3 | -2.93 | 2.26 | 2 (bit 1 at +0.06 mV, bit 0 at +1.55 mV) | 35, 1 |
| ff_hot | 4 | 5.19 | 0.38 | 0 | 28, 1 |
| ff_hot | 5 | 2.62 | 1.70 | 1 (bit 0 at +0.96 mV) | 31, 1 |
| ff_hot | 6 | -0.72 | 1.47 | 1 (bit 0 at +0.68 mV) | 33, 1 |
| ff_hot | 7 | 0.93 | -0.19 | 0 | 31, 1 |
| ff_hot | 8 | 5.52 | 0.06 | 0 | 28, 1 |
| ff_hot | 9 | 5.39 | -1.23 | 1 (bit 2 at -0.36 mV) | 27, 1 |
| ff_hot | 10 | -2.55 | -0.31 | 0 | 33, 1 |
| ff_hot | 11 | -1.62 | 0.65 | 0 | 33, 1 |
| ff_hot | 12 | 2.02 | -0.61 | 0 | 30, 1 |
| ff_hot | 13 | -10.84 | 0.40 | 0 | 39, 1 |
| ff_hot | 14 | -4.05 | -1.83 | 1 (bit 1 at -1.16 mV) | 33, 1 |
| ff_hot | 15 | 1.54 | 0.60 | 0 | 31, 1 |
| ff_hot | 16 | 2.02 | -1.31 | 1 (bit 1 at -0.58 mV) | 29, 1 |

16 of the 48 runs make a decision against the settled output, 17 decisions in all, and every run ends within 2.5 mV of zero after calibration. Every wrong decision falls on bit 2, 1 or 0, where the settled output lies within 1.6 mV of zero, and the same dies recur over the corners (samples 3, 6 and 16 at all three), which points at each die's own comparator offset rather than at settling. The comparator's offset of these dies was not measured on its own. The comparator's offset over its own bench's mismatch samples is 0.53, 0.55 and 0.54 mV sigma at tt, ss_cold and ff_hot (comparator_offset_sigma row). The half-LSB step centres the residual: its mean over the 16 samples is 0.11, 0.14 and 0.10 mV at tt, ss_cold and ff_hot, against -1.64 mV at tt before it.
