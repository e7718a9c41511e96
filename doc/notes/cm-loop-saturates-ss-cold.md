# cm_loop in triode at ss_cold

At ss_cold the 2/0.5 PMOS mirror diode of cm_loop needed 1.42 V of source-gate voltage at 20 uA, so the mirror node sat at 0.28 V and the sense device of the input pair had 38 mV across it. The loop's DC gain fell to about 28 dB, and the common mode sat 18 to 40 mV from its reference. Without the LO, bleed 2 was cut off and the loop had no gain at all.

The mirror is now 10/0.5 (two fingers), which puts its node 0.46, 0.27 and 0.88 V higher at tt, ss_cold and ff_hot. The sense and reference dividers take 0.85 of their input in place of 0.8, which lifts the pair's tail so that the tail device keeps its margin at ss_cold. Every cm_loop device now has at least 116 mV between Vds and Vdsat at every corner with the LO running, and the loop's DC gain is 30.1, 30.0 and 29.2 dB at tt, ss_cold and ff_hot.

The higher gain moved the crossover to 88 MHz at ss_cold and the phase margin fell to 45.4 degrees. The compensation capacitor was doubled to 1.15 pF (24 um by 24 um), which gives 67.0, 60.8 and 72.6 degrees.
