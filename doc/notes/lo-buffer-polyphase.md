# LO polyphase placement and matching

The first cut placed the polyphase after a 1 mA input gain stage, which left the limiters about 0.11 V per side at tt and no power for a gain stage per phase. The polyphase now sits at the LO port, where the 50 Ohm source drives it directly, and its 1.99 kOhm resistors keep the port above 1.2 kOhm per side. With 32 um gain stage gates on its outputs only 0.2 of the port voltage reached them. At 8 um per side 0.38 of it does.

Driving all four polyphase inputs (in, in, out, out) gains 3 dB, but the notch residual then appears as a phase error. In a design deck with a lumped quad gate load it read 2.6 deg at ff_hot and 3.432 GHz and 2.3 deg at ss_cold and 4.488 GHz. With only phases 0 and 180 driven, each stage splits its input into an RC and a CR branch, whose outputs stay 90 deg apart at every frequency. The residual then appears as an amplitude difference, which the limiters reduce, and the departure from 90 deg is about 0.25 deg at every corner and band.

The resistors were first 0.69 um wide and 3.1 um long. The kit gives such a resistor about 1.4% sigma in its body and 1.6% in its head, and four fixed-seed mismatch samples at tt gave a departure from 90 deg of up to 1.50 deg. At 1.41 um wide and 7.43 um long the same samples give at most 0.88 deg, and the amplitude falls by about 1%. A 2.85 um width would lose about 5% of amplitude to the resistors' parasitic capacitance.
