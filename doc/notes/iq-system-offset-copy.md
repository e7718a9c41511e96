# Directed offsets in the I/Q system testbench

The I/Q system testbench injects an untrimmed offset into each path as the system testbench does, with `offset_codes_i` and `offset_codes_q` in place of `offset_codes`. Each copy is 2 |offset_codes| DAC LSB fingers from vb_dac into one output of its own path.

## What the copy gives now

The 14 and -15 code cases are meant to make the bit-4 trial cross zero by 1.5 codes. On the present circuit they do not. The single mixer's system testbench at tt with `offset_codes=14` reads an untrimmed offset of 14.9 mV and takes the trial codes 32, 16, 24, 20, 22, 23, which are those of the 9-code case. The code step near mid code is about 1.74 mV, so the copy acts as about 8.5 codes. The I/Q testbench shows the same behaviour in both paths, so it comes from the copy and the core, and not from the pair.

You should therefore read the 14 and -15 cases as bit-3 cases until the copy is sized again. The pair's zero also lies at code 32 rather than between 31 and 32. With no offset, the output at code 32 reads -0.12 mV, so the search ends at code 32 with the half step, 0.68 mV high.

## Results

These runs used a private configuration in which lo_buffer is a resistive stand-in that feeds lop and lon to both paths through 50 Ohm. The Q path is therefore not in quadrature, which does not matter to the offset search. mixer_core was simulated as its extraction.

| Case | Corner | untrimmed I, Q (mV) | Offset after calibration I, Q (mV) | Calibration time (ns) | Wrong decisions I, Q | Settling margin (ns) | CPU time (s) |
|---|---|---|---|---|---|---|---|
| 14, -15 | tt | 15.18, -16.50 | 0.40, -0.05 | 81.42 | 0, 0 | 4.78 | 109 |
| 14, -15 | ss_cold | 17.21, -18.61 | 0.56, -0.11 | 81.42 | 0, 0 | 5.24 | 133 |
| 14, -15 | ff_hot | 13.10, -14.25 | 0.40, -0.11 | 81.42 | 0, 0 | 4.56 | 141 |
| 0, 0 | tt | -0.12, -0.12 | 0.68, 0.68 | 81.42 | 0, 0 | 4.78 | 119 |

The final codes were 23 (I) and 41 (Q) in every directed case, and 32 in both paths at 0. The CPU time is that of one `signoff sim` run on one thread under /usr/bin/time, post script included.
