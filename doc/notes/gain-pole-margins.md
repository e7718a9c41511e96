# Gain and pole margins on the schematic

The first cut met its rows with little room: 5.35 dB of gain at ff_hot against 5 dB, and a 310 MHz pole at ss_cold against 300 MHz. Extraction adds capacitance on the quad tail and the outputs, so both margins were restored on the schematic before drawing, with a target of 6.5 dB at every band and corner and a pole of at least 315 MHz.

The gain margin came from the bias. With the quad current held by the replica and bleed 2 in saturation at ff_hot, the worst band at ff_hot rose from 5.35 dB to 6.9 dB.

The pole is set by 0.5 pF of load plus about 0.28 pF of the node's own capacitance at ss_cold. Taking the offset lowpass off the node moves the pole from 312 MHz to 410 MHz, so the lowpass arm and the preamp input (about 0.19 pF as seen through 3 kOhm near 300 MHz) are most of it. The lowpass must stay near 200 MHz and the preamp pair's area is set by the comparator's offset, and a narrower bleed 2 saved only 4 fF, so the loads were shortened instead, from 690 Ohm to 667 Ohm. The twelve resistors of the common-mode reference were shortened with them, so the load current stays twelve times the reference current.

Both bounds hold together, and the gain margin is the thinner one. At tt, ss_cold and ff_hot the worst band gives 8.34, 9.01 and 6.64 dB, and the pole is 366, 327 and 436 MHz. These figures come from the sign-off run of commit d957398, on the schematic with wire estimates. The note on margins on the extracted core gives the figures of the drawn core.

The gain bench now runs the LO for four IF periods (30.3 ns) before the RF tone starts, because the common-mode loop needs up to 15 ns to settle after the LO starts, and its window was open from 7.6 ns before.
