# Comparator offset sigma at ff_hot

The comparator_offset_sigma row holds the input offset of the comparator chain (offset_lowpass, preamp and strongarm_latch with the strobe chain of mixer_top) to a sigma of 1.0 mV over 16 mismatch samples at each corner. The row first missed at ff_hot and at tt on the schematic. The preamp input pair now has twice its area, and the row is met.

## First results

The figures, before the fix, are from `signoff sim signoff/majorband.toml comparator_offset --corner tt,ss_cold,ff_hot --samples 16 -j 2`.

| Corner | Sigma | Lowest sample | Highest sample | Row |
| --- | --- | --- | --- | --- |
| tt | 1.09 mV | -1.91 mV | 2.77 mV | missed |
| ss_cold | 1.00 mV | -1.59 mV | 2.76 mV | met |
| ff_hot | 1.23 mV | -2.30 mV | 2.75 mV | missed |

## Bench

benches/comparator_offset.sp closes a tracking loop around the chain. The differential input is the voltage on a 1 pF capacitor, which a behavioural current source moves down while comp is high and up while it is low. The move starts at 1 mV a clock period and shrinks by a factor of 0.9 every period, so the input closes in on the trip point within about 10 periods and then dithers across it by less than 0.06 mV. The figure is the mean input over the last eight periods of a 420 ns run, which takes about 13 s at tt. Because the input crosses the trip point in both directions, the hysteresis cancels as it does in the ramps of the comparator bench. A trip point beyond about 9 mV is out of reach, so comp stops moving and the bench prints no figure.

The two benches hold the same instances in the same order and draw the same samples. At tt they agree within the 0.1 mV ramp step of the comparator bench.

| Sample (tt) | comparator bench | comparator_offset bench |
| --- | --- | --- |
| nominal | 0.05 mV | 0.00 mV |
| 1 | 1.20 mV | 1.11 mV |
| 2 | 2.85 mV | 2.77 mV |
| 3 | 0.80 mV | 0.77 mV |
| 4 | 0.40 mV | 0.32 mV |

## Cause

The preamp input pair is sized for about 0.75 mV of sigma (W·L of 30 um^2 a device), and the latch offset, divided by the preamp gain of about 7, adds to it. At ff_hot the res_high_po loads are low and the pair runs hot, so the preamp gain falls and more of the latch offset reaches the input. The split between the pair and the latch has not been measured. You can measure it by running the bench with the mismatch of one block switched off at a time.

## Fix

Three preamp and lowpass variants were run on the schematic (`comparator_offset` with 16 samples, `comparator` with none).

| Variant | Sigma tt, ss_cold, ff_hot | resolved_1mv |
| --- | --- | --- |
| pair 4 fingers, lowpass 1.5 kOhm, 7.5 kOhm loads, 120 uA | 0.82, not run, 0.96 mV | 12 of 16 at ss_cold and ff_hot |
| pair 3 fingers, lowpass 2 kOhm, 7.5 kOhm loads, 120 uA | not run, not run, 1.06 mV | 16 of 16 at ss_cold and ff_hot |
| pair 4 fingers, lowpass 1.5 kOhm, 6 kOhm loads, 150 uA | 0.84, 0.74, 0.99 mV | 12 of 16 at ss_cold with the old 667 Ohm stand-in, 16 of 16 at every corner with 460 Ohm |

The third variant is kept. The doubled pair's drain capacitance lowers the preamp's output pole, so its loads were cut to 6 kOhm and its tail raised to 150 uA, which keeps the 0.45 V drop. Both comparator benches drove the chain from 667 Ohm, the loads of an earlier mixer. They now use 460 Ohm, the loads that the chain sees in mixer_top. The ff_hot sigma keeps only 1% of margin. A further step would raise the preamp gain, which cuts the latch's share.

## After the cascodes

The preamp later got cascodes to settle faster at the fast crossings (note on the comparator decisions at the fast crossings). With the cascodes alone, the row read 1.007 mV at ff_hot. With the mismatch of one block scaled away at a time, those 16 samples split into 0.83 mV from the preamp and 0.86 mV from the latch. Within the latch, the cross-coupled devices gave 0.58 mV and the input pair 0.48 mV. The preamp loads are therefore 2.85 um strips, and the cross-coupled devices have two fingers each.

| Corner | Sigma before | Sigma now |
| --- | --- | --- |
| tt | 0.84 mV | 0.76 mV |
| ss_cold | 0.74 mV | 0.71 mV |
| ff_hot | 0.99 mV | 0.90 mV |
