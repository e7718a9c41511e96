<!-- Made by scripts/crossings.py (make crossings), do not edit -->

# Figures at the corner crossings

Every figure is a transistor simulation, with mixer_core extracted from its drawn layout and every other block as its schematic. Each crossing was run as

```
signoff sim build/crossings/crossings.toml s11 baseband stability trim noise comparator startup gain two_tone --corner ss_hot_low --samples 0 -j N --out build/crossings/ss_hot_low
signoff sim build/crossings/crossings.toml s11 baseband stability trim noise comparator startup gain two_tone --corner ff_hot_low --samples 0 -j N --out build/crossings/ff_hot_low
signoff sim build/crossings/crossings.toml s11 baseband stability trim noise comparator startup gain two_tone --corner ff_cold_high --samples 0 -j N --out build/crossings/ff_cold_high
signoff sim build/crossings/crossings.toml s11 baseband stability trim noise comparator startup gain two_tone --corner sf_typical --samples 0 -j N --out build/crossings/sf_typical
signoff sim build/crossings/crossings.toml s11 baseband stability trim noise comparator startup gain two_tone --corner fs_typical --samples 0 -j N --out build/crossings/fs_typical
signoff sim build/crossings/crossings.toml s11 baseband stability trim noise comparator startup gain two_tone --corner ss_cold_low_rc --samples 0 -j N --out build/crossings/ss_cold_low_rc
signoff sim build/crossings/crossings.toml s11 baseband stability trim noise comparator startup gain two_tone --corner ff_hot_high_rc --samples 0 -j N --out build/crossings/ff_hot_high_rc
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
| baseband_pole | 362.433 MHz (at least 300) (met) | 379.176 MHz (at least 300) (met) | 401.757 MHz (at least 300) (met) | 376.534 MHz (at least 300) (met) | 379.256 MHz (at least 300) (met) | 437.375 MHz (at least 300) (met) | 338.843 MHz (at least 300) (met) |
| bleed2_budget | 0.243729 mA (at least 0.2, at most 0.3) (met) | 0.293354 mA (at least 0.2, at most 0.3) (met) | 0.280524 mA (at least 0.2, at most 0.3) (met) | 0.249316 mA (at least 0.2, at most 0.3) (met) | 0.24153 mA (at least 0.2, at most 0.3) (met) | 0.164714 mA (at least 0.2, at most 0.3) (missed) | 0.323567 mA (at least 0.2, at most 0.3) (missed) |
| cm_loop_gain | 31.5172 dB (at least 26) (met) | 32.1432 dB (at least 26) (met) | 33.739 dB (at least 26) (met) | 30.3279 dB (at least 26) (met) | 33.3673 dB (at least 26) (met) | 27.6647 dB (at least 26) (met) | 34.8046 dB (at least 26) (met) |
| cm_loop_gain_margin | 31.5172 dB (at least 29) (met) | 32.1432 dB (at least 29) (met) | 33.739 dB (at least 29) (met) | 30.3279 dB (at least 29) (met) | 33.3673 dB (at least 29) (met) | 27.6647 dB (at least 29) (missed) | 34.8046 dB (at least 29) (met) |
| cm_loop_stability | 65.42 deg (at least 45) (met) | 62.1271 deg (at least 45) (met) | 52.6553 deg (at least 45) (met) | 61.0016 deg (at least 45) (met) | 60.7581 deg (at least 45) (met) | 65.67 deg (at least 45) (met) | 56.7884 deg (at least 45) (met) |
| cm_startup | 1.4855 mV (at least -50, at most 50) (met) | 1.5985 mV (at least -50, at most 50) (met) | 1.3065 mV (at least -50, at most 50) (met) | 1.583 mV (at least -50, at most 50) (met) | 1.6365 mV (at least -50, at most 50) (met) | 2.7625 mV (at least -50, at most 50) (met) | 1.198 mV (at least -50, at most 50) (met) |
| comparator_resolution | 16 (at least 16) (met) | 16 (at least 16) (met) | 12 (at least 16) (missed) | 16 (at least 16) (met) | 16 (at least 16) (met) | 16 (at least 16) (met) | 12 (at least 16) (missed) |
| gain_3432 | 12.4656 dB (at least 5) (met) | 13.0849 dB (at least 5) (met) | 14.4288 dB (at least 5) (met) | 13.5803 dB (at least 5) (met) | 13.4061 dB (at least 5) (met) | 12.9803 dB (at least 5) (met) | 13.7654 dB (at least 5) (met) |
| gain_3960 | 12.3208 dB (at least 5) (met) | 12.8273 dB (at least 5) (met) | 14.3636 dB (at least 5) (met) | 13.4337 dB (at least 5) (met) | 13.2518 dB (at least 5) (met) | 13.3055 dB (at least 5) (met) | 13.1636 dB (at least 5) (met) |
| gain_4488 | 11.6647 dB (at least 5) (met) | 12.0805 dB (at least 5) (met) | 13.7249 dB (at least 5) (met) | 12.7681 dB (at least 5) (met) | 12.5681 dB (at least 5) (met) | 12.9181 dB (at least 5) (met) | 12.0236 dB (at least 5) (met) |
| gain_margin_3432 | 12.4656 dB (at least 8) (met) | 13.0849 dB (at least 8) (met) | 14.4288 dB (at least 8) (met) | 13.5803 dB (at least 8) (met) | 13.4061 dB (at least 8) (met) | 12.9803 dB (at least 8) (met) | 13.7654 dB (at least 8) (met) |
| gain_margin_3960 | 12.3208 dB (at least 8) (met) | 12.8273 dB (at least 8) (met) | 14.3636 dB (at least 8) (met) | 13.4337 dB (at least 8) (met) | 13.2518 dB (at least 8) (met) | 13.3055 dB (at least 8) (met) | 13.1636 dB (at least 8) (met) |
| gain_margin_4488 | 11.6647 dB (at least 8) (met) | 12.0805 dB (at least 8) (met) | 13.7249 dB (at least 8) (met) | 12.7681 dB (at least 8) (met) | 12.5681 dB (at least 8) (met) | 12.9181 dB (at least 8) (met) | 12.0236 dB (at least 8) (met) |
| gain_spread | 0.800871 dB (at most 3) (met) | 1.00438 dB (at most 3) (met) | 0.703948 dB (at most 3) (met) | 0.812138 dB (at most 3) (met) | 0.837949 dB (at most 3) (met) | 0.387357 dB (at most 3) (met) | 1.74185 dB (at most 3) (met) |
| gain_spread_margin | 0.800871 dB (at most 1.5) (met) | 1.00438 dB (at most 1.5) (met) | 0.703948 dB (at most 1.5) (met) | 0.812138 dB (at most 1.5) (met) | 0.837949 dB (at most 1.5) (met) | 0.387357 dB (at most 1.5) (met) | 1.74185 dB (at most 1.5) (missed) |
| iip3_transistors | -2.13446 dBm (at least -5) (met) | -1.31776 dBm (at least -5) (met) | -0.486776 dBm (at least -5) (met) | -0.697046 dBm (at least -5) (met) | -1.18372 dBm (at least -5) (met) | -3.36722 dBm (at least -5) (met) | -0.114356 dBm (at least -5) (met) |
| iref_headroom | 0.913295 V (at least 0.3) (met) | 0.949326 V (at least 0.3) (met) | 1.10972 V (at least 0.3) (met) | 1.04357 V (at least 0.3) (met) | 0.984865 V (at least 0.3) (met) | 0.875016 V (at least 0.3) (met) | 1.14888 V (at least 0.3) (met) |
| lo_isolation | 63.3308 dB (at least 40) (met) | 63.1721 dB (at least 40) (met) | 61.9098 dB (at least 40) (met) | 62.5927 dB (at least 40) (met) | 62.762 dB (at least 40) (met) | 62.2564 dB (at least 40) (met) | 63.1764 dB (at least 40) (met) |
| noise_figure | 9.343 dB (at most 12) (met) | 8.7737 dB (at most 12) (met) | 6.76102 dB (at most 12) (met) | 7.95435 dB (at most 12) (met) | 8.08578 dB (at most 12) (met) | 6.83027 dB (at most 12) (met) | 9.14438 dB (at most 12) (met) |
| output_swing | 174.981 mV (at least 150) (met) | 186.181 mV (at least 150) (met) | 224.295 mV (at least 150) (met) | 190.354 mV (at least 150) (met) | 202.356 mV (at least 150) (met) | 157.27 mV (at least 150) (met) | 239.105 mV (at least 150) (met) |
| pole_margin | 362.433 MHz (at least 330) (met) | 379.176 MHz (at least 330) (met) | 401.757 MHz (at least 330) (met) | 376.534 MHz (at least 330) (met) | 379.256 MHz (at least 330) (met) | 437.375 MHz (at least 330) (met) | 338.843 MHz (at least 330) (met) |
| power | 7.81156 mW (at most 16) (met) | 7.94629 mW (at most 16) (met) | 9.04033 mW (at most 16) (met) | 8.3111 mW (at most 16) (met) | 8.40636 mW (at most 16) (met) | 7.72028 mW (at most 16) (met) | 9.0585 mW (at most 16) (met) |
| power_margin | 7.81156 mW (at most 14) (met) | 7.94629 mW (at most 14) (met) | 9.04033 mW (at most 14) (met) | 8.3111 mW (at most 14) (met) | 8.40636 mW (at most 14) (met) | 7.72028 mW (at most 14) (met) | 9.0585 mW (at most 14) (met) |
| replica_step | 0 % (at most 10) (met) | 0 % (at most 10) (met) | 0 % (at most 10) (met) | 0 % (at most 10) (met) | 0 % (at most 10) (met) | 0 % (at most 10) (met) | 0 % (at most 10) (met) |
| rf_current_ratio | 0.426001 (at most 0.6) (met) | 0.4802275 (at most 0.6) (met) | 0.5610754 (at most 0.6) (met) | 0.5016144 (at most 0.6) (met) | 0.4934586 (at most 0.6) (met) | 0.5268835 (at most 0.6) (met) | 0.4798538 (at most 0.6) (met) |
| s11 | -9.89213 dB (at most -6) (met) | -10.9279 dB (at most -6) (met) | -11.6089 dB (at most -6) (met) | -11.1257 dB (at most -6) (met) | -10.8636 dB (at most -6) (met) | -10.0646 dB (at most -6) (met) | -11.9226 dB (at most -6) (met) |
| s11_margin | -9.89213 dB (at most -9) (met) | -10.9279 dB (at most -9) (met) | -11.6089 dB (at most -9) (met) | -11.1257 dB (at most -9) (met) | -10.8636 dB (at most -9) (met) | -10.0646 dB (at most -9) (met) | -11.9226 dB (at most -9) (met) |
| saturation_margin | 146.71 mV (at least 50) (met) | 184.827 mV (at least 50) (met) | 171.218 mV (at least 50) (met) | 109.345 mV (at least 50) (met) | 202.356 mV (at least 50) (met) | 68.4295 mV (at least 50) (met) | 239.105 mV (at least 50) (met) |
| trim_span | 56.015 mV (at least 40) (met) | 50.9035 mV (at least 40) (met) | 49.9625 mV (at least 40) (met) | 52.812 mV (at least 40) (met) | 53.882 mV (at least 40) (met) | 47.3595 mV (at least 40) (met) | 55.9575 mV (at least 40) (met) |

## Other figures

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | sf_typical | fs_typical | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|
| s11.iref_headroom_v | 0.91329 | 0.94933 | 1.1097 | 1.0436 | 0.98486 | 0.87502 | 1.1489 |
| stability.loop_dc_lo_db | none | none | none | none | none | none | none |
| stability.bleed2_lo_avg | 0.00024337 | 0.00029303 | 0.00028053 | 0.00024906 | 0.00024129 | 0.00016432 | 0.00032328 |
| stability.vcm_out_lo | 1.3119 | 1.3174 | 1.5139 | 1.4157 | 1.4121 | 1.3627 | 1.4642 |
| stability.sat_min_mv | 146.7 | 170.45 | 171.13 | 109.41 | 204.01 | 68.456 | 215.76 |
| trim.bleed2_ma | 0.24373 | 0.29335 | 0.28052 | 0.24932 | 0.24153 | 0.16471 | 0.32357 |
| trim.sat_min_mv | 146.71 | 184.83 | 171.22 | 109.34 | 202.36 | 68.43 | 239.1 |
| trim.sat_output_mv | 174.98 | 186.18 | 224.29 | 190.35 | 202.36 | 157.27 | 239.1 |
| trim.reserve_mv | none | none | none | none | none | none | none |
| gain.rf_tilt_db | 1.8786 | 1.9228 | 2.1971 | 2.1793 | 2.0693 | 2.0041 | 1.9897 |
| gain.gm_drive_3432_ms | 16.101 | 18.447 | 21.073 | 18.407 | 18.203 | 19.658 | 17.924 |
| gain.gm_drive_4488_ms | 13.396 | 15.432 | 17.995 | 15.379 | 15.209 | 17.594 | 14.287 |
| comparator.comparator_offset_mv | 0.05 | 0.1 | 0.05 | 0.05 | 0.05 | 0.05 | 0.05 |
| comparator.resolved_1mv | 16 | 16 | 12 | 16 | 16 | 16 | 12 |
| startup.startup_settle_ns | 108.58 | 99.99 | 109.08 | 106.05 | 105.55 | 110.59 | 113.12 |
| startup.v_iref | 0.7867 | 0.75067 | 0.79028 | 0.75643 | 0.81514 | 0.82498 | 0.75112 |
| system.settle_margin_ns | none | none | none | none | none | none | none |
| system.done_after_code_ns | none | none | none | none | none | none | none |
