# Core floorplan in three columns

The core was a column 78.4 by 155.6 um with the DAC rows in its upper half, so the outputs reached the DAC switches through long vertical trunks. It is now drawn in three columns. The signal stack (driver pair, bleed 1, quad, loads and bleed 2, bottom to top) stands in the middle, with DAC side N on its left and side P on its right. Each DAC column has its switch row on top and its four unit rows below, and the switch row is placed so that its output bus runs at the height of the load centres. The load bodies carry no m3, so that bus can enter the stack there and reach the output trunk, which stands on m4 over the end of the quad row. The driver drain trunks stand over the left end of the stack, below the output trunks. The local DAC trunks stand on the outer sides, and every tap is tied by a via stack to the vdd or vss trunk of its column.

The half-LSB pair (two 2 um by 1 um fingers in series, sharing one middle strip) is drawn as its own device at the end of the bottom DAC row, right beside the LSB finger, and its switch is the seventh of the switch row.

## Results

You can reproduce the wiring figures with `make layout-caps` and the rest with `signoff run signoff/mixer_core.toml`.

| Figure | Column drawing | Three columns |
|---|---|---|
| Size | 78.4 by 155.6 um | 105.8 by 87.9 um |
| Area (mixer_core.area_um2) | 12195 um2 | 9302 um2 |
| bbp, bbn | 37.0, 35.8 fF | 35.2, 34.9 fF |
| dp, dn | 30.7, 34.4 fF | 29.4, 33.3 fF |
| tp, tn | 13.4, 15.2 fF | 13.5, 15.2 fF |
| gp, gn | 12.6, 13.2 fF | 12.7, 13.2 fF |
| All wiring (mixer_core.wiring_fF) | 1240 fF | 1201 fF |
| Trim half-span, tt, ss_cold, ff_hot | 67.2, 76.2, 56.7 mV | 67.3, 76.2, 56.7 mV |

The output wiring fell by only about 1 fF, although each output now also carries the half-LSB switch. The trunks and buses are no longer the main part of it. Most of the 11 to 13 fF to vdd is the coupling between the bleed-2 drain strips and their vdd source strips and the n-well under the output buses, and most of dp and dn is the coupling of each drain strip to its neighbouring source strips. Only smaller devices will reduce these. With the driver at four 3 um fingers a side and bleed 1 at eight 4 um fingers with L = 1, the script drew the core with no DRC error and an LVS match, and dp fell to 13.9 fF.

## Resizing

The driver, bleed-1 and load sizes are set once at the top of layout/mixer_core.tcl (finger width, length, fingers per unit and units per side, and the load segment width and length). A resize changes those lines and cells/mixer_core.spice together. The finger pitch is derived for L = 0.15 and for L of 0.25 um and above, and a length between these must be checked in DRC.
