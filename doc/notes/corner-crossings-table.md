<!-- Made by scripts/crossings.py (make crossings), do not edit -->

# Figures at the corner crossings

Every figure is a transistor simulation of the schematic. Each crossing was run as

```
signoff sim build/crossings/crossings.toml s11 baseband stability trim noise comparator startup gain system --corner ss_hot_low --samples 0 -j N --out build/crossings/ss_hot_low
signoff sim build/crossings/crossings.toml s11 baseband stability trim noise comparator startup gain system --corner ff_hot_low --samples 0 -j N --out build/crossings/ff_hot_low
signoff sim build/crossings/crossings.toml s11 baseband stability trim noise comparator startup gain system --corner ff_cold_high --samples 0 -j N --out build/crossings/ff_cold_high
signoff sim build/crossings/crossings.toml s11 baseband stability trim noise comparator startup gain system --corner sf_typical --samples 0 -j N --out build/crossings/sf_typical
signoff sim build/crossings/crossings.toml s11 baseband stability trim noise comparator startup gain system --corner fs_typical --samples 0 -j N --out build/crossings/fs_typical
signoff sim build/crossings/crossings.toml s11 baseband stability trim noise comparator startup gain system --corner ss_cold_low_rc --samples 0 -j N --out build/crossings/ss_cold_low_rc
signoff sim build/crossings/crossings.toml s11 baseband stability trim noise comparator startup gain system --corner ff_hot_high_rc --samples 0 -j N --out build/crossings/ff_hot_high_rc
```

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_hot_low | ss | 1.7 V | 85 C | typical |
| ff_hot_low | ff | 1.7 V | 85 C | typical |
| ff_cold_high | ff | 1.9 V | -40 C | typical |
| sf_typical | sf | 1.8 V | 27 C | typical |
| fs_typical | fs | 1.8 V | 27 C | typical |
| ss_cold_low_rc | ss | 1.7 V | -40 C | low |
| ff_hot_high_rc | ff | 1.9 V | 85 C | high |

## Rows

| Row | ss_hot_low | ff_hot_low | ff_cold_high | sf_typical | fs_typical | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|
| baseband_pole | 343.999 MHz (at least 300) (met) | 382.342 MHz (at least 300) (met) | 413.95 MHz (at least 300) (met) | 362.707 MHz (at least 300) (met) | 370.217 MHz (at least 300) (met) | 413.567 MHz (at least 300) (met) | 343.18 MHz (at least 300) (met) |
| bleed2_budget | 0.236614 mA (at least 0.2, at most 0.3) (met) | 0.29038 mA (at least 0.2, at most 0.3) (met) | 0.332768 mA (at least 0.2, at most 0.3) (missed) | 0.226021 mA (at least 0.2, at most 0.3) (met) | 0.282978 mA (at least 0.2, at most 0.3) (met) | 0.204982 mA (at least 0.2, at most 0.3) (met) | 0.314794 mA (at least 0.2, at most 0.3) (missed) |
| cal_time | 81.3906 ns (at most 100) (met) | 81.3881 ns (at most 100) (met) | 81.3875 ns (at most 100) (met) | 81.3881 ns (at most 100) (met) | 81.3901 ns (at most 100) (met) | 81.3886 ns (at most 100) (met) | 81.3887 ns (at most 100) (met) |
| cm_loop_gain | 30.0389 dB (at least 26) (met) | 30.3681 dB (at least 26) (met) | 32.1296 dB (at least 26) (met) | 28.9947 dB (at least 26) (met) | 32.1762 dB (at least 26) (met) | 27.2895 dB (at least 26) (met) | 32.8154 dB (at least 26) (met) |
| cm_loop_stability | 73.8198 deg (at least 45) (met) | 71.8006 deg (at least 45) (met) | 61.4302 deg (at least 45) (met) | 71.1408 deg (at least 45) (met) | 68.2385 deg (at least 45) (met) | 72.371 deg (at least 45) (met) | 67.3682 deg (at least 45) (met) |
| cm_startup | 0.4865 mV (at least -50, at most 50) (met) | 0.3915 mV (at least -50, at most 50) (met) | -0.357 mV (at least -50, at most 50) (met) | 0.725 mV (at least -50, at most 50) (met) | 0.311 mV (at least -50, at most 50) (met) | 0.784 mV (at least -50, at most 50) (met) | 0.128 mV (at least -50, at most 50) (met) |
| function | 7.90851 dB (at least 5) (met) | 8.38497 dB (at least 5) (met) | 9.22263 dB (at least 5) (met) | 8.80948 dB (at least 5) (met) | 8.56776 dB (at least 5) (met) | 7.4192 dB (at least 5) (met) | 9.57113 dB (at least 5) (met) |
| function_typical | 7.90851 dB (at least 5) (met) | 8.38497 dB (at least 5) (met) | 9.22263 dB (at least 5) (met) | 8.80948 dB (at least 5) (met) | 8.56776 dB (at least 5) (met) | 7.4192 dB (at least 5) (met) | 9.57113 dB (at least 5) (met) |
| gain_3432 | 7.51724 dB (at least 5) (met) | 8.00993 dB (at least 5) (met) | 8.93652 dB (at least 5) (met) | 8.45355 dB (at least 5) (met) | 8.20482 dB (at least 5) (met) | 6.81774 dB (at least 5) (met) | 9.56506 dB (at least 5) (met) |
| gain_3960 | 7.91275 dB (at least 5) (met) | 8.3876 dB (at least 5) (met) | 9.22683 dB (at least 5) (met) | 8.81259 dB (at least 5) (met) | 8.5721 dB (at least 5) (met) | 7.42537 dB (at least 5) (met) | 9.57208 dB (at least 5) (met) |
| gain_4488 | 7.59344 dB (at least 5) (met) | 8.01264 dB (at least 5) (met) | 8.78283 dB (at least 5) (met) | 8.42464 dB (at least 5) (met) | 8.23296 dB (at least 5) (met) | 7.3927 dB (at least 5) (met) | 8.68259 dB (at least 5) (met) |
| gain_spread | 0.395511 dB (at most 3) (met) | 0.377665 dB (at most 3) (met) | 0.443993 dB (at most 3) (met) | 0.387948 dB (at most 3) (met) | 0.367285 dB (at most 3) (met) | 0.607631 dB (at most 3) (met) | 0.889492 dB (at most 3) (met) |
| iref_headroom | 0.913763 V (at least 0.3) (met) | 0.948859 V (at least 0.3) (met) | 1.10926 V (at least 0.3) (met) | 1.04272 V (at least 0.3) (met) | 0.985714 V (at least 0.3) (met) | 0.875475 V (at least 0.3) (met) | 1.14841 V (at least 0.3) (met) |
| lo_isolation | 122.655 dB (at least 40) (met) | 125.822 dB (at least 40) (met) | 129.389 dB (at least 40) (met) | 126.061 dB (at least 40) (met) | 127.068 dB (at least 40) (met) | 121.737 dB (at least 40) (met) | 126.386 dB (at least 40) (met) |
| noise_figure | 19.82253 dB (at most 12) (missed) | 19.60525 dB (at most 12) (missed) | 18.9733 dB (at most 12) (missed) | 18.79457 dB (at most 12) (missed) | 19.15661 dB (at most 12) (missed) | 19.02683 dB (at most 12) (missed) | 19.06743 dB (at most 12) (missed) |
| offset_cal | -1.24116 mV (at least -8, at most 8) (met) | -1.0409 mV (at least -8, at most 8) (met) | -0.999815 mV (at least -8, at most 8) (met) | -1.38449 mV (at least -8, at most 8) (met) | -0.895593 mV (at least -8, at most 8) (met) | -1.05632 mV (at least -8, at most 8) (met) | -1.1723 mV (at least -8, at most 8) (met) |
| offset_cal_bit3 | -1.2193 mV (at least -8, at most 8) (met) | -1.56675 mV (at least -8, at most 8) (met) | -1.53926 mV (at least -8, at most 8) (met) | -1.99828 mV (at least -8, at most 8) (met) | -0.178548 mV (at least -8, at most 8) (met) | -1.01605 mV (at least -8, at most 8) (met) | -1.69019 mV (at least -8, at most 8) (met) |
| offset_cal_bit4 | -1.20156 mV (at least -8, at most 8) (met) | -1.76549 mV (at least -8, at most 8) (met) | -1.7415 mV (at least -8, at most 8) (met) | -2.34397 mV (at least -8, at most 8) (met) | -1.79817 mV (at least -8, at most 8) (met) | -0.997058 mV (at least -8, at most 8) (met) | -1.88369 mV (at least -8, at most 8) (met) |
| power | 10.5616 mW (at most 16) (met) | 10.8759 mW (at most 16) (met) | 12.4225 mW (at most 16) (met) | 11.3445 mW (at most 16) (met) | 11.3406 mW (at most 16) (met) | 10.3523 mW (at most 16) (met) | 12.553 mW (at most 16) (met) |
| replica_step | 0 % (at most 10) (met) | 0 % (at most 10) (met) | 0 % (at most 10) (met) | 0 % (at most 10) (met) | 0 % (at most 10) (met) | 0 % (at most 10) (met) | 0 % (at most 10) (met) |
| s11 | -15.1237 dB (at most -6) (met) | -15.0959 dB (at most -6) (met) | -15.3066 dB (at most -6) (met) | -15.2582 dB (at most -6) (met) | -15.2484 dB (at most -6) (met) | -12.4 dB (at most -6) (met) | -12.8245 dB (at most -6) (met) |
| saturation_margin | 98.8308 mV (at least 50) (met) | 129.416 mV (at least 50) (met) | 204.255 mV (at least 50) (met) | 166.552 mV (at least 50) (met) | 150.262 mV (at least 50) (met) | 122.545 mV (at least 50) (met) | 215.642 mV (at least 50) (met) |
| search_directed | 0 (at most 0) (met) | 0 (at most 0) (met) | 0 (at most 0) (met) | 1 (at most 0) (missed) | 1 (at most 0) (missed) | 0 (at most 0) (met) | 0 (at most 0) (met) |
| settle_margin | 5.28123 ns (at least 4) (met) | 4.81513 ns (at least 4) (met) | 4.49261 ns (at least 4) (met) | 4.86529 ns (at least 4) (met) | 4.76771 ns (at least 4) (met) | 5.29375 ns (at least 4) (met) | 4.58777 ns (at least 4) (met) |
| trim_span | 74.423 mV (at least 40) (met) | 69.541 mV (at least 40) (met) | 67.35 mV (at least 40) (met) | 72.1595 mV (at least 40) (met) | 71.319 mV (at least 40) (met) | 62.036 mV (at least 40) (met) | 78.022 mV (at least 40) (met) |

## Other figures

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | sf_typical | fs_typical | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|
| s11.iref_headroom_v | 0.91376 | 0.94886 | 1.1093 | 1.0427 | 0.98571 | 0.87548 | 1.1484 |
| stability.loop_dc_lo_db | none | none | none | none | none | none | none |
| stability.bleed2_lo_avg | 0.00023628 | 0.00029013 | 0.00033257 | 0.00022575 | 0.00028273 | 0.00020465 | 0.0003146 |
| stability.vcm_out_lo | 1.2956 | 1.2985 | 1.4942 | 1.396 | 1.3968 | 1.3479 | 1.443 |
| stability.sat_min_mv | 98.838 | 129.42 | 186.88 | 166.54 | 150.26 | 122.56 | 197.25 |
| trim.bleed2_ma | 0.23661 | 0.29038 | 0.33277 | 0.22602 | 0.28298 | 0.20498 | 0.31479 |
| trim.sat_min_mv | 98.831 | 129.42 | 204.25 | 166.55 | 150.26 | 122.55 | 215.64 |
| trim.reserve_mv | none | none | none | none | none | none | none |
| comparator.comparator_offset_mv | 0.05 | 0.1 | 0.1 | 0.05 | 0.1 | 0.05 | 0.05 |
| comparator.resolved_1mv | 16 | 16 | 16 | 16 | 16 | 16 | 12 |
| startup.startup_settle_ns | 109.08 | 103.02 | 101 | 109.08 | 104.53 | 103.02 | 111.1 |
| startup.v_iref | 0.78624 | 0.75114 | 0.79073 | 0.75728 | 0.81429 | 0.82452 | 0.75159 |
| system.settle_margin_ns | 5.2812 | 4.8151 | 4.4926 | 4.8653 | 4.7677 | 5.2938 | 4.5878 |
| system.done_after_code_ns | 10.002 | 9.9978 | 9.998 | 9.9979 | 10.001 | 9.9977 | 10.001 |
