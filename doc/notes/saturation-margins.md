# Saturation margins with the LO running

The trim and stability benches print, for each device group, the mean of |Vds| less |Vdsat| over 40 LO periods with the LO at 3.960 GHz, and the least of them as sat_min_mv, which the project row saturation_margin holds at 50 mV or more. The trim bench takes code 0, where every unit of one DAC is on.

| Device | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| driver | 404 mV | 309 mV | 510 mV |
| bleed 1 | 814 mV | 886 mV | 729 mV |
| bleed 2 | 190 mV | 265 mV | 136 mV |
| DAC unit (LSB) | 159 mV | 195 mV | 119 mV |
| cm_loop pair | 243 mV | 182 mV | 303 mV |
| cm_loop tail | 176 mV | 67 mV | 287 mV |
| cm_loop mirror | 941 mV | 1089 mV | 819 mV |

The cm_loop tail is the tightest device, at ss_cold, because the sense divider must stay at 0.8 for the slow PMOS, fast NMOS crossing (see the note on cm_loop in triode at ss_cold).

The quad is printed too but is left out of the least margin. Over an LO period each switch is off for part of the time and in triode near the LO peak, so its mean says little about headroom. Its mean is 695 to 780 mV at every corner and crossing.

The figures come from `signoff sim signoff/majorband.toml trim stability --corner tt,ss_cold,ff_hot --samples 0` on the corner-closure circuit.
