# Noise figure well above the stretch limit

The noise bench estimates a DSB noise figure of 19.3 dB at tt (17.2 dB at ss_cold, 21.4 dB at ff_hot) against the 12 dB stretch limit. With 2 nH of degeneration it read 20.2 dB at tt, and 15 to 16 dB already with the quad held switched. In that run, with the quad switched, the two driver devices give about 30% of the output noise, bleed 1 about 27%, bleed 2 about 15% and the ladder with its termination about 9%. The driver's own gm (about 19 mS) is degenerated to 8.4 to 9.2 mS from the available amplitude (7.2 to 7.6 mS with 2 nH) to meet the gain and IIP3 budget, so its noise referred to the input is several times larger than with its full gm. The estimate is pessimistic because it takes the output-side noise with the quad balanced, where the quad noise peaks.
