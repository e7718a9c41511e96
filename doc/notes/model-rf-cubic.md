# Model IIP3 with the tails held

## Failure

On the low-noise input the model's IIP3 at 3.960 GHz read -7.33 dBm at ss_cold on the extracted core, under the -5 dBm budget, while the transistor two-tone bench read -2.0 dBm there. At 4.488 GHz the model read -10.6 dBm. The RF path's third-order term at ss_cold was 0.755 A/V^3 at 3.960 GHz and 2.07 A/V^3 at 4.488 GHz, five and fifteen times those at tt, and it set the model's cubic.

## Cause

The RF deck took both terms with the quad tails held at their average. A held tail shorts the coil's far end, so the drain MIM and the coil form a tank at the driver drain that only the coil's own 18.6 Ohm damps, near 5 GHz with the drain capacitance. The drain swings far more than under the running quad, whose tail impedance damps the same tank, and the slow driver compresses on that swing. Fitting at -25 dBm instead of -20 dBm raised the figure from -8.4 to -7.3 dBm. Holding the tails through 100 Ohm cut the model's gain by 7 dB, because the quad's conversion is fitted from current injected at the tails and needs the short-circuit current as its linear term.

## Fix

The linear term still comes from the .ac with the tails held. The two-tone runs open the hold and run the LO at 0.4 V, and read the current in the tail coils across their series resistors. The cubic keeps its ratio to the linear term of that current (held_cubic in the fitting code). Half of the held current reaches the quad at 3.960 GHz (model_tail_ratio_3960 of 0.50 at ss_cold, 0.55 at tt). With `signoff sim signoff/majorband.toml model --corner C --samples 0` on the extracted core the model reads:

| Corner | iip3_dbm before | iip3_dbm after | model_agreement (dB) |
|---|---|---|---|
| tt | -2.54 | -2.79 | -0.62 |
| ss_cold | -7.33 | -3.21 | -0.71 |
| ff_hot | -0.88 | -2.87 | -0.59 |

The model stays under the transistor two-tone at every corner, because the driver's and the quad's cubic terms are still added in magnitude. The tail MIM fault still moves the agreement by 1.36 dB at tt.

## Linear term at the tone

The model sat 0.6 dB under the transistors at every corner. Its linear term came from the .ac at the band centre, while the gain check and the two tones sit 132 and 165 MHz above the LO, where the tail network has already lifted the RF current by about 0.5 dB (the held-tail current at the first tone was 1.05 to 1.06 times that at the centre). The .ac now runs at each band's first tone. With that change and the 5.5 um tail MIM (note on the tail coils' tilt), the same command gives:

| Corner | iip3_dbm | model_agreement (dB) | model_agreement_lo300 (dB) |
|---|---|---|---|
| tt | -2.65 | -0.05 | 0.01 |
| ss_cold | -3.50 | -0.08 | 0.03 |
| ff_hot | -2.48 | -0.05 | -0.01 |
