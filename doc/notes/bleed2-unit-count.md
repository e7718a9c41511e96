# Bleed-2 unit count in the redrawn core

The first LVS of the three-column drawing found XB3 and XB4 at 80 um of width in the layout against 40 um in the schematic. The bleed-2 row was given four units a side where the schematic has two four-finger units a side. The row now interleaves two units a side, and LVS matches.
