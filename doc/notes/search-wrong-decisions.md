# Search decisions on the mismatch samples

The system bench prints, for each run, the number of search decisions that disagree with the settled output at the strobe (wrong_decisions), the untrimmed offset at the first trial and the offset after calibration. The table holds every mismatch sample of the sign-off run of this release (`signoff run signoff/majorband.toml`, in a fresh clone), 16 at each corner. Each corner draws its own dies, so sample 5 at tt is not sample 5 at ss_cold.

| Corner | Sample | Untrimmed (mV) | After calibration (mV) | Wrong decisions | Final code, half |
|---|---|---|---|---|---|
| tt | 1 | 13.94 | -0.56 | 0 | 23, 1 |
| tt | 2 | 6.17 | -2.39 | 1 | 26, 1 |
| tt | 3 | -6.05 | 0.07 | 0 | 35, 1 |
| tt | 4 | 1.62 | -0.17 | 0 | 30, 1 |
| tt | 5 | -3.02 | -0.36 | 0 | 33, 1 |
| tt | 6 | 4.81 | -0.88 | 1 | 28, 1 |
| tt | 7 | -9.67 | 0.38 | 0 | 37, 1 |
| tt | 8 | -4.30 | 1.52 | 1 | 35, 1 |
| tt | 9 | 7.54 | -1.47 | 1 | 26, 1 |
| tt | 10 | 0.59 | -0.70 | 0 | 31, 1 |
| tt | 11 | 3.32 | -1.44 | 1 | 29, 1 |
| tt | 12 | -2.02 | 0.23 | 0 | 33, 1 |
| tt | 13 | -13.65 | 1.18 | 1 | 40, 1 |
| tt | 14 | -0.86 | -1.84 | 1 | 31, 1 |
| tt | 15 | 0.33 | -1.21 | 0 | 31, 1 |
| tt | 16 | 2.79 | -0.36 | 0 | 30, 1 |
| ss_cold | 1 | 17.22 | 0.88 | 0 | 23, 1 |
| ss_cold | 2 | 7.48 | -2.05 | 1 | 26, 1 |
| ss_cold | 3 | -7.60 | -0.65 | 0 | 35, 1 |
| ss_cold | 4 | 1.69 | -0.20 | 0 | 30, 1 |
| ss_cold | 5 | -3.79 | -0.72 | 0 | 33, 1 |
| ss_cold | 6 | 5.92 | -0.44 | 0 | 28, 1 |
| ss_cold | 7 | -11.69 | -0.19 | 0 | 37, 1 |
| ss_cold | 8 | -5.13 | 1.41 | 1 | 35, 1 |
| ss_cold | 9 | 9.37 | -0.78 | 0 | 26, 1 |
| ss_cold | 10 | 1.27 | -0.27 | 0 | 31, 1 |
| ss_cold | 11 | 4.35 | -1.16 | 1 | 29, 1 |
| ss_cold | 12 | -2.99 | -0.35 | 0 | 33, 1 |
| ss_cold | 13 | -16.82 | 2.06 | 1 | 41, 1 |
| ss_cold | 14 | -1.05 | -2.20 | 1 | 31, 1 |
| ss_cold | 15 | 0.65 | -1.27 | 0 | 31, 1 |
| ss_cold | 16 | 3.55 | -0.14 | 0 | 30, 1 |
| ff_hot | 1 | 10.96 | -0.14 | 0 | 24, 1 |
| ff_hot | 2 | 4.98 | -2.41 | 2 | 26, 1 |
| ff_hot | 3 | -4.62 | -0.91 | 1 | 34, 1 |
| ff_hot | 4 | 1.62 | 0.04 | 0 | 30, 1 |
| ff_hot | 5 | -2.28 | -1.58 | 1 | 32, 1 |
| ff_hot | 6 | 3.77 | -1.13 | 1 | 28, 1 |
| ff_hot | 7 | -7.89 | 0.76 | 0 | 37, 1 |
| ff_hot | 8 | -3.45 | 1.56 | 1 | 35, 1 |
| ff_hot | 9 | 5.94 | -1.75 | 1 | 26, 1 |
| ff_hot | 10 | 0.10 | -0.93 | 0 | 31, 1 |
| ff_hot | 11 | 2.46 | -1.56 | 1 | 29, 1 |
| ff_hot | 12 | -1.36 | 0.68 | 0 | 33, 1 |
| ff_hot | 13 | -10.74 | 0.56 | 0 | 39, 1 |
| ff_hot | 14 | -0.61 | -1.41 | 1 | 31, 1 |
| ff_hot | 15 | 0.05 | -1.09 | 1 | 31, 1 |
| ff_hot | 16 | 2.15 | -0.47 | 0 | 30, 1 |

21 of the 48 runs make a decision against the settled output, 22 decisions in all, and every run ends within 2.5 mV of zero after calibration. Which bit each wrong decision falls on was not tabulated here. The comparator's own offset over mismatch is 0.84, 0.74 and 0.99 mV sigma at tt, ss_cold and ff_hot (comparator_offset_sigma row), which is of the order of the residuals where the last decisions are made. The half-LSB step centres the residual: its mean over the 16 samples is -0.50, -0.38 and -0.61 mV at tt, ss_cold and ff_hot, against -1.64 mV at tt before it. The earlier ff_hot sample whose threshold sat near -4.5 mV was a die of the previous circuit, and it was not traced further.
