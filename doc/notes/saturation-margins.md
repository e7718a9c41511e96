# Saturation margins with the LO running

The trim and stability benches print, for each device group, the mean of |Vds| less |Vdsat| over 40 LO periods with the LO at 3.960 GHz, and the least of them as sat_min_mv, which the project row saturation_margin holds at 50 mV or more. The trim bench takes code 0, where every unit of one DAC is on.

| Device | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| driver | 391 mV | 295 mV | 498 mV |
| bleed 1 | 825 mV | 897 mV | 740 mV |
| bleed 2 | 219 mV | 286 mV | 146 mV |
| DAC unit (LSB) | 175 mV | 209 mV | 136 mV |
| cm_loop pair, sense side | 243 mV | 182 mV | 303 mV |
| cm_loop pair, output side | 257 mV | 185 mV | 316 mV |
| cm_loop tail | 176 mV | 67 mV | 287 mV |
| cm_loop mirror, diode and output | 955 and 942 mV | 1093 and 1090 mV | 832 and 819 mV |

The cm_loop tail is the tightest device, at ss_cold, because the sense divider must stay at 0.8 for the slow PMOS, fast NMOS crossing (see the note on cm_loop in triode at ss_cold).

The quad is printed too but is left out of the least margin. Over an LO period each switch is off for part of the time and in triode near the LO peak, so its mean says little about headroom. Its mean is 692 to 702 mV at the three corners.

The core's devices are read through the sense copies of benches/core_sense.spice, which take the core's port voltages through VCVS, so the figures stay readable once the core is extracted. At tt they agree with direct probes of the core within 0.02 mV.

The figures come from the trim bench of the sign-off run that the README names (`signoff run signoff/majorband.toml`).
