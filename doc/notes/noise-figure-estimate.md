# Noise figure well above the stretch limit

The noise bench estimates a DSB noise figure of 20.2 dB at tt against the 12 dB stretch limit, and 15 to 16 dB already with the quad held switched. With the quad switched, the two driver devices give about 30% of the output noise, bleed 1 about 27%, bleed 2 about 15% and the ladder with its termination about 9%. The driver's own gm (about 19 mS) is degenerated to about 7.5 mS from the available amplitude to meet the gain and IIP3 budget, so its noise referred to the input is several times larger than with its full gm. The estimate is pessimistic because it takes the output-side noise with the quad balanced, where the quad noise peaks.
