# cm_loop in triode at ss_cold

At ss_cold the 2/0.5 PMOS mirror diode of cm_loop needed 1.42 V of source-gate voltage at 20 uA, so the mirror node sat at 0.28 V and the sense device of the input pair had 38 mV across it. The loop's DC gain fell to about 28 dB, and the common mode sat 18 to 40 mV from its reference. Without the LO, bleed 2 was cut off and the loop had no gain at all.

The mirror is now 10/0.5 (two fingers), which lifts its node well clear of the pair's tail. A sense divider of 0.85 was tried to give the tail device more room at ss_cold, but at sf, -40 C and 1.7 V the slow PMOS needs vb_p2 down at 0.42 V while the fast NMOS pair lifts its tail to 0.34 V, and both input devices kept only 18 mV of margin (loop gain 16 dB). The divider is back at 0.8. Every cm_loop device now has at least 67 mV between Vds and Vdsat with the LO running at tt, ss_cold, ff_hot, ss at -40 C with typical passives, and sf at -40 C and 1.7 V, and the loop's DC gain is 30.9, 31.7 and 29.6 dB at tt, ss_cold and ff_hot (26.3 dB at sf, -40 C and 1.7 V).

The higher gain moved the crossover to 88 MHz at ss_cold and the phase margin fell to 45.4 degrees. The compensation capacitor was doubled to 1.15 pF (24 um by 24 um), which gives 69.5, 62.9 and 74.5 degrees at tt, ss_cold and ff_hot.
