<!-- Made by scripts/crossings.py (make crossings), do not edit -->

# Figures at the corner crossings

Every figure is a transistor simulation, with mixer_core extracted from its drawn layout and every other block as its schematic. Each crossing was run as

```
signoff sim build/crossings/crossings.toml s11 baseband stability trim noise comparator startup gain two_tone system --corner ss_hot_low --samples 0 -j N --out build/crossings/ss_hot_low
signoff sim build/crossings/crossings.toml s11 baseband stability trim noise comparator startup gain two_tone system --corner ff_hot_low --samples 0 -j N --out build/crossings/ff_hot_low
signoff sim build/crossings/crossings.toml s11 baseband stability trim noise comparator startup gain two_tone system --corner ff_cold_high --samples 0 -j N --out build/crossings/ff_cold_high
signoff sim build/crossings/crossings.toml s11 baseband stability trim noise comparator startup gain two_tone system --corner sf_typical --samples 0 -j N --out build/crossings/sf_typical
signoff sim build/crossings/crossings.toml s11 baseband stability trim noise comparator startup gain two_tone system --corner fs_typical --samples 0 -j N --out build/crossings/fs_typical
signoff sim build/crossings/crossings.toml s11 baseband stability trim noise comparator startup gain two_tone system --corner ss_cold_low_rc --samples 0 -j N --out build/crossings/ss_cold_low_rc
signoff sim build/crossings/crossings.toml s11 baseband stability trim noise comparator startup gain two_tone system --corner ff_hot_high_rc --samples 0 -j N --out build/crossings/ff_hot_high_rc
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
| baseband_pole | 362.749 MHz (at least 300) (met) | 376.935 MHz (at least 300) (met) | 402.054 MHz (at least 300) (met) | 378.555 MHz (at least 300) (met) | 379.606 MHz (at least 300) (met) | 440.493 MHz (at least 300) (met) | 336.577 MHz (at least 300) (met) |
| bleed2_budget | 0.228699 mA (at least 0.2, at most 0.3) (met) | 0.2483 mA (at least 0.2, at most 0.3) (met) | 0.27484 mA (at least 0.2, at most 0.3) (met) | 0.245609 mA (at least 0.2, at most 0.3) (met) | 0.242264 mA (at least 0.2, at most 0.3) (met) | 0.213323 mA (at least 0.2, at most 0.3) (met) | 0.276931 mA (at least 0.2, at most 0.3) (met) |
| cal_time | 81.4215 ns (at most 100) (met) | 81.4193 ns (at most 100) (met) | 81.42 ns (at most 100) (met) | 81.4195 ns (at most 100) (met) | 81.4213 ns (at most 100) (met) | 81.4204 ns (at most 100) (met) | 81.4214 ns (at most 100) (met) |
| cm_loop_gain | 36.6349 dB (at least 26) (met) | 37.3377 dB (at least 26) (met) | 38.9386 dB (at least 26) (met) | 35.5399 dB (at least 26) (met) | 38.6992 dB (at least 26) (met) | 31.2799 dB (at least 26) (met) | 39.8203 dB (at least 26) (met) |
| cm_loop_gain_margin | 36.6349 dB (at least 29) (met) | 37.3377 dB (at least 29) (met) | 38.9386 dB (at least 29) (met) | 35.5399 dB (at least 29) (met) | 38.6992 dB (at least 29) (met) | 31.2799 dB (at least 29) (met) | 39.8203 dB (at least 29) (met) |
| cm_loop_stability | 61.72 deg (at least 45) (met) | 60.7596 deg (at least 45) (met) | 55.6784 deg (at least 45) (met) | 60.7637 deg (at least 45) (met) | 58.6939 deg (at least 45) (met) | 66.1462 deg (at least 45) (met) | 57.9067 deg (at least 45) (met) |
| cm_startup | 0.545 mV (at least -50, at most 50) (met) | 0.848 mV (at least -50, at most 50) (met) | 0.4355 mV (at least -50, at most 50) (met) | 0.341 mV (at least -50, at most 50) (met) | 0.6645 mV (at least -50, at most 50) (met) | 0.556 mV (at least -50, at most 50) (met) | 0.641 mV (at least -50, at most 50) (met) |
| comparator_resolution | 16 (at least 16) (met) | 16 (at least 16) (met) | 16 (at least 16) (met) | 16 (at least 16) (met) | 16 (at least 16) (met) | 16 (at least 16) (met) | 16 (at least 16) (met) |
| function | 12.2414 dB (at least 5) (met) | 12.8005 dB (at least 5) (met) | 14.1529 dB (at least 5) (met) | 13.3359 dB (at least 5) (met) | 13.1614 dB (at least 5) (met) | 12.9463 dB (at least 5) (met) | 13.2697 dB (at least 5) (met) |
| function_typical | 12.2414 dB (at least 5) (met) | 12.8005 dB (at least 5) (met) | 14.1529 dB (at least 5) (met) | 13.3359 dB (at least 5) (met) | 13.1614 dB (at least 5) (met) | 12.9463 dB (at least 5) (met) | 13.2697 dB (at least 5) (met) |
| gain_3432 | 12.2563 dB (at least 5) (met) | 12.9803 dB (at least 5) (met) | 14.1868 dB (at least 5) (met) | 13.4138 dB (at least 5) (met) | 13.2281 dB (at least 5) (met) | 12.6015 dB (at least 5) (met) | 13.7389 dB (at least 5) (met) |
| gain_3960 | 12.2554 dB (at least 5) (met) | 12.8113 dB (at least 5) (met) | 14.1647 dB (at least 5) (met) | 13.3491 dB (at least 5) (met) | 13.1742 dB (at least 5) (met) | 12.9637 dB (at least 5) (met) | 13.2799 dB (at least 5) (met) |
| gain_4488 | 11.8772 dB (at least 5) (met) | 12.2894 dB (at least 5) (met) | 13.7514 dB (at least 5) (met) | 12.9261 dB (at least 5) (met) | 12.7496 dB (at least 5) (met) | 12.768 dB (at least 5) (met) | 12.5332 dB (at least 5) (met) |
| gain_margin_3432 | 12.2563 dB (at least 8) (met) | 12.9803 dB (at least 8) (met) | 14.1868 dB (at least 8) (met) | 13.4138 dB (at least 8) (met) | 13.2281 dB (at least 8) (met) | 12.6015 dB (at least 8) (met) | 13.7389 dB (at least 8) (met) |
| gain_margin_3960 | 12.2554 dB (at least 8) (met) | 12.8113 dB (at least 8) (met) | 14.1647 dB (at least 8) (met) | 13.3491 dB (at least 8) (met) | 13.1742 dB (at least 8) (met) | 12.9637 dB (at least 8) (met) | 13.2799 dB (at least 8) (met) |
| gain_margin_4488 | 11.8772 dB (at least 8) (met) | 12.2894 dB (at least 8) (met) | 13.7514 dB (at least 8) (met) | 12.9261 dB (at least 8) (met) | 12.7496 dB (at least 8) (met) | 12.768 dB (at least 8) (met) | 12.5332 dB (at least 8) (met) |
| gain_spread | 0.379078 dB (at most 3) (met) | 0.690843 dB (at most 3) (met) | 0.435442 dB (at most 3) (met) | 0.487647 dB (at most 3) (met) | 0.478481 dB (at most 3) (met) | 0.362235 dB (at most 3) (met) | 1.20574 dB (at most 3) (met) |
| gain_spread_margin | 0.379078 dB (at most 1.5) (met) | 0.690843 dB (at most 1.5) (met) | 0.435442 dB (at most 1.5) (met) | 0.487647 dB (at most 1.5) (met) | 0.478481 dB (at most 1.5) (met) | 0.362235 dB (at most 1.5) (met) | 1.20574 dB (at most 1.5) (met) |
| iip3_transistors | -2.73826 dBm (at least -5) (met) | -1.40354 dBm (at least -5) (met) | -0.215768 dBm (at least -5) (met) | -0.867638 dBm (at least -5) (met) | -1.47905 dBm (at least -5) (met) | -3.86476 dBm (at least -5) (met) | -0.187973 dBm (at least -5) (met) |
| iref_headroom | 0.913295 V (at least 0.3) (met) | 0.949326 V (at least 0.3) (met) | 1.10972 V (at least 0.3) (met) | 1.04357 V (at least 0.3) (met) | 0.984865 V (at least 0.3) (met) | 0.875016 V (at least 0.3) (met) | 1.14888 V (at least 0.3) (met) |
| lo_isolation | 63.1176 dB (at least 40) (met) | 63.131 dB (at least 40) (met) | 61.8934 dB (at least 40) (met) | 62.3771 dB (at least 40) (met) | 62.4445 dB (at least 40) (met) | 62.2557 dB (at least 40) (met) | 62.7778 dB (at least 40) (met) |
| noise_figure | 9.31379 dB (at most 12) (met) | 8.75504 dB (at most 12) (met) | 6.8678 dB (at most 12) (met) | 7.98429 dB (at most 12) (met) | 8.10414 dB (at most 12) (met) | 7.01036 dB (at most 12) (met) | 9.04849 dB (at most 12) (met) |
| offset_cal | 0.639541 mV (at least -8, at most 8) (met) | 0.596567 mV (at least -8, at most 8) (met) | 0.650018 mV (at least -8, at most 8) (met) | 0.601668 mV (at least -8, at most 8) (met) | 0.619473 mV (at least -8, at most 8) (met) | 0.563971 mV (at least -8, at most 8) (met) | 0.642627 mV (at least -8, at most 8) (met) |
| offset_cal_bit3 | 0.264507 mV (at least -8, at most 8) (met) | 0.0978026 mV (at least -8, at most 8) (met) | 0.375148 mV (at least -8, at most 8) (met) | 0.3768 mV (at least -8, at most 8) (met) | 0.298804 mV (at least -8, at most 8) (met) | 0.111858 mV (at least -8, at most 8) (met) | 0.0883115 mV (at least -8, at most 8) (met) |
| offset_cal_bit4 | 0.150674 mV (at least -8, at most 8) (met) | 0.415051 mV (at least -8, at most 8) (met) | 0.800467 mV (at least -8, at most 8) (met) | 0.289286 mV (at least -8, at most 8) (met) | 0.733349 mV (at least -8, at most 8) (met) | 0.401923 mV (at least -8, at most 8) (met) | 0.403373 mV (at least -8, at most 8) (met) |
| output_swing | 196.872 mV (at least 150) (met) | 216.849 mV (at least 150) (met) | 233.441 mV (at least 150) (met) | 208.087 mV (at least 150) (met) | 217.148 mV (at least 150) (met) | 154.781 mV (at least 150) (met) | 276.528 mV (at least 150) (met) |
| pole_margin | 362.749 MHz (at least 330) (met) | 376.935 MHz (at least 330) (met) | 402.054 MHz (at least 330) (met) | 378.555 MHz (at least 330) (met) | 379.606 MHz (at least 330) (met) | 440.493 MHz (at least 330) (met) | 336.577 MHz (at least 330) (met) |
| power | 8.2922 mW (at most 16) (met) | 8.3847 mW (at most 16) (met) | 9.5019 mW (at most 16) (met) | 8.82826 mW (at most 16) (met) | 8.91248 mW (at most 16) (met) | 8.21513 mW (at most 16) (met) | 9.56506 mW (at most 16) (met) |
| power_margin | 8.2922 mW (at most 14) (met) | 8.3847 mW (at most 14) (met) | 9.5019 mW (at most 14) (met) | 8.82826 mW (at most 14) (met) | 8.91248 mW (at most 14) (met) | 8.21513 mW (at most 14) (met) | 9.56506 mW (at most 14) (met) |
| replica_step | 0 % (at most 10) (met) | 0 % (at most 10) (met) | 0 % (at most 10) (met) | 0 % (at most 10) (met) | 0 % (at most 10) (met) | 0 % (at most 10) (met) | 0 % (at most 10) (met) |
| rf_current_ratio | 0.3919425 (at most 0.6) (met) | 0.4441054 (at most 0.6) (met) | 0.5154713 (at most 0.6) (met) | 0.4575167 (at most 0.6) (met) | 0.4525923 (at most 0.6) (met) | 0.4830587 (at most 0.6) (met) | 0.4400745 (at most 0.6) (met) |
| s11 | -9.87083 dB (at most -6) (met) | -10.963 dB (at most -6) (met) | -11.6801 dB (at most -6) (met) | -11.1777 dB (at most -6) (met) | -10.8985 dB (at most -6) (met) | -10.0662 dB (at most -6) (met) | -11.985 dB (at most -6) (met) |
| s11_margin | -9.87083 dB (at most -9) (met) | -10.963 dB (at most -9) (met) | -11.6801 dB (at most -9) (met) | -11.1777 dB (at most -9) (met) | -10.8985 dB (at most -9) (met) | -10.0662 dB (at most -9) (met) | -11.985 dB (at most -9) (met) |
| saturation_margin | 122.402 mV (at least 50) (met) | 152.402 mV (at least 50) (met) | 188.278 mV (at least 50) (met) | 142.109 mV (at least 50) (met) | 187.303 mV (at least 50) (met) | 81.906 mV (at least 50) (met) | 245.927 mV (at least 50) (met) |
| search_directed | 0 (at most 0) (met) | 0 (at most 0) (met) | 1 (at most 0) (missed) | 0 (at most 0) (met) | 0 (at most 0) (met) | 0 (at most 0) (met) | 0 (at most 0) (met) |
| settle_margin | 5.21512 ns (at least 4) (met) | 4.7582 ns (at least 4) (met) | 4.43968 ns (at least 4) (met) | 4.79953 ns (at least 4) (met) | 4.71901 ns (at least 4) (met) | 5.20622 ns (at least 4) (met) | 4.53799 ns (at least 4) (met) |
| trim_span | 56.643 mV (at least 40) (met) | 52.333 mV (at least 40) (met) | 51.215 mV (at least 40) (met) | 53.6355 mV (at least 40) (met) | 54.5805 mV (at least 40) (met) | 47.2355 mV (at least 40) (met) | 57.817 mV (at least 40) (met) |

## Other figures

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | sf_typical | fs_typical | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|
| s11.iref_headroom_v | 0.91329 | 0.94933 | 1.1097 | 1.0436 | 0.98486 | 0.87502 | 1.1489 |
| stability.loop_dc_lo_db | 36.635 | 37.338 | 38.939 | 35.54 | 38.699 | 31.28 | 39.82 |
| stability.bleed2_lo_avg | 0.00023042 | 0.00025008 | 0.00027422 | 0.000246 | 0.00024282 | 0.0002132 | 0.00027828 |
| stability.vcm_out_lo | 1.2891 | 1.2858 | 1.5035 | 1.3966 | 1.3968 | 1.3655 | 1.4258 |
| stability.sat_min_mv | 122.8 | 152.81 | 188.39 | 141.71 | 187.46 | 81.788 | 246.32 |
| trim.bleed2_ma | 0.2287 | 0.2483 | 0.27484 | 0.24561 | 0.24226 | 0.21332 | 0.27693 |
| trim.sat_min_mv | 122.4 | 152.4 | 188.28 | 142.11 | 187.3 | 81.906 | 245.93 |
| trim.sat_output_mv | 196.87 | 216.85 | 233.44 | 208.09 | 217.15 | 154.78 | 276.53 |
| trim.reserve_mv | 55.549 | 51.338 | 50.316 | 52.595 | 53.543 | 46.339 | 56.718 |
| gain.rf_tilt_db | 1.912 | 1.9201 | 2.0853 | 2.1387 | 2.0807 | 1.8832 | 2.1519 |
| gain.gm_drive_3432_ms | 16.131 | 18.458 | 20.974 | 18.454 | 18.228 | 19.684 | 17.95 |
| gain.gm_drive_4488_ms | 13.587 | 15.564 | 17.971 | 15.527 | 15.384 | 17.747 | 14.481 |
| comparator.comparator_offset_mv | 0.05 | 0.1 | 0.1 | 0.05 | 0.1 | 0.05 | 0.05 |
| comparator.resolved_1mv | 16 | 16 | 16 | 16 | 16 | 16 | 16 |
| startup.startup_settle_ns | 149.48 | 144.94 | 145.94 | 140.39 | 149.99 | 129.28 | 167.16 |
| startup.v_iref | 0.7867 | 0.75067 | 0.79028 | 0.75643 | 0.81514 | 0.82498 | 0.75112 |
| system.settle_margin_ns | 5.2151 | 4.7582 | 4.4397 | 4.7995 | 4.719 | 5.2062 | 4.538 |
| system.done_after_code_ns | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
