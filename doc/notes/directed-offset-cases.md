# Directed offset cases for the trim search

The system testbench takes `offset_codes` (default 0), an untrimmed offset in trim codes. A positive value raises bbp. The offset is made by a kit PMOS copy of 2 |offset_codes| DAC LSB fingers, gate on vb_dac, into one output, because one code step moves the differential DAC current by two LSB units. The testbench prints `untrimmed_mv` (the output at the MSB trial code before en), and the post script prints the trial code at each decision (`trial_code_bit5` to `trial_code_bit0`), `final_code` and `wrong_decisions`.

## Choosing the values

The search drops a bit when the output is above zero. Without an offset the output is zero between codes 31 and 32, so the MSB trial code (32) already sits half a code high. The costly case is a trial step that crosses zero by a small margin, because an unsettled output is then still on the old side at the strobe. Every case below crosses by 1.5 codes.

| offset_codes | crossing trial | trial codes | final code |
| --- | --- | --- | --- |
| 14 | bit 4, 32 to 16 | 32 16 24 20 18 17 | 17 |
| -15 | bit 4, 32 to 48 | 32 48 40 44 46 47 | 46 |
| 9 | bit 3, 16 to 24 | 32 16 24 20 22 23 | 22 |
| -10 | bit 3, 48 to 40 | 32 48 40 44 42 41 | 41 |

The bit-3 cases follow a 16-code trial that was rejected. For a negative offset that drops bit 4 (code 48 to 40). For a positive offset the correction runs down from mid code, so the same step keeps bit 4 (code 16 to 24). The trial codes above were seen at tt, ss_cold and ff_hot.

The copy gives the intended offset to within 3% of the mean code step of the search at every corner (14 codes read as 14.1, 13.8 and 14.3 at tt, ss_cold and ff_hot). The step at the mid-code carry is larger than the mean at ss_cold (1.38 mV against 1.28 mV), so you should compare against the mean step and not against `untrimmed_mv` at offset 0.

## Limitation

A wrong decision in these cases leaves a residual of 1.5 to 2.5 codes, which is 2 to 5 mV at every corner. That is inside the 8 mV limit, so `offset_cal_bit4` and `offset_cal_bit3` pass even when a decision goes wrong. The row `search_directed` therefore judges the same cases on `wrong_decisions` (at most 0). With the first-cut strobe, on the replica bias, both bit-4 cases at ss_cold made one wrong decision and ended at -6.6 and +4.0 mV, which the offset rows passed.

## On the corner-closure circuit

With the later strobe and the replica bias, every directed case takes the trial codes of the table above at tt, ss_cold and ff_hot, makes no wrong decision, and ends within -1.54 to -0.45 mV. The untrimmed offset for 14 codes reads 33.4, 38.7 and 28.7 mV at tt, ss_cold and ff_hot. These figures come from `signoff sim signoff/majorband.toml system --corner tt,ss_cold,ff_hot --samples 0 --at offset_codes=0,14,-15,9,-10`.
