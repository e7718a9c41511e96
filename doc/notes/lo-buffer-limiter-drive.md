# LO limiter is short of drive at ff_hot

The gain stage cannot swing the limiter's 20 um gates far enough at 4 GHz to switch the pair fully. At tt its output is about 0.16 V per side against about 0.14 V from the polyphase. The limiter therefore works partly as an amplifier, and the amplitude at the quad gates follows the gain of both stages more than the limiter's tail current. That gain falls at 85 C.

With both gain stage tails mirrored from iref (0.4 mA), the amplitude was 0.39 to 0.41 V at tt but 0.33 to 0.36 V at ff_hot. The limiter tail carried 22% more current at ff_hot than at tt, and a steeper tilt of the tail reference moved the ff_hot amplitude by only 1%. A tail made only of a resistor from the gain stage source overcorrected, so ss_cold fell to 0.25 to 0.26 V.

The fix splits each gain stage tail into a 250 uA mirror and a res_high_po of 2.8 kOhm (about 130 uA at rest), which carries more current at ff and 85 C and less at ss and -40 C. The gate bias was raised to 0.7 of vdd to keep that part moderate. The spread then fell to 0.38 to 0.43 V over the three corners and bands. These figures are from a design deck that loaded each buffer output with the lo_coupling parts and two 24 um kit nfets, not from lo_drive. The lo_drive figures of the final circuit are in the note on the LO buffer for the I/Q pair.

The limiter tail first used devices of L = 0.5. Their gate-source voltage at 1.6 mA put vb_tail near 1.16 V, and the pair's source at 0.45 V left the tail in triode, so the tail current fell with the gain stage's common mode. The tail now uses 7.5/0.25 fingers. Its replica is 7.5/2 for the reasons in the note on the LO buffer drive at the corner crossings, and vb_tail is about 0.97 V at tt.
