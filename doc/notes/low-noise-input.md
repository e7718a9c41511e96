# Low-noise input

The input was rebuilt so that the stretch noise row is met with gain and pole margins that survive extraction. The old input terminated the driver's gate in a res_high_po, which took half the available power, gave the gate no passive gain and held the transconductance from the available amplitude near 9 mS. Under the reworked estimate (note on the noise estimate terms) that circuit read 15.9 dB at tt, with the driver, the quad and bleed 1 the largest terms.

## Ladder

The ladder is a third-order 0.1 dB Chebyshev bandpass per side in series, shunt, series form. Its last series section is the driver itself: Lg and Ls in series with C_T, the driver's Cgs with a gate-source MIM, and the real part gm·Ls/C_T. No resistor sits at the gate. The prototype spans 3.05 to 4.95 GHz rather than the 3.168 to 4.752 GHz of the S11 row, because the MIM corners move every resonance by about 5% and the narrower design read -8.4 and -8.5 dB at ff_hot and ss_cold. The wider band costs the gate about 1.5 dB of passive gain.

| Element per side | Value | Reason |
|---|---|---|
| series, port | 4.32 nH, 0.388 pF | prototype g1 |
| shunt | 0.873 nH to vg_rf, 1.92 pF | prototype g2, and the gate bias path through Lg |
| Lg | 2.62 nH | prototype g3 less Ls |
| Ls | 1.7 nH | a real part near 50 Ohm with the coil losses |
| gate-source MIM | 13.2 um square, about 0.35 pF | C_T of the prototype with Cgs |
| driver | 16 fingers of 2/0.15, 1.6 mA | gm near 10.5 mS, which sets the drive Gm |

On the schematic at tt the gate sees 1.78 times the available amplitude at 3.432 GHz and 1.49 times at 4.488 GHz, and the driver's Gm from the available amplitude is 18.3 and 15.3 mS (gain bench, gm_drive_*_ms). Every coil keeps Q = 10 at 3.96 GHz and stays outside the core.

## Tail network

A series-RLC input falls as 1/omega, 1.5 dB here from 3.432 to 4.488 GHz with the losses. Each tail coil (7.5 nH) resonates with a 6.5 um MIM at the driver drain and the drain capacitance near 6 GHz, so the current into the quad rises toward the top band. The peak is damped by the quad's source impedance, and with 16 um quad devices the tilt stayed under 1.8 dB. The quad devices are 24 um each, which gives 2.1 dB at tt (gain bench, rf_tilt_db) for about 10 fF more on each tail. A larger MIM lowered the resonance into the band and cost gain at 4.488 GHz at ss_cold. The MIM was later cut to 5.5 um, so that its high corner leaves the resonance above the band (note on the tail coils' tilt).

## Bleeds and output side

| Choice | Noise | Cost |
|---|---|---|
| bleed 1 at 0.5 mA, a third of the driver current, with 390 Ohm of source degeneration | F - 1 of 0.44 at tt, under the 0.5 budget | 0.2 V of the 1.2 V across bleed 1, and a scaled resistor in each bias slice |
| loads of 400 Ohm | the output side refers to the input through the larger Gm | the pole row with the comparator chain on the outputs (460 Ohm at first, cut to 400 Ohm when the preamp pair was doubled), so the loads carry about 0.95 mA |
| quad reference 285 uA, a quarter of the quad current | bleed 2 near 0.25 mA | none |
| bleed 2 at 12 fingers of 5/0.25 | 0.45 at tt | about 20 fF on each output, for 167 mV of saturation margin at ff_hot |
| DAC units of 4/1 | 0.14 at tt | twice the DAC unit area, for the output swing at ff_hot |
| cm_loop pair at L = 0.5 | 0.003 | phase margin 50 to 64 deg on the schematic, against 66 to 76 before |

Bleed 2 and the DAC cannot run at a low gm/Id, because the output common mode sits 0.4 V below vdd and the upward swing of 0.15 V leaves them about 0.25 V. Their share is cut through the larger Gm instead.

The figures in this note are on the schematic, from `signoff sim signoff/majorband.toml BENCH --corner CORNER --schematic --samples 0 -j 1` during the design. The extracted figures are in the README and the sign-off report.
