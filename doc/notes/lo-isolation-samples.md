# LO isolation over mismatch samples

LO-to-baseband isolation is met at the nominal corners by about 22 dB, but falls on mismatch samples. The first record on the low-noise input read 39.0, 38.4 and 39.0 dB worst of 16 samples at tt, ss_cold and ff_hot, under the 40 dB stretch figure.

## Cause

The LO switches each tail's DC current between the outputs, and a double-balanced quad cancels the LO fundamental only while the two tail currents are equal. Their difference comes from the threshold mismatch of the driver and bleed-1 devices, both at L = 0.15. On the 16 tt samples of the final record the isolation follows that difference closely:

| Sample | Tail current difference (uA) | Isolation (dB) |
|---|---|---|
| 7 | -56.2 | 44.6 |
| 5 | 55.8 | 45.7 |
| 1 | 44.5 | 47.6 |
| 15 | -34.2 | 48.7 |
| 11 | -29.0 | 49.7 |
| 2 | 9.6 | 61.2 |
| 6 | 0.7 | 62.6 |

The difference is the DC current in the two tail coils at the operating point of each sample's gain deck, read with ngspice in its hsa mode as the sign-off runs it (without that mode ngspice draws other mismatch, which gave no correlation in a first try). About 80 Ohm turns the difference into LO at the output (with about 0.76 V of differential LO at the port), so 40 dB needs a difference of about 95 uA, three times the 31 uA sigma of these samples.

## Result

The final record (`make records-isolation` steps, records/lo_isolation.csv) reads 44.6, 44.2 and 44.5 dB worst at tt, ss_cold and ff_hot, with medians of 54.1, 53.2 and 55.0 dB. The samples are not the dies of the first record, because the cascodes added to the preamp change the order in which the netlist draws its mismatch. A larger driver and bleed 1 would cut the sigma further at the cost of drain capacitance at dp.
