<!-- Made by scripts/crossings.py (make crossings), do not edit -->

# Figures at the corner crossings

Every figure is a transistor simulation, with mixer_core extracted from its drawn layout and every other block as its schematic. Each crossing was run as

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
| baseband_pole | 328.096 MHz (at least 300) (met) | 365.674 MHz (at least 300) (met) | 395.569 MHz (at least 300) (met) | 350.15 MHz (at least 300) (met) | 349.118 MHz (at least 300) (met) | 398.454 MHz (at least 300) (met) | 326.393 MHz (at least 300) (met) |
| bleed2_budget | 0.214671 mA (at least 0.2, at most 0.3) (met) | 0.292664 mA (at least 0.2, at most 0.3) (met) | 0.334568 mA (at least 0.2, at most 0.3) (missed) | 0.24741 mA (at least 0.2, at most 0.3) (met) | 0.233347 mA (at least 0.2, at most 0.3) (met) | 0.174674 mA (at least 0.2, at most 0.3) (missed) | 0.318739 mA (at least 0.2, at most 0.3) (missed) |
| cal_time | 81.3883 ns (at most 100) (met) | 81.3897 ns (at most 100) (met) | 81.3887 ns (at most 100) (met) | 81.3892 ns (at most 100) (met) | 81.3874 ns (at most 100) (met) | 81.3899 ns (at most 100) (met) | 81.3898 ns (at most 100) (met) |
| cm_loop_gain | 29.0389 dB (at least 26) (met) | 29.6668 dB (at least 26) (met) | 31.333 dB (at least 26) (met) | 28.0431 dB (at least 26) (met) | 30.9226 dB (at least 26) (met) | 26.1687 dB (at least 26) (met) | 32.203 dB (at least 26) (met) |
| cm_loop_stability | 75.7458 deg (at least 45) (met) | 72.9791 deg (at least 45) (met) | 63.2638 deg (at least 45) (met) | 71.902 deg (at least 45) (met) | 71.381 deg (at least 45) (met) | 75.281 deg (at least 45) (met) | 68.5712 deg (at least 45) (met) |
| cm_startup | 0.924 mV (at least -50, at most 50) (met) | 0.3415 mV (at least -50, at most 50) (met) | -0.413 mV (at least -50, at most 50) (met) | 0.145 mV (at least -50, at most 50) (met) | 1.133 mV (at least -50, at most 50) (met) | 1.4765 mV (at least -50, at most 50) (met) | 0.0475 mV (at least -50, at most 50) (met) |
| comparator_resolution | 16 (at least 16) (met) | 16 (at least 16) (met) | 16 (at least 16) (met) | 16 (at least 16) (met) | 16 (at least 16) (met) | 16 (at least 16) (met) | 12 (at least 16) (missed) |
| function | 7.19465 dB (at least 5) (met) | 7.74462 dB (at least 5) (met) | 8.64281 dB (at least 5) (met) | 8.11225 dB (at least 5) (met) | 8.00254 dB (at least 5) (met) | 6.80934 dB (at least 5) (met) | 8.92706 dB (at least 5) (met) |
| function_typical | 7.19465 dB (at least 5) (met) | 7.74462 dB (at least 5) (met) | 8.64281 dB (at least 5) (met) | 8.11225 dB (at least 5) (met) | 8.00254 dB (at least 5) (met) | 6.80934 dB (at least 5) (met) | 8.92706 dB (at least 5) (met) |
| gain_3432 | 6.76134 dB (at least 5) (met) | 7.36911 dB (at least 5) (met) | 8.3385 dB (at least 5) (met) | 7.74315 dB (at least 5) (met) | 7.59781 dB (at least 5) (met) | 6.12235 dB (at least 5) (met) | 8.93027 dB (at least 5) (met) |
| gain_3960 | 7.20027 dB (at least 5) (met) | 7.7484 dB (at least 5) (met) | 8.64794 dB (at least 5) (met) | 8.11623 dB (at least 5) (met) | 8.00868 dB (at least 5) (met) | 6.82193 dB (at least 5) (met) | 8.92914 dB (at least 5) (met) |
| gain_4488 | 6.94136 dB (at least 5) (met) | 7.42858 dB (at least 5) (met) | 8.28085 dB (at least 5) (met) | 7.79959 dB (at least 5) (met) | 7.72142 dB (at least 5) (met) | 6.87593 dB (at least 5) (met) | 8.07859 dB (at least 5) (met) |
| gain_spread | 0.438931 dB (at most 3) (met) | 0.379287 dB (at most 3) (met) | 0.367084 dB (at most 3) (met) | 0.373075 dB (at most 3) (met) | 0.410869 dB (at most 3) (met) | 0.753574 dB (at most 3) (met) | 0.851677 dB (at most 3) (met) |
| iref_headroom | 0.913295 V (at least 0.3) (met) | 0.949326 V (at least 0.3) (met) | 1.10972 V (at least 0.3) (met) | 1.04357 V (at least 0.3) (met) | 0.984865 V (at least 0.3) (met) | 0.875016 V (at least 0.3) (met) | 1.14888 V (at least 0.3) (met) |
| lo_isolation | 60.6929 dB (at least 40) (met) | 61.0383 dB (at least 40) (met) | 58.882 dB (at least 40) (met) | 60.3444 dB (at least 40) (met) | 59.9745 dB (at least 40) (met) | 59.1268 dB (at least 40) (met) | 60.7521 dB (at least 40) (met) |
| noise_figure | 19.90416 dB (at most 12) (missed) | 19.65389 dB (at most 12) (missed) | 19.01506 dB (at most 12) (missed) | 18.9554 dB (at most 12) (missed) | 19.04752 dB (at most 12) (missed) | 19.05462 dB (at most 12) (missed) | 19.18422 dB (at most 12) (missed) |
| offset_cal | -1.69643 mV (at least -8, at most 8) (met) | -1.39974 mV (at least -8, at most 8) (met) | -1.24811 mV (at least -8, at most 8) (met) | -1.49678 mV (at least -8, at most 8) (met) | -1.57051 mV (at least -8, at most 8) (met) | -1.37734 mV (at least -8, at most 8) (met) | -1.58085 mV (at least -8, at most 8) (met) |
| offset_cal_bit3 | -1.95074 mV (at least -8, at most 8) (met) | -1.58295 mV (at least -8, at most 8) (met) | -1.37188 mV (at least -8, at most 8) (met) | -1.68465 mV (at least -8, at most 8) (met) | -1.72943 mV (at least -8, at most 8) (met) | -1.63889 mV (at least -8, at most 8) (met) | -1.71502 mV (at least -8, at most 8) (met) |
| offset_cal_bit4 | -2.0906 mV (at least -8, at most 8) (met) | -1.66346 mV (at least -8, at most 8) (met) | -1.43109 mV (at least -8, at most 8) (met) | -1.79812 mV (at least -8, at most 8) (met) | -1.80197 mV (at least -8, at most 8) (met) | -1.79947 mV (at least -8, at most 8) (met) | -1.77653 mV (at least -8, at most 8) (met) |
| power | 10.4701 mW (at most 16) (met) | 10.9801 mW (at most 16) (met) | 12.5718 mW (at most 16) (met) | 11.1742 mW (at most 16) (met) | 11.495 mW (at most 16) (met) | 10.2454 mW (at most 16) (met) | 12.673 mW (at most 16) (met) |
| replica_step | 0 % (at most 10) (met) | 0 % (at most 10) (met) | 0 % (at most 10) (met) | 0 % (at most 10) (met) | 0 % (at most 10) (met) | 0 % (at most 10) (met) | 0 % (at most 10) (met) |
| s11 | -15.0545 dB (at most -6) (met) | -15.0236 dB (at most -6) (met) | -15.2878 dB (at most -6) (met) | -15.2018 dB (at most -6) (met) | -15.2177 dB (at most -6) (met) | -12.3689 dB (at most -6) (met) | -12.9515 dB (at most -6) (met) |
| saturation_margin | 108.006 mV (at least 50) (met) | 141.922 mV (at least 50) (met) | 190.597 mV (at least 50) (met) | 152.797 mV (at least 50) (met) | 158.172 mV (at least 50) (met) | 117.07 mV (at least 50) (met) | 199.797 mV (at least 50) (met) |
| search_directed | 0 (at most 0) (met) | 0 (at most 0) (met) | 0 (at most 0) (met) | 0 (at most 0) (met) | 0 (at most 0) (met) | 0 (at most 0) (met) | 0 (at most 0) (met) |
| settle_margin | 5.2469 ns (at least 4) (met) | 4.7887 ns (at least 4) (met) | 4.47141 ns (at least 4) (met) | 4.82725 ns (at least 4) (met) | 4.74943 ns (at least 4) (met) | 5.23806 ns (at least 4) (met) | 4.56665 ns (at least 4) (met) |
| trim_span | 70.1475 mV (at least 40) (met) | 64.6665 mV (at least 40) (met) | 62.5745 mV (at least 40) (met) | 66.5225 mV (at least 40) (met) | 67.906 mV (at least 40) (met) | 58.1195 mV (at least 40) (met) | 72.6735 mV (at least 40) (met) |

## Other figures

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | sf_typical | fs_typical | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|
| s11.iref_headroom_v | 0.91329 | 0.94933 | 1.1097 | 1.0436 | 0.98486 | 0.87502 | 1.1489 |
| stability.loop_dc_lo_db | none | none | none | none | none | none | none |
| stability.bleed2_lo_avg | 0.00021434 | 0.00029243 | 0.0003344 | 0.00024716 | 0.00023313 | 0.00015337 | 0.00031857 |
| stability.vcm_out_lo | 1.3114 | 1.3162 | 1.5121 | 1.4142 | 1.4116 | 1.3484 | 1.4631 |
| stability.sat_min_mv | 108.02 | 130.28 | 167.99 | 152.79 | 158.18 | 126 | 175.27 |
| trim.bleed2_ma | 0.21467 | 0.29266 | 0.33457 | 0.24741 | 0.23335 | 0.17467 | 0.31874 |
| trim.sat_min_mv | 108.01 | 141.92 | 190.6 | 152.8 | 158.17 | 117.07 | 199.8 |
| trim.reserve_mv | none | none | none | none | none | none | none |
| comparator.comparator_offset_mv | 0.05 | 0.1 | 0.1 | 0.05 | 0.1 | 0.05 | 0.05 |
| comparator.resolved_1mv | 16 | 16 | 16 | 16 | 16 | 16 | 12 |
| startup.startup_settle_ns | 112.61 | 104.03 | 102.01 | 108.07 | 109.08 | 107.56 | 112.11 |
| startup.v_iref | 0.7867 | 0.75067 | 0.79028 | 0.75643 | 0.81514 | 0.82498 | 0.75112 |
| system.settle_margin_ns | 5.2469 | 4.7887 | 4.4714 | 4.8273 | 4.7494 | 5.2381 | 4.5667 |
| system.done_after_code_ns | 9.9974 | 10.001 | 9.999 | 10.002 | 9.9987 | 9.9988 | 9.9997 |
