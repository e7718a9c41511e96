# LO buffer drive at the corner crossings

The first lo_buffer held 0.370 to 0.418 V per side at the three sign-off corners but not at the crossings. With ff or ss at 85 C and 1.7 V nearly every quad gate read under 0.36 V (0.325 V worst, ss), and ff at -40 C and 1.9 V read 0.498 to 0.526 V.

## Cause

The limiter pair does not switch fully at 4 GHz. The gain stage has a gain of about 1.2 into the limiter's gates, so each gate swings about 0.16 V while the pair runs at 0.91 V gate-source, and the tank amplitude follows the gain of the chain. That gain falls with mobility at 85 C and rises at -40 C. The tail reference made it worse. vt was a divider of vdd with a net 50 uA drawn out through its 4.6 kOhm, so vt moved 1.4 to 2.2 times as fast as the supply in relative terms, and the 1.7 V crossings are also the hot ones.

You can see the limit by driving the LO harder. On an intermediate circuit, with vt a plain divider and the first tail and tank, and with the source raised from 0.4 to 0.8 and 1.6 V peak, ff at -40 C and 1.9 V read 0.50 to 0.56 and 0.51 to 0.58 V, and ss at 85 C and 1.7 V read 0.40 to 0.42 and 0.40 to 0.44 V. Even a limiter that switches fully keeps a ratio of about 1.26 between these two crossings while vt follows the supply.

## Fix

The tail replica now runs at L = 2 while the tail fingers keep L = 0.25. At 50 uA the long replica needs more gate-source voltage than a tail finger, so the tail sits about 0.1 V above vt. That offset grows from 85 mV at -40 C to 119 mV at 85 C (ff), and it differs by less than 10 mV between ss and ff at 85 C, so it lifts the tail current where the chain is weak without adding a process term. vt is now 0.078 V at tt from a 76.8 kOhm and 2.1 kOhm divider, with the sink matched to the replica's 50 uA. The supply then sets less than half of the tail voltage.

The tail carries about 1.28 mA at tt (0.18 V across 140 Ohm) against 1.6 mA before, and the tank resistor rose from 669 to 854 Ohm to keep the amplitude. At the lower current the pair needs less drive to switch, which also narrows the spread. The loaded Q rises from about 1.3 to about 1.6. lo_buffer takes 6.31 mW at tt against 7.62 mW before.

## Results

The figures came from `signoff sim` of lo_drive at each corner and crossing, which `make crossings-iq` repeats for the seven crossings (the configuration build/crossings/crossings_iq.toml includes signoff/majorband_iq.toml and adds them). The cores are the extraction of mixer_core, and lo_buffer is its schematic.

| Corner | lo_peak_min_v | lo_peak_max_v | lo_phase_error_deg | lo_buffer_power_mw |
|---|---|---|---|---|
| tt | 0.404 | 0.432 | 0.29 | 6.31 |
| ss_cold | 0.370 | 0.413 | 0.26 | 4.78 |
| ff_hot | 0.389 | 0.414 | 0.34 | 8.08 |
| ss, 85 C, 1.7 V | 0.369 | 0.403 | 0.24 | 6.06 |
| ff, 85 C, 1.7 V | 0.377 | 0.409 | 0.24 | 6.20 |
| ff, -40 C, 1.9 V | 0.406 | 0.463 | 0.35 | 6.31 |
| sf, 27 C, 1.8 V | 0.411 | 0.441 | 0.31 | 6.44 |
| fs, 27 C, 1.8 V | 0.396 | 0.423 | 0.28 | 6.18 |
| ss, -40 C, 1.7 V, low passives | 0.338 | 0.363 | 0.52 | 5.60 |
| ff, 85 C, 1.9 V, high passives | 0.435 | 0.473 | 0.42 | 6.84 |

Four crossings still miss the 0.36 to 0.44 V window: ff at 85 C and 1.9 V with high passives (0.473 V), ff at -40 C and 1.9 V (0.463 V), sf (0.4406 V) and ss at -40 C and 1.7 V with low passives (0.338 V). Because the pair still limits only partly, the amplitude follows about the square root of the resistor corner, and the two passive crossings put the resistor and the supply on the same side. A ratio of 1.40 remains between the highest and the lowest gate, while the window allows 1.22. Closing it needs a pair that switches fully (about twice the present gate swing) or a tail reference that follows neither the supply nor the resistors, and both need more than this buffer's power or a loop with its own bench.

The pair's own figures from `signoff sim signoff/majorband_iq.toml iq_gain --corner C --samples 0 -j 1` on this circuit:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| iq_phase_error_deg | -0.314 deg | 0.254 deg | 0.393 deg |
| iq_gain_imbalance_db | 0.017 dB | -0.026 dB | -0.019 dB |
| image_rejection_db | 51.1 dB | 51.4 dB | 48.9 dB |
| lo_peak_min_v | 0.403 V | 0.368 V | 0.389 V |
| lo_peak_max_v | 0.432 V | 0.411 V | 0.414 V |
| iq_power_mw | 21.80 mW | 18.88 mW | 24.99 mW |

## What did not work

| Change | Result |
|---|---|
| Gain stage at 0.68 mA with 623 Ohm loads | swing at the limiter gates rose 1%, power rose 0.6 mW, because the limiter's gate capacitance sets the stage's gain at 4 GHz |
| Gain stage at 16 um per side | polyphase output fell from 0.27 to 0.21 V differential, no net gain |
| Limiter pair at 40 um per side | gain stage swing fell about 24% and the band spread grew |
| Limiter tail at 1.1 mA with the 669 Ohm tank | tt fell to 0.30 to 0.32 V, with the spread between crossings almost unchanged |
| vb_gain from a 50 uA copy of iref into 25 kOhm | the resistor corner moved vb_gain 13%, and ss at -40 C with low passives fell to 0.31 to 0.34 V (0.24 to 0.27 V with the gain stage tail made only of a resistor) |
| Tail fingers at lower density than a short replica (64 and 128 fingers) | the offset rose only 15 mV from -40 to 85 C |
| Short replica 1 um wide | the offset differed by 34 mV between ss and ff at 85 C |
| PMOS triode loads in the gain stage | at L = 1 the resistance rises only 8% from -40 to 85 C, and at L = 0.15 it falls |
| vt from a 39 kOhm and 2.0 kOhm divider with a 75 uA sink, a net 7.5 uA drawn out | the spread fell from 1.40 to 1.38 (0.345 to 0.474 V), but tt reached 0.436 V and ff at -40 C and 1.9 V 0.467 V, so the 76.8 kOhm divider was kept |
