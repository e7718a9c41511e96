# Comparator chain too slow after a large step

With a 15 kOhm, 60 µA preamp and a 4.3 kOhm lowpass, a 1 mV input that followed a 30 mV step of the other sign was decided wrongly at every strobe. The preamp's input pair, with its Miller part, loads each lowpass arm with about 230 fF, so the lowpass pole sat at 128 MHz, not at the 185 MHz computed from the gate capacitance alone. The preamp output pole near 150 MHz added to the lag. The lowpass arm is now 3.0 kOhm (pole near 205 MHz), and the preamp runs 120 µA into 7.5 kOhm loads, which resolves all 16 strobes of the bench at tt, ss_cold and ff_hot.

The same case later failed at ff, -40 C, 1.9 V and at ff, 85 C, 1.9 V with high passives, where the strobe comes earliest. The preamp now has cascodes, which take the Miller part of its input capacitance off the lowpass (note on the comparator decisions at the fast crossings).
