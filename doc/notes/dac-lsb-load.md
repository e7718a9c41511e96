# DAC LSB against the real load

A 1.45 uA LSB gave a half-span near 44 mV instead of 63 mV. The output resistance of the quad and of bleed 2 brings the effective load to about 540 Ohm with the LO running, not 690 Ohm. The DAC reference now sets the LSB near 1.9 uA, which gives a half-span of 68 mV at tt. The unit fingers were widened to 2 um at the same time, so that the units keep Vdsat below 0.2 V.
