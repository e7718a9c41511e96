# cm_loop saturates without LO at ss_cold

At ss_cold, with no LO, the quad current is too small for the loads to reach vcm_ref, so bleed 2 is cut off and the common mode sits at 1.36 V against a 1.24 V reference. The loop then has no gain, and the stability bench prints `loop_saturated_plain = 1` in place of the plain phase margin. With the LO running the loop holds (bleed 2 near 0.14 mA), and the locked phase margin is taken at that LO-equivalent point. The loop also keeps a systematic error of about 50 mV at ss_cold with the LO, because its DC loop gain is only about 28 dB. Neither is fixed yet.
