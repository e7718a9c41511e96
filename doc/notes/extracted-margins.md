# Margins on the extracted core

On the schematic the pole at ss_cold was 329 MHz and the worst gain 6.6 dB (ff_hot, 3.432 GHz). The first extraction of the drawn core gave 283 MHz, under the 300 MHz row, while the gain held at 6.3 dB.

In the pole bench's switched state each output reaches its quad tail through the switch that is on, and at 300 MHz the tail coil joins the tail to the driver drain. The output node therefore carries the wiring of bbp, tp and dp together, about 90 fF a side in the first drawing against 23 fF of estimates in the schematic, and the preamp lowpass already takes about 0.19 pF of the node (see the note on gain and pole margins).

These steps were taken, each measured with `signoff sim signoff/majorband.toml baseband --corner ss_cold --samples 0` on the extracted core and with Magic's capacitance by net (`make layout-caps`):

| Step | bbp | dp | tp | Pole at ss_cold |
|---|---|---|---|---|
| first drawing, two-finger units, 0.3 um bus gaps, 667 Ohm | 54 fF | 40 fF | 14 fF | 283 MHz |
| ten-finger driver and bleed-1 units, 0.8 and 1.6 um bus gaps | 39 fF | 31 fF | 14 fF | |
| DAC units as four 15- and 16-finger rows a side, switches next to the outputs | 48 fF | 31 fF | 14 fF | 285 MHz |
| devices written per finger (see the note on multi-finger models) | | | | 288 MHz |
| bbn load segments turned over, outputs at opposite ends | 48 fF | 31 fF | 13 fF | |
| loads 624 Ohm (two parallel 9.69 um segments) | | | | 311 MHz |
| bbp trunk between the DAC sides, away from the side N switches | 37 fF | 31 fF | 13 fF | 315 MHz |

The DAC's own current nodes also reach the outputs through the switches that are on, and these carry about 38 fF each for the upper bits. Most of what is left on dp and bbp is the coupling between each drain strip and its neighbouring source strips, which any drawing of these devices has.

The loads were shortened by 6.5 %, which costs about 0.6 dB of gain. The twelve resistors of the common-mode reference were lengthened to 639 Ohm rather than shortened with them, because bleed 2 otherwise reached 0.302 mA at ff_hot against its 0.3 mA budget.

The worst gain on the extracted core is 5.99 dB (ff_hot, 3.432 GHz) and the pole 315 MHz (ss_cold). Both rows are met, but the 6.5 dB gain target that the architecture set for the worst corner is not, and the pole keeps 5 % over its row.
