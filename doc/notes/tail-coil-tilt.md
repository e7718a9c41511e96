# Tail coils give little tilt

The plan expected the driver's current to fall by about 2.3 dB from 3.432 to 4.488 GHz, as it does with an omega_T*Ls match, and the tail coils to win back about 1.5 dB of it. With the shunt-terminated ladder the gate sees about the available amplitude in every band, and the transconductance into the quad tail is flat within 0.3 dB (7.2 to 7.6 mS per side at tt with 2 nH of degeneration, 8.4 to 9.2 mS with 1.3 nH). The 3.3 nH coil resonates with the driver-side capacitance far above the band, so it tilts the RF current up by only about 0.3 dB, and 6.5 nH gives 0.4 dB. The coil stays at 3.3 nH, and the gain bench decides whether the conversion gain needs more tilt.

## Drain MIM at the high capacitance corner

On the low-noise input each tail coil (7.5 nH) works against a MIM at the driver drain. With a 6.5 um MIM the gain spread was 0.83, 1.39 and 0.54 dB at tt, ss_cold and ff_hot, but 1.74 dB at ff, 85 C, 1.9 V with res and cap high, over the 1.5 dB margin row. The held-tail tilt (rf_tilt_db) stayed near 2.0 dB there, so the loss was past the held tails. Under the running quad the coil and the drain capacitance form a series path whose resonance sits just above 4.488 GHz. The high MIM corner pulls it toward the band, and the current reaching the quad at 4.488 GHz falls.

| MIM | Crossing or corner | Gain 3.432 / 3.960 / 4.488 GHz (dB) | Spread (dB) | rf_tilt_db |
|---|---|---|---|---|
| 6.5 um | ff_hot_high_rc | 13.77 / 13.16 / 12.02 | 1.74 | 1.99 |
| 7.5 um | ff_hot_high_rc | 13.68 / 12.73 / 11.00 | 2.68 | 1.19 |
| 7.5 um | tt | 13.63 / 13.21 / 12.05 | 1.57 | 1.68 |
| 5.5 um | ff_hot_high_rc | 13.62 / 13.17 / 12.43 | 1.20 | 2.15 |
| 5.5 um | tt | 13.23 / 13.16 / 12.73 | 0.49 | 2.12 |
| 5.5 um | ss_cold | 14.16 / 13.96 / 13.42 | 0.75 | 2.13 |
| 5.5 um | ff_hot | 12.37 / 12.49 / 12.10 | 0.39 | 1.92 |

The MIM is 5.5 um square. The figures are from `signoff sim signoff/majorband.toml gain --corner C --samples 0 -j 1` on the extracted core, and from the same command on the crossings configuration that `make crossings` writes. The held-tail tilt reads 1.92 dB at ff_hot (1.96 dB with the 6.5 um MIM in the sign-off run), just under the 2 dB that the low-noise input asked of the RF path alone, while the conversion gain itself is flatter at every corner.
