# Bleed-2 current with and without the LO

The running LO lifts the quad tail by about 0.12 V. The driver (L = 0.15) then carries about 0.14 mA more and bleed 1 about 0.08 mA less, so the quad takes about 0.2 mA more per side, and bleed 2 must give that current back to keep the load drop. No static replica sees the LO, so bleed 2 cannot sit inside a 0.08 to 0.25 mA window both with and without the LO.

With the replica set for the plain operating point (quad reference 185 uA), bleed 2 was cut off without the LO at tt and ss_cold. The loop then held vb_p2 at 1.61 V, and once the LO started it slewed at about 26 mV/ns to 0.49 V, so the common mode settled only 45 ns later at ss_cold. That is later than the gain window and later than the first decisions of the trim search.

The quad reference is therefore 205 uA, and bleed 2 stays on without the LO (13, 39 and 74 uA at ss_cold, tt and ff_hot). With the LO running it carries 0.24, 0.25 and 0.29 mA, and the loop settles within about 15 ns of the LO starting at every corner. On the extracted core, with 624 Ohm loads and a common-mode reference of twelve 639 Ohm resistors, it carries 0.213, 0.240 and 0.287 mA at ss_cold, tt and ff_hot (trim bench of the sign-off run that the README names). The budget for bleed 2 is revised to 0.2 to 0.3 mA with the LO running. Its saturation margin at that current is at least 115 mV at every corner.

The figures come from an operating point and a 150 ns transient of mixer_top with the LO at 3.960 GHz, and from the trim and stability benches (`signoff sim signoff/majorband.toml trim stability --corner tt,ss_cold,ff_hot --samples 0`).
