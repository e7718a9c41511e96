# The LO raises bleed-2 current

The running LO lifts the quad tail by about 0.11 V at tt. The driver (L = 0.15) then carries about 0.14 mA more and bleed 1 about 0.08 mA less, so each quad side takes about 0.2 mA more. Because the loads keep their drop, bleed 2 must supply that extra current, so it moves toward its saturation limit and not toward cut-off. The first bias point put bleed 2 at 0.05 mA without LO and 0.26 mA with it, and with the real tail coils it was cut off without LO. The loop then started saturated and took more than 30 ns to slew vb_p2 into range. The fix biases bleed 2 near 0.1 mA without LO (0.33 mA with it), doubles the cm_loop tail to 40 uA, and leaves the benches 35 to 40 ns to settle.

The replica bias of the corner closure keeps bleed 2 on without the LO instead, and the loop now settles within about 15 ns of the LO starting. See the note on bleed-2 current with and without the LO.
