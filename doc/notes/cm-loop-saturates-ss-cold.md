# cm_loop in triode at ss_cold

At ss_cold the 2/0.5 PMOS mirror diode of cm_loop needed 1.42 V of source-gate voltage at 20 uA, so the mirror node sat at 0.28 V and the sense device of the input pair had 38 mV across it. The loop's DC gain fell to about 28 dB, and the common mode sat 18 to 40 mV from its reference. Without the LO, bleed 2 was cut off and the loop had no gain at all.

The mirror is now 10/0.5 (two fingers), which lifts its node well clear of the pair's tail. A sense divider of 0.85 was tried to give the tail device more room at ss_cold, but at sf, -40 C and 1.7 V the slow PMOS needs vb_p2 down at 0.42 V while the fast NMOS pair lifts its tail to 0.34 V, and both input devices kept only 18 mV of margin (loop gain 16 dB). The divider is back at 0.8. Every cm_loop device now has at least 67 mV between Vds and Vdsat with the LO running at tt, ss_cold, ff_hot, ss at -40 C with typical passives, and sf at -40 C and 1.7 V, and the loop's DC gain is 30.9, 31.7 and 29.6 dB at tt, ss_cold and ff_hot (26.3 dB at sf, -40 C and 1.7 V).

The higher gain moved the crossover to 88 MHz at ss_cold and the phase margin fell to 45.4 degrees. The compensation capacitor was doubled to 1.15 pF (24 um by 24 um), which gives 69.5, 62.9 and 74.5 degrees at tt, ss_cold and ff_hot.

## Low poly at ss and -40 C

At ss, -40 C, 1.7 V with low passives the loads are 353 Ohm and the output common mode sits highest, so the pair's tail rises toward the mirror node. The loop's DC gain read 27.7 dB there, under the 29 dB margin row, with 68 mV on the sense device. After the new reference string (note on bleed-2 current at the corner crossings) it read 27.8 dB with 66 mV. Each step below was run in the stability bench at that crossing with the core extracted, and the phase margin at ss_cold is given where it fell.

| Pair | Mirror | Sense divider | DC gain | Sense device margin | Phase margin |
|---|---|---|---|---|---|
| 32/0.5 | 10/0.5 | 0.35 by 60 um | 27.8 dB | 66 mV | 66.1 deg |
| 32/0.5 | 20/1 | 0.35 by 60 um | 28.5 dB | 45 mV | 62.9 deg |
| 32/1 | 10/0.5 | 0.35 by 60 um | 30.0 dB | 51 mV | 59.6 deg |
| 32/1 | 20/0.5 | 0.35 by 60 um | 30.0 dB | 105 mV | 52.5 deg at ss_cold |
| 32/1 | 40/1 | 0.35 by 60 um | 31.5 dB | 82 mV | 48.3 deg at ss_cold |
| 32/1 | 40/1 | 0.35 by 30 um | 31.4 dB | 82 mV | 57.7 deg at ss_cold |

The pair's output resistance limited the gain, so L = 1 on the pair gave most of it, and the longer mirror needed its width to keep the sense device in saturation. The longer pair doubles the gate capacitance that the sense divider drives. With the 60 um resistors the divider's source resistance and that capacitance put a pole near the 24 MHz crossover, and the phase margin at ss_cold fell to 48.3 degrees. Resistors of half the length restore it. They take about 8 uA from each output and put about 68 kOhm across the outputs, and the gain at tt moved by less than 0.02 dB.

The loop's DC gain is now 31.3 dB at ss_cold_low_rc and 35.5 to 39.8 dB at the other corners and crossings. The phase margin is 55.7 to 66.2 degrees, least at ff, -40 C, 1.9 V.

The start-up bench now settles in 150, 175 and 120 ns at tt, ss_cold and ff_hot, against 128 ns at most before. At ss_cold the bias changes of the note on bleed-2 current at the corner crossings add 26 ns and the cm_loop sizes 21 ns, while vb_p2 slews down from vdd after the ramp. The outputs still settle before the 200 ns that the README leaves before en.
