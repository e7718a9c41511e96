# Gain below 5 dB at ff_hot

With 2 nH of degeneration the gain bench read 7.1, 7.3 and 6.8 dB at tt but 4.47, 4.96 and 4.74 dB at ff_hot. The bias currents are mirrored from a fixed iref, so the driver's transconductance does not rise at 85 C while the loads fall with the low resistor corner. The driver and quad also carry about 20% and 35% more current at ff_hot, because the quad gate bias follows vdd and the short driver has a low output resistance. Bleed 2 takes that excess, reaches 0.51 mA and sits at the edge of saturation (0.35 V across it, 0.32 V saturation voltage), and its output conductance triples.

Raising the driver and bleed-1 currents by 25% made it worse (3.2 dB at 3.432 GHz, ff_hot). The wider bleed 1 shunts more of the RF current at the driver drain, and bleed 2 gets no more headroom.

The fix lowers the degeneration to 1.3 nH per side. The transconductance from the available amplitude rises from about 7.4 to 8.4 to 9.2 mS per side at tt, still inside the 6.5 to 10 mS budget, and the RF current at -15 dBm stays at 0.46 of the quad current. The gain bench then reads 8.3, 8.7 and 8.3 dB at tt and 5.35, 6.02 and 5.95 dB at ff_hot, and S11 does not move by more than 0.1 dB. A lower Ls gives little more, because the gate-drain and gate-source capacitance then set the input current.

The bleed-2 saturation voltage at ff_hot is still over its 0.2 V budget. A bias that holds the quad current against vdd and temperature is left for the corner closure.

The replica bias of the corner closure fixed that. Bleed 2 carries 0.29 mA at ff_hot with 115 mV of saturation margin, and the gain bench reads 6.64, 7.30 and 7.22 dB there (see the note on gain and pole margins).
