# Directed offset cases for the trim search

The system testbench takes `offset_codes` (default 0), an untrimmed offset in trim codes, in steps of half a code. A positive value raises bbp. The offset is made by a kit PMOS copy of 2 |offset_codes| DAC LSB fingers (4/1, the size of a DAC unit finger), gate on vb_dac, into one output, because one code step moves the differential DAC current by two LSB units. The testbench prints `untrimmed_mv` (the output at the MSB trial code before en), and the post script prints the trial code at each decision (`trial_code_bit5` to `trial_code_bit0`), `final_code` and `wrong_decisions`.

## Choosing the values

The search drops a bit when the output is above zero. With the half-LSB unit, the output without an offset is zero at code 32 itself, so an offset of a whole number of codes puts one trial exactly on zero, where the decision is a tie. The offsets are therefore half-integer. The costly case is a trial step that crosses zero by a small margin, because an unsettled output is then still on the old side at the strobe. Every case below crosses by 1.5 codes and leaves half a code at the last two trials.

| offset_codes | crossing trial | trial codes | final code |
| --- | --- | --- | --- |
| 14.5 | bit 4, 32 to 16 | 32 16 24 20 18 17 | 17 |
| -14.5 | bit 4, 32 to 48 | 32 48 40 44 46 47 | 46 |
| 9.5 | bit 3, 16 to 24 | 32 16 24 20 22 23 | 22 |
| -9.5 | bit 3, 48 to 40 | 32 48 40 44 42 41 | 41 |

The bit-3 cases follow a 16-code trial that was rejected. For a negative offset that drops bit 4 (code 48 to 40). For a positive offset the correction runs down from mid code, so the same step keeps bit 4 (code 16 to 24). The trial codes above were seen at tt, ss_cold and ff_hot.

## Limitation

A wrong decision in these cases leaves a residual of 1.5 to 2.5 codes, which is 2 to 5 mV at every corner. That is inside the 8 mV limit, so `offset_cal_bit4` and `offset_cal_bit3` pass even when a decision goes wrong. The row `search_directed` therefore judges the same cases on `wrong_decisions` (at most 0). With the first-cut strobe, on the replica bias, both bit-4 cases at ss_cold made one wrong decision and ended at -6.6 and +4.0 mV, which the offset rows passed.

## On the corner-closure circuit

With the later strobe and the replica bias, and the whole-code offsets 14, -15, 9 and -10 of that time (the 2/1 copy then matched the DAC finger), every directed case took the designed trial codes at tt, ss_cold and ff_hot, made no wrong decision, and ended within -1.54 to -0.45 mV. The untrimmed offset for 14 codes read 33.4, 38.7 and 28.7 mV at tt, ss_cold and ff_hot. These figures came from `signoff sim signoff/majorband.toml system --corner tt,ss_cold,ff_hot --samples 0 --at offset_codes=0,14,-15,9,-10`.

## The offset copy after the DAC unit grew

When the DAC unit finger became 4/1 for the low-noise input, the testbench's copy stayed 2/1, so 14 codes acted as about 8.5 (found by the I/Q system testbench, which copied the same lines). The cases then followed the bit-3 pattern, and no case tested the bit-4 crossing that offset_cal_bit4 names. The copy is now 4/1, and the offsets are half-integer, because with whole codes two cases decided a bit on a tie of 0.001 and 0.032 mV (offset 14 at tt, offset 9 at ss_cold), which search_directed counted as wrong.

With both changes every case takes the trial codes of the table at tt, ss_cold and ff_hot, makes no wrong decision, and ends within -0.60 to 0.13 mV. The untrimmed offset for 14.5 codes reads 24.8, 28.2 and 21.3 mV at tt, ss_cold and ff_hot (`signoff sim signoff/majorband.toml system --corner tt,ss_cold,ff_hot --samples 0 --at offset_codes=14.5,-14.5,9.5,-9.5`).
