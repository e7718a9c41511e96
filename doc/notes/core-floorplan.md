# Core floorplan in three columns

The core was a column 78.4 by 155.6 um with the DAC rows in its upper half, so the outputs reached the DAC switches through long vertical trunks. It is now drawn in three columns. The signal stack (driver pair, bleed 1, quad, loads and bleed 2, bottom to top) stands in the middle, with DAC side N on its left and side P on its right. Each DAC column has its switch row on top and its four unit rows below, and the switch row is placed so that its output bus runs at the height of the load centres. The load bodies carry no m3, so that bus can enter the stack there and reach the output trunk, which stands on m4 over the end of the quad row. The driver drain trunks stand over the left end of the stack, below the output trunks. The local DAC trunks stand on the outer sides, and every tap is tied by a via stack to the vdd or vss trunk of its column.

The half-LSB pair (two 4 um by 1 um fingers in series, sharing one middle strip) is drawn as its own device at the end of the bottom DAC row, right beside the LSB finger, and its switch is the seventh of the switch row.

At the earlier sizes, the three columns cut the output wiring of the column drawing by only about 1 fF, although each output also gained the half-LSB switch (see the table below). The trunks and buses are no longer the main part of it. Most of the 11 to 13 fF to vdd is the coupling between the bleed-2 drain strips and their vdd source strips and the n-well under the output buses, and most of dp and dn is the coupling of each drain strip to its neighbouring source strips. Only smaller devices will reduce these. With the driver at four 3 um fingers a side and bleed 1 at eight 4 um fingers with L = 1, the script drew the core with no DRC error and an LVS match, and dp fell to 13.9 fF.

## Low-noise sizes

The core is now drawn at the low-noise sizes of cells/mixer_core.spice and cells/trim_dac.spice, in the same three columns. Every size below is per side.

| Row | Devices | Arrangement |
|---|---|---|
| driver pair | 16 fingers of 2/0.15 | two eight-finger units, ABBA |
| bleed 1 | 8 fingers of 2/0.15 | two four-finger units, ABBA, sources on b1p and b1n |
| bleed-1 degeneration | one res_high_po 2.85 by 2.2 | beside the bleed-1 well, from the vdd bus to b1p or b1n |
| switching quad | 6 fingers of 4/0.15 a device | two three-finger units a device, Q1 Q2 Q4 Q3 Q3 Q4 Q2 Q1 |
| loads | two segments of 2.85 by 7.1 | D A B B A D, as before |
| bleed 2 | 12 fingers of 5/0.25 | two six-finger units, ABBA |
| DAC units | fingers of 4/1 | unchanged rows and bit order |

The quad units have three fingers because six fingers a device cannot be split into an even count of two-finger units, and a common centroid in one row needs an even count. The last strip of each quad unit is therefore a drain at the unit's end. The bleed-1 row has a vdd bus on top of its upper band, which feeds the two resistors. b1p and b1n are labelled on their m3 buses in the top cell but are not ports, and the extracted and merged netlists keep both names (the trim and stability benches probe xcore.b1p).

## Results

The size and area come from `make layout` and `signoff run signoff/mixer_core.toml`, the net figures from `make layout-caps`, and the trim half-span from the core_trim row of the same sign-off run (tt only in the last column). The last two rows come from `signoff sim signoff/majorband.toml trim --corner tt --samples 0 -j 1` and `signoff sim signoff/majorband.toml baseband --corner ss_cold --samples 0 -j 1`, both on the extracted core.

| Figure | Column drawing | Three columns | Low-noise sizes |
|---|---|---|---|
| Size | 78.4 by 155.6 um | 105.8 by 87.9 um | 105.8 by 94.6 um |
| Area (mixer_core.area_um2) | 12195 um2 | 9302 um2 | 10012 um2 |
| bbp, bbn | 37.0, 35.8 fF | 35.2, 34.9 fF | 44.8, 45.3 fF |
| dp, dn | 30.7, 34.4 fF | 29.4, 33.3 fF | 17.4, 20.3 fF |
| tp, tn | 13.4, 15.2 fF | 13.5, 15.2 fF | 14.8, 16.4 fF |
| gp, gn | 12.6, 13.2 fF | 12.7, 13.2 fF | 10.0, 10.5 fF |
| b1p, b1n | | | 9.4, 9.9 fF |
| All wiring (mixer_core.wiring_fF) | 1240 fF | 1201 fF | 1297 fF |
| Trim half-span (core_trim) | 67.2, 76.2, 56.7 mV | 67.3, 76.2, 56.7 mV | 50.4 mV at tt |
| Trim half-span, trim bench, tt | | | 58.9 mV |
| Bleed-1 saturation margin, trim bench, tt | | | 674 mV |
| Baseband pole, ss_cold | | | 371 MHz |

The output wiring grew by about 10 fF a side. The larger shares are to vdd (14.9 and 15.9 fF) and to the tails (about 8 fF a side), and they follow the finger counts, because bleed 2 went from 8 to 12 fingers and the quad from 4 to 6 fingers a device. The smaller driver and bleed 1 took dp and dn down by about 13 fF. b1p and b1n couple mostly to dp and dn (3.0 fF), where their buses run under the bleed-1 drain buses.

## Resizing

Every device size is set once at the top of layout/mixer_core.tcl (finger width, length, fingers per unit and units per side, the DAC finger, and the width and length of the load and degeneration resistors). A resize changes those lines and cells/mixer_core.spice or cells/trim_dac.spice together. The quad and bleed 2 need an even count of units a device to stay common-centroid. The finger pitch is derived for L = 0.15 and for L of 0.25 um and above, and a length between these must be checked in DRC.

## Loads at 400 Ohm

The preamp input pair was then doubled for the comparator offset row, and its lowpass resistors halved, which loads the outputs through 1.5 kOhm and pulled the pole at ss_cold to 301 MHz (`signoff sim signoff/majorband.toml baseband --corner ss_cold --samples 0 -j 1`). The load segments are now 6.2 um long, for 400 Ohm, and the pole reads 351 MHz at ss_cold in the same command. The other nets did not move (`make layout-caps`). With these loads the core measures 105.8 by 94.2 um (9964 um2), bbn carries 45.2 fF and all the wiring 1296 fF, and the table above keeps the figures of the 7.1 um draft.
