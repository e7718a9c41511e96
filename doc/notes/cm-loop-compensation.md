# cm_loop compensation after the slew fix

Doubling the cm_loop tail current and cutting the vb_p2 capacitor to 0.29 pF gave enough slew, but the phase margin at tt fell to 44 degrees at a 97 MHz crossover. The capacitor is now 0.58 pF (17 um by 17 um MIM). That gives 57 degrees at tt, which is below the 60 degree budget but above the 45 degree limit.

The wider mirror of the corner closure raised the loop gain, and the margin fell to 45 degrees at ss_cold, so the capacitor is now 1.15 pF (24 um by 24 um). See the note on cm_loop in triode at ss_cold.
