# Directed offsets in the I/Q system testbench

The I/Q system testbench injects an untrimmed offset into each path as the system testbench does, with `offset_codes_i` and `offset_codes_q` in place of `offset_codes`. Each copy is 2 |offset_codes| DAC LSB fingers from vb_dac into one output of its own path.

## The copy was half a finger

In the first cut the 14 and -15 code cases did not make the bit-4 trial cross zero by 1.5 codes. The single mixer's system testbench at tt with `offset_codes=14` read an untrimmed offset of 14.9 mV and took the trial codes 32, 16, 24, 20, 22, 23, those of the 9-code case, so the copy acted as about 8.5 codes. The cause was the copy's finger, 2/1 against the DAC's 4/1 unit finger since the low-noise input. Both testbenches now use a 4/1 copy, and the directed cases are at half codes (14.5 and -14.5), because the zero lies at code 32 itself and whole codes put a trial on a tie. The note on the directed offset cases gives the single mixer's figures.

With the real lo_buffer and the sized copy, both searches end within -0.69 to 0.15 mV in 81.42 ns at ss_cold and ff_hot with 14.5 and -14.5 codes, and at 0.80 and 0.34 mV at tt with 14 and -15 codes, with no wrong decision (`signoff sim signoff/majorband_iq.toml iq_system --corner C --samples 0`).

## First-cut results

These runs used a private configuration in which lo_buffer is a resistive stand-in that feeds lop and lon to both paths through 50 Ohm. The Q path is therefore not in quadrature, which does not matter to the offset search. mixer_core was simulated as its extraction.

| Case | Corner | untrimmed I, Q (mV) | Offset after calibration I, Q (mV) | Calibration time (ns) | Wrong decisions I, Q | Settling margin (ns) | CPU time (s) |
|---|---|---|---|---|---|---|---|
| 14, -15 | tt | 15.18, -16.50 | 0.40, -0.05 | 81.42 | 0, 0 | 4.78 | 109 |
| 14, -15 | ss_cold | 17.21, -18.61 | 0.56, -0.11 | 81.42 | 0, 0 | 5.24 | 133 |
| 14, -15 | ff_hot | 13.10, -14.25 | 0.40, -0.11 | 81.42 | 0, 0 | 4.56 | 141 |
| 0, 0 | tt | -0.12, -0.12 | 0.68, 0.68 | 81.42 | 0, 0 | 4.78 | 119 |

The final codes were 23 (I) and 41 (Q) in every directed case, and 32 in both paths at 0. The CPU time is that of one `signoff sim` run on one thread under /usr/bin/time, post script included.
