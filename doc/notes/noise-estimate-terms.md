# Noise figure estimate by terms

The noise bench (benches/noise.sp with the post script majorband/noise_terms.py) gives the DSB noise factor as a sum of terms, each referred to the source at the worst band. It is an estimate, because ngspice has no periodic noise analysis. The quad gates are held at 16 static phases of the 0.4 V peak LO sine, vlo_cm ± 0.4·cos(2πk/16), through 1 mH feeds. The feeds set the gate DC and leave the gates their own AC path through lo_coupling to the 50 Ohm LO port.

## How the terms are formed

The RF-side devices are read from a .noise at the three band centres with the quad switched (phase 0). Each group's output noise is divided by the output noise that a 100 Ohm source at 290 K would give through the same path. The ratio is the group's term.

The output-side devices are read from a .noise at the 132 MHz IF at every phase. Each group's output noise power is averaged over the 16 phases and divided by the source noise of both sidebands at the output, 2·4kT₀·Rs·Ac². Ac is the conversion gain from the source EMF to the IF output. It is the first Fourier coefficient over the phases of the RF current into the shorted outputs (1 uF only in that run), times the output impedance at the IF averaged over the phases.

The noise factor is F = 1 + the sum of the terms, taken at the band where it is largest. Because the RF-side groups are read only in the bands and the output-side groups only at the IF, every device counts once. Bias noise that reaches the output in the bands (vg_rf, common mode) is therefore not counted, and it was under 1e-4 of the source at tt.

The core is simulated as its extraction, so its devices are grouped by their terminal nets, in mixer_core's own net names. Every other block is grouped by its instance. A device that no rule claims stops the run, and so does a noise generator that belongs to no device or a sum of device noise that differs from the total output noise.

| Term | Devices | Read at |
|---|---|---|
| nf_term_ladder | rf_match except the gate termination (coil losses, Ls loss) | bands |
| nf_term_termination | res_high_po of rf_match between gp or gn and vg_rf | bands |
| nf_term_driver | core nfets with gate gp or gn | bands |
| nf_term_bleed1 | core pfets with gate vb_p1 | bands |
| nf_term_tail_coils | tail_coils | bands |
| nf_term_bleed2 | core pfets with gate vb_p2 | IF |
| nf_term_dac | core pfets with gate vb_dac or a code net (units and switches) | IF |
| nf_term_loads | core res_high_po between vdd and bbp or bbn | IF |
| nf_term_quad | core nfets with gate lop_g or lon_g | IF |
| nf_term_cm_loop | cm_loop | IF |
| nf_term_lo_coupling | lo_coupling | IF |
| nf_term_other | bias_mirror, the bench's iref mirror, the comparator chain, the code and strobe buffers, load dummies | IF |

The bench also prints nf_dsb_db, the noise figure of each band (nf_3432_db and so on), the worst band (nf_worst_band_mhz), the estimate's conversion gain per band in the gain bench's definition (conv_gain_3432_db and so on), and the poly resistor check. The check fails the run when any res_high_po of the loads or cm_loop gives no output noise, and prints the smallest of them (poly_noise_min_nv) and the loads' total (poly_noise_loads_nv), both in nV/√Hz at the output.

## Today's circuit

Each column below comes from one run with the core extracted, after `make all`:

```
signoff sim signoff/majorband.toml noise --corner CORNER --samples 0 -j 1 --out build/runs/noise_new_CORNER
```

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Worst band | 3.432 GHz | 3.432 GHz | 3.432 GHz |
| nf_term_ladder | 2.39 | 1.74 | 3.38 |
| nf_term_termination | 1.59 | 1.05 | 2.86 |
| nf_term_driver | 13.68 | 9.01 | 19.37 |
| nf_term_bleed1 | 6.09 | 3.45 | 11.82 |
| nf_term_tail_coils | 0.030 | 0.019 | 0.043 |
| nf_term_bleed2 | 3.17 | 1.97 | 4.87 |
| nf_term_dac | 0.97 | 0.68 | 1.26 |
| nf_term_loads | 2.53 | 1.44 | 4.10 |
| nf_term_quad | 7.34 | 5.09 | 10.96 |
| nf_term_cm_loop | 0.026 | 0.016 | 0.041 |
| nf_term_lo_coupling | 6.3e-6 | 4.0e-6 | 9.6e-6 |
| nf_term_other | 0.14 | 0.10 | 0.17 |
| F | 38.94 | 25.57 | 59.87 |
| nf_dsb_db, this estimate | 15.90 dB | 14.08 dB | 17.77 dB |
| nf_dsb_db, the earlier estimate | 19.00 dB | 17.54 dB | 20.66 dB |
| Noise figure at 3.432, 3.960, 4.488 GHz | 15.90, 15.10, 15.17 dB | 14.08, 13.57, 14.00 dB | 17.77, 16.55, 16.34 dB |
| conv_gain at 3.432, 3.960, 4.488 GHz | 7.83, 8.49, 8.25 dB | 9.57, 9.91, 9.30 dB | 5.81, 6.89, 6.96 dB |
| poly_noise_loads_nv | 3.50 | 3.23 | 3.54 |
| poly_noise_min_nv | 0.0084 | 0.010 | 0.0069 |

The earlier estimate is the bench of commit 29f0cf3, which added the output-side noise with the quad balanced for the whole cycle to the noise already in the switched-quad figure. It was run with the same command and configuration of that commit, out to build/runs/noise_old_CORNER.

The bench takes 9 s at tt on one thread (8.6 s of user time), post script included. With `--schematic` at tt it gives 15.92 dB, the same worst band and every term within 3% of the extracted run, except tail_coils and lo_coupling, which are far below the others.

At tt the RF side gives 23.8 of F − 1 and the output side 14.2. The driver and bleed 1 together give 19.8, and the quad is the largest output-side term. The four load segments each give 1.75 nV/√Hz at the output, which is 4kT/R of a 1248 Ohm segment through about 480 Ohm, so the kit's poly resistors make their thermal noise.

## The low-noise input

The redesigned input (note on the low-noise input) under the same estimate, core extracted, from the sign-off run of this release (`signoff run signoff/majorband.toml` in a fresh clone, noise bench):

| Figure | tt | ss_cold | ff_hot | Budget at tt |
|---|---|---|---|---|
| Worst band | 4.488 GHz | 4.488 GHz | 3.432 GHz | |
| nf_term_ladder | 0.90 | 0.84 | 1.59 | 1.4 |
| nf_term_termination | 0 | 0 | 0 | 0 |
| nf_term_driver | 1.63 | 1.26 | 1.30 | 1.0 |
| nf_term_bleed1 | 0.44 | 0.35 | 0.45 | 0.5 |
| nf_term_tail_coils | 0.095 | 0.10 | 0.041 | |
| nf_term_bleed2 | 0.52 | 0.43 | 0.59 | |
| nf_term_dac | 0.18 | 0.17 | 0.18 | |
| nf_term_loads | 0.48 | 0.35 | 0.62 | |
| nf_term_quad | 1.05 | 0.97 | 1.13 | |
| nf_term_cm_loop | 0.0034 | 0.0026 | 0.0042 | |
| nf_term_lo_coupling | 3.9e-7 | 3.2e-7 | 5.0e-7 | |
| nf_term_other | 0.035 | 0.032 | 0.034 | |
| Output side (bleed 2, DAC, loads, quad, cm_loop) | 2.24 | 1.92 | 2.52 | 4 |
| nf_dsb_db | 8.02 dB | 7.41 dB | 8.41 dB | 9 dB |
| Noise figure at 3.432, 3.960, 4.488 GHz | 7.74, 7.58, 8.02 dB | 6.83, 6.96, 7.41 dB | 8.41, 7.93, 8.19 dB | |
| conv_gain at 3.432, 3.960, 4.488 GHz | 13.90, 14.14, 13.73 dB | 14.99, 14.97, 14.36 dB | 12.96, 13.44, 13.28 dB | |

The gate termination is gone, the driver term falls from 13.7 to 1.6 at tt through the gate's passive gain, and bleed 1 falls from 6.1 to 0.44 through its degeneration and its smaller share of the current. The output side falls from 14.0 to 2.2 at tt, mostly through the larger conversion gain. The driver term stays over its budget of 1.0, because the driver's gm had to rise to 10.5 mS for the drive Gm with the wider ladder.

## Limits of the estimate

You should compare a redesigned circuit with the table term by term, and read the total as an estimate only. The following are left out or approximated:

- Noise folded from the LO harmonics (near 3·LO ± IF) is left out, for the source and for every device.
- Each phase has its own static operating point, so the common-mode loop settles at each phase and not at the operating point that the running LO gives.
- The RF-side terms are taken with the quad fully switched at the LO peak, not averaged over the cycle.
- The LO source is noiseless.

The estimate's conversion gain is 0.15 to 0.48 dB above the transient gain bench at tt (7.68, 8.07 and 7.77 dB), so the output-side terms may read slightly low. On the low-noise input the gap is larger, 0.35, 0.67 and 0.86 dB at tt (13.68, 13.94 and 13.71 dB against 13.33, 13.27 and 12.85 dB in the sign-off run of commit 9b2826f), so the output-side terms may read up to about 0.9 dB low, which would move the total at tt from 8.0 to about 8.4 dB.
