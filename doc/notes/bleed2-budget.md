# Bleed-2 current with and without the LO

The running LO lifts the quad tail by about 0.12 V. The driver (L = 0.15) then carries about 0.14 mA more and bleed 1 about 0.08 mA less, so the quad takes about 0.2 mA more per side, and bleed 2 must give that current back to keep the load drop. No static replica sees the LO, so bleed 2 cannot sit inside a 0.08 to 0.25 mA window both with and without the LO.

With the replica set for the plain operating point (quad reference 185 uA), bleed 2 was cut off without the LO at tt and ss_cold. The loop then held vb_p2 at 1.61 V, and once the LO started it slewed at about 26 mV/ns to 0.49 V, so the common mode settled only 45 ns later at ss_cold. That is later than the gain window and later than the first decisions of the trim search.

The quad reference was therefore raised to 205 uA, and bleed 2 stayed on without the LO (13, 39 and 74 uA at ss_cold, tt and ff_hot). With the LO running it carried 0.24, 0.25 and 0.29 mA, and the loop settled within about 15 ns of the LO starting at every corner. The budget for bleed 2 is revised to 0.2 to 0.3 mA with the LO running.

The bias now holds that budget at the corner crossings too (note on bleed-2 current at the corner crossings). With the 400 Ohm loads, a reference string that tracks them and a 322 uA quad reference under a replica that sees the LO's tail lift, bleed 2 carries 0.222, 0.245 and 0.273 mA at ss_cold, tt and ff_hot on the extracted core, and 0.214 to 0.277 mA at the seven crossings. Its saturation margin is at least 176 mV at every corner and crossing. Without the LO the cm_loop keeps 29.7 to 37.1 dB of DC gain, so bleed 2 stays on there as well.

The figures come from an operating point and a 150 ns transient of mixer_top with the LO at 3.960 GHz, and from the trim and stability benches (`signoff sim signoff/majorband.toml trim stability --corner tt,ss_cold,ff_hot --samples 0`).
