# Multi-finger devices in the kit's models

The first extraction of the drawn core moved the operating point at ss_cold. The common-mode loop railed with bleed 2 off, and the outputs sat 90 mV higher than on the schematic. The extracted netlist gives each finger as its own device (for example twenty drivers of w = 3 um), while the schematic gave one device with nf = 20 and w = 60 um.

The kit's models select their size bin by the instance width and scale the corner threshold shift with it (the `delvto` term in sky130_fd_pr__nfet_01v8 uses 7/w). With nf above one, both see the whole width, not one finger. At ss and -40 C, with the same terminal voltages, the nf form and the per-finger form differ by these ratios (per-finger current over nf-form current):

| Device | Ratio |
|---|---|
| driver, 20 fingers of 3/0.15 | 0.86 |
| quad, 4 fingers of 4/0.15 | 0.92 |
| bleed 1, 20 fingers of 2/0.15 | 1.07 |
| bleed 2, 8 fingers of 5/0.25 | 0.69 |
| DAC unit, 32 fingers of 2/1 | 1.22 |

At tt the two forms agree closely, which is why the difference went unseen until the first extracted run at a corner.

Every multi-finger device in every block is now written as m copies of one finger (w, l, nf = 1, m = fingers, with the junction area and perimeter of one finger), which is the form the extraction gives. The bias replicas then follow the core at every corner again. LVS merges the parallel fingers on both sides, so the drawn core still matches. After the change the tt figures of the trim and stability benches moved by less than 1 mV and 0.7 % (span 71.3 mV, bleed 2 0.254 mA), and the extracted output common mode at ss_cold agrees with the schematic within 1 mV.

The kit's models scale their mismatch with the instance parameter mult (as 1/sqrt(w l mult)) and not with m, so every instance with m copies gives mult the same value. With m alone, each 32-finger DAC bit drew the mismatch of one finger. In one sample at ss_cold the step from code 32 to code 31 was then 9 mV, and the offset after calibration read -8.5 mV against the 8 mV row.

The ratios come from an operating point of both forms side by side in a deck with the ss_cold header of a sign-off run. The tt figures come from `signoff sim signoff/majorband.toml trim --corner tt --samples 0` and the same for stability, and the ss_cold figures from the baseband bench on the extracted core.
