# Tap via stacks under the least m3 area

The first three-column drawing failed DRC with 5 KLayout and 25 Magic errors of m3.6 (least m3 area 0.24 um2). The taps of the DAC switch rows and of the quad and loads are tied to their trunks by a via stack, and where no bus of the same net meets the stack, the m3 left by via2 and via3 covers only about 0.14 um2. Every via stack now carries an m3 pad of 0.6 by 0.6 um, and DRC is clean.
