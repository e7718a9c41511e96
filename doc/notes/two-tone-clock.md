# Calibration clock in the two-tone bench

## Failure

The first two-tone runs on transistors kept the 10 ns calibration clock running, as the gain bench does. The IIP3 at tt then moved between 4.82 and 5.00 dBm with the start of the 30.3 ns window, and the 198 MHz product by 12%.

## Cause

The clock's 100 MHz is not on the 33 MHz grid of the tones, so no whole number of tone periods holds a whole number of clock periods. The comparator's kick onto the outputs at 100 and 200 MHz lies 1 and 2 MHz from the IM3 products at 99 and 198 MHz and leaks into their bins.

## Fix

The two-tone bench holds the clock low through 50 Ohm. The IIP3 at tt then reads 4.90 to 4.92 dBm for every window start from 10 ns after the tones to 91 ns after them. The bench settles for half a tone period (15.2 ns) and transforms the next whole period, which agrees within 0.01 dB with later windows.
