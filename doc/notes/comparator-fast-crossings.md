# Comparator decisions at the fast crossings

The preamp input pair now drives its loads through two nfet cascodes with their gates on vdd. The loads are 2.85 um res_high_po strips, and each device of the latch's cross-coupled pairs has two fingers. With these changes the comparator bench resolves 16 of its 16 decisions at the three sign-off corners and at all seven crossings. The strobe chain is unchanged.

Before the change, the bench lost 4 of 16 decisions at ff_cold_high (ff, -40 C, 1.9 V) and at ff_hot_high_rc (ff, 85 C, 1.9 V, high passives). The lost ones were the four 1 mV inputs that follow a 30 mV step of the other sign.

## Cause

The waveforms were saved from a copy of the bench deck at both crossings. The table gives the differences at the strobe of the first lost decision, a -1 mV input that follows +30 mV. The settled values are those of the -1 mV decisions that follow +1 mV.

| Difference at the strobe | ff_hot_high_rc | Settled | ff_cold_high | Settled |
|---|---|---|---|---|
| Time from the input step to the strobe | 4.60 ns | | 4.49 ns | |
| bbp - bbn, stand-in output | -0.77 mV | -0.99 mV | -0.79 mV | -0.99 mV |
| fp - fn, lowpass output | +0.05 mV | -0.93 mV | -0.18 mV | -0.95 mV |
| pp - pn, preamp output | +3.8 mV | -7.4 mV | +1.0 mV | -8.1 mV |

The lowpass settling is the main cause. The 460 Ohm stand-in, the lowpass arm and the preamp input form one RC ladder, and its slow pole sat at 123 MHz (1.3 ns) at ff_hot_high_rc. About 1 mV of the 31 mV step was left on the lowpass output, so the preamp saw the wrong sign. At ff_cold_high the lowpass output had the right sign, but the preamp output pole (near 360 MHz) added a lag of about 0.3 mV at the input and the preamp output had the wrong sign.

With the lowpass MIM and the wire estimate, the preamp input was about 500 fF per side at tt. A large share of it was the pair's gate-drain capacitance, which the preamp gain of about 8 multiplies.

The other suspects were checked and ruled out.

- Latch reset. outa, outb, xa and xb sit within 10 mV of vdd before every strobe, so the latch keeps nothing from the last decision.
- Preamp recovery. A 30 mV input gives about 230 mV at the preamp output, well inside the 0.9 V that the tail current and the loads allow, so the preamp settles linearly with its own pole.
- Kickback. The strobe pulls pp and pn down by about 240 mV in common mode and the reset lifts them by about 360 mV. Through the pair's gate-drain capacitance this moved fp - fn by up to 0.7 mV during a decision and by 0.3 mV at the reset. The reset kick opposes the previous decision, so it helped the lost decisions, and it decays long before the next strobe.

The crossings that fail have the earliest strobe (1.05 and 1.15 ns after the falling clock edge). ff_hot_high_rc also has the slowest lowpass, because the high passives raise the arm resistance. A longer strobe delay was not used, because it would move comp later at ss_cold as well.

## Fix

| File | Change |
|---|---|
| cells/preamp.spice | Cascodes xcn and xcp (2 fingers of 5/0.15 each) between the pair and the loads, gates on vdd. Loads changed from 1.41 by 25 um to 2.85 by 51.7 um, the same 6.03 kOhm. |
| cells/strongarm_latch.spice | The cross-coupled nfets and pfets have two fingers of 4/0.3 each. |
| cells/offset_lowpass.spice | Comments only, with the new input capacitance and pole. |

The cascodes hold the drains of the pair still, so the Miller part of its input capacitance falls to about twice the gate-drain capacitance. They also keep the latch kickback off fp and fn, which now move less than 0.2 mV during a decision. The preamp input, counted as above, falls to about 390 fF per side at tt. The lowpass pole, driven from an ideal source, rises from 193 to 249 MHz at tt and from 160 to 204 MHz at ff_hot_high_rc. The preamp output no longer carries the drains of the pair, so its pole rises too. With their gates on vdd, the body effect puts the cascode sources 0.8 V or more below vdd. With balanced inputs, every preamp device has at least 0.15 V more than its saturation voltage across it at every corner and crossing (least for the pair at ss_hot_low).

The cascodes alone raised the comparator_offset sigma at ff_hot to 1.007 mV, over its limit. The added instances also change the draw of every later device, so part of this change is a different draw. To find the split, the mismatch of one group was scaled away at a time in a scratch copy of the cells (mult raised to 10^6, which the kit's mismatch terms divide by). The 16 samples at ff_hot gave:

| Mismatch left on | Sigma at ff_hot |
|---|---|
| Every device | 1.007 mV |
| Preamp only (pair, cascodes, tail, loads) | 0.83 mV |
| Latch only | 0.86 mV |
| Latch input pair only | 0.48 mV |
| Latch cross-coupled devices only | 0.58 mV |

By the kit's mismatch terms, the load strips of 1.41 by 25 um gave about 0.4 mV of the preamp share, so they were widened to 2.85 um, which halves it. The cross-coupled devices got a second finger. They add capacitance inside the latch only, not on pp and pn.

Note that signoff runs ngspice in its hsa compatibility mode. If you rerun a sample's run.sp by hand, put `set ngbehavior=hsa` in a .spiceinit beside it, or you get a different mismatch draw.

## Results

Every figure below is from `signoff sim` on this commit, with the core extracted where the bench uses it.

| Row or figure | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| comparator_resolution | comparator | 16 of 16 | 16 | 16 | 16 |
| comparator_offset_sigma, 16 samples | comparator_offset | at most 1.0 mV | 0.76 mV | 0.71 mV | 0.90 mV |
| strobe_delay_ns | comparator | | 1.382 | 1.892 | 1.147 |
| comp_after_clk_ns | comparator | | 6.90 | 7.63 | 6.54 |
| Baseband pole | baseband | at least 330 MHz | 373.9 MHz | 344.4 MHz | 427.8 MHz |

Before the change the offset sigma read 0.84, 0.74 and 0.99 mV, and the baseband pole 377, 348 and 432 MHz. The comparator bench resolves 16 of 16 at every crossing:

| Crossing | resolved_1mv | comp_after_clk_ns | Baseband pole |
|---|---|---|---|
| ss_hot_low | 16 | 7.57 | not run |
| ff_hot_low | 16 | 6.91 | not run |
| ff_cold_high | 16 | 6.46 | not run |
| sf_typical | 16 | 6.95 | not run |
| fs_typical | 16 | 6.88 | not run |
| ss_cold_low_rc | 16 | 7.61 | 432.6 MHz (437.4 before) |
| ff_hot_high_rc | 16 | 6.59 | 335.7 MHz (338.8 before) |

The new preamp input loads bbp and bbn a little more near the baseband pole, which costs about 1% of it. ff_hot_high_rc keeps 1.7% of margin to the 330 MHz row. Lengthening the lowpass arms gives the pole back but costs most of the settling margin there (see the attempts below).

The system bench at tt, with the directed cases, gives:

| Figure | Limit | Value |
|---|---|---|
| settle_margin_ns | at least 4 ns | 4.75 ns (4.74 to 4.76 in the directed cases) |
| cal_time_ns | at most 100 ns | 81.4 ns |
| offset_mv | within 8 mV | 0.66 mV |
| offset_mv, bit-4 cases (14 and -15 codes) | within 8 mV | 0.39 and -0.07 mV |
| offset_mv, bit-3 cases (9 and -10 codes) | within 8 mV | 0.10 and 0.17 mV |
| wrong_decisions, directed cases | 0 | 0 |
| gain_db | at least 5 dB | 13.47 dB |

To compare margins, a shortened copy of the comparator bench (the 16 decisions without the ramp) was run at every corner. The table gives pp - pn at the strobe of the four hard decisions, signed so that a positive value gives the correct decision.

| Corner | Before | After |
|---|---|---|
| tt | 1.92 mV | 5.84 mV |
| ss_cold | 1.04 mV | 7.46 mV |
| ff_hot | 2.86 mV | 4.51 mV |
| ss_hot_low | 3.67 mV | 5.98 mV |
| ff_hot_low | 1.52 mV | 4.85 mV |
| ff_cold_high | -1.04 mV | 5.30 mV |
| sf_typical | 2.37 mV | 6.00 mV |
| fs_typical | 1.55 mV | 5.60 mV |
| ss_cold_low_rc | 5.49 mV | 7.08 mV |
| ff_hot_high_rc | -3.78 mV | 2.46 mV |

ff_hot_high_rc remains the tightest case, at about 0.3 mV referred to the input.

## Attempts

| Variant | Comparator at ff_hot_high_rc and ff_cold_high | Offset sigma at ff_hot |
|---|---|---|
| Cascodes only | 16 and 16 (bench), margin 2.8 and 5.5 mV (short copy) | 1.007 mV, missed |
| Cascodes, lowpass arms 7 um (about 1.9 kOhm) to restore the load on bbp and bbn | margin 0.9 and 4.0 mV (short copy) | not run |
| Cascodes, 2.85 um loads, two-finger cross-coupled devices (kept) | 16 and 16 (bench), margin 2.5 and 5.3 mV (short copy) | 0.90 mV |

## Commands

```
make all
python3 -c "import sys; sys.path.insert(0, 'scripts'); import crossings; crossings.write_config()"
signoff sim signoff/majorband.toml comparator --corner tt,ss_cold,ff_hot --samples 0 -j 2
signoff sim build/crossings/crossings.toml comparator --corner ss_hot_low,ff_hot_low,sf_typical,fs_typical,ss_cold_low_rc --samples 0 -j 2
signoff sim build/crossings/crossings.toml comparator --corner ff_hot_high_rc --samples 0 -j 1
signoff sim build/crossings/crossings.toml comparator --corner ff_cold_high --samples 0 -j 1
signoff sim signoff/majorband.toml comparator_offset --corner ff_hot --samples 16 -j 2
signoff sim signoff/majorband.toml comparator_offset --corner tt --samples 16 -j 2
signoff sim signoff/majorband.toml comparator_offset --corner ss_cold --samples 16 -j 2
signoff sim signoff/majorband.toml baseband --corner tt,ss_cold,ff_hot --samples 0 -j 2
signoff sim build/crossings/crossings.toml baseband --corner ff_hot_high_rc,ss_cold_low_rc --samples 0 -j 2
signoff sim signoff/majorband.toml system --corner tt --samples 0 -j 2
```

The waveform decks, the shortened bench, the AC and operating point decks and the mismatch split ran from scratch copies under build/, which are not kept. The system bench was not run at ss_cold, ff_hot or the crossings, and the other benches of mixer_top were not rerun with the new preamp.
