# Noise figure well above the stretch limit

The noise bench estimates a DSB noise figure of 15.9 dB at tt (14.1 dB at ss_cold, 17.8 dB at ff_hot) against the 12 dB stretch limit, with the core extracted. The terms, the method and the commands are in the note on the noise figure estimate by terms. The earlier bench read 19.0, 17.5 and 20.7 dB, because it counted the output-side noise twice and held the quad at balance for the whole LO cycle.

The worst band is 3.432 GHz at every corner. At tt the driver gives 13.7 of F − 1 and bleed 1 gives 6.1, against 7.3 for the quad, 3.2 for bleed 2, 2.5 for the loads, 2.4 for the ladder and 1.6 for the gate termination. The driver's own gm (about 19 mS) is degenerated to 8.4 to 9.2 mS from the available amplitude to meet the gain and IIP3 budget, so its noise referred to the input is several times larger than with its full gm. The termination takes half the available power at the gate, and bleed 1 adds its drain noise at the driver drain without adding transconductance.

The fix is the low-noise input: the driver's gate resonated without a termination resistor, a quieter bleed 1, and an output side that falls about threefold by itself. The table in the note on terms is the baseline for that work.
