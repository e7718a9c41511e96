# I/Q gain bench with an ideal quadrature

The iq_gain testbench drives mixer_iq_top as the gain testbench drives mixer_top, with the RF at -30 dBm 132 MHz above each band's LO and both paths at the mid code. It writes one raw file per band, and `python3 -m majorband.iq gain` reads the complex IF amplitudes of the I and Q outputs over the same three IF periods as the single mixer's gain. The LO fundamental at each of the four quad gates is fitted over the same window, which holds a whole number of LO periods in every band.

## Sign

The Q LO lags the I LO by 90 deg, so with the RF above the LO the Q output leads the I output by 90 deg. The wanted tone of I - jQ then lies at +IF, and the image rejection is the ratio of its power to that at -IF. The phase error is signed against the nearer of +90 and -90 deg, so I and Q swapped keep a small phase error but turn the image rejection negative.

## Reading with an ideal LO

Before lo_buffer was available, the testbench was run at tt with the core extracted and a stand-in for lo_buffer that drives each quad gate network from its own 0.4 V peak sine through 50 Ohm, in exact quadrature. The figures therefore show the paths alone.

| Figure | 3.432 GHz | 3.960 GHz | 4.488 GHz |
|---|---|---|---|
| Gain of I, Q | 12.74, 12.74 dB | 12.38, 12.37 dB | 11.80, 11.79 dB |
| Phase error | 0.031 deg | -0.029 deg | -0.041 deg |
| Gain imbalance | -0.007 dB | -0.008 dB | -0.001 dB |
| Image rejection | 65.9 dB | 65.7 dB | 68.7 dB |
| LO peak at the quad gates | 0.369 V | 0.369 V | 0.369 V |
| Supply power | 15.6 mW | 15.6 mW | 15.6 mW |

The paths add less than 0.05 deg and 0.01 dB, so nearly all of the quadrature and imbalance budget is left to lo_buffer. The gain of each path is 0.6 to 1.1 dB below the single mixer's at tt, and its spread over the bands grows from 0.49 to 0.95 dB (gain testbench on the same commit, 13.33, 13.27 and 12.85 dB). The loss grows toward the top band, and its cause in the shared ladder has not been traced yet. The LO at the gates is 0.369 V peak from a 50 Ohm source, near the low end of the 0.36 to 0.44 V window, and the supply power does not yet contain lo_buffer.

The run takes about 80 s of CPU time on one thread, post script included.

## With lo_buffer

The stand-in has been replaced by lo_buffer in every bench. The paths still lose about 1 dB against the single mixer, because the shared ladder's degeneration is 1.15 nH rather than half of the single mixer's 1.7 nH (the S11 sweep of the pair needed the larger value), so each driver's gate sees less of the source. The README gives the pair's figures from the sign-off run.
