# Tail coils give little tilt

The plan expected the driver's current to fall by about 2.3 dB from 3.432 to 4.488 GHz, as it does with an omega_T*Ls match, and the tail coils to win back about 1.5 dB of it. With the shunt-terminated ladder the gate sees about the available amplitude in every band, and the transconductance into the quad tail is flat within 0.3 dB (7.2 to 7.6 mS per side at tt with 2 nH of degeneration, 8.4 to 9.2 mS with 1.3 nH). The 3.3 nH coil resonates with the driver-side capacitance far above the band, so it tilts the RF current up by only about 0.3 dB, and 6.5 nH gives 0.4 dB. The coil stays at 3.3 nH, and the gain bench decides whether the conversion gain needs more tilt.
