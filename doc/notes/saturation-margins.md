# Saturation margins with the LO running

The trim and stability benches print, for each device group, the mean of |Vds| less |Vdsat| over 40 LO periods with the LO at 3.960 GHz, and the least of them as sat_min_mv, which the project row saturation_margin holds at 50 mV or more. The trim bench takes code 0, where every unit of one DAC is on.

| Device | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| driver | 391 mV | 295 mV | 498 mV |
| bleed 1 | 825 mV | 901 mV | 737 mV |
| bleed 2 | 205 mV | 277 mV | 127 mV |
| DAC unit (LSB) | 160 mV | 193 mV | 123 mV |
| cm_loop pair, sense side | 232 mV | 171 mV | 292 mV |
| cm_loop pair, output side | 253 mV | 186 mV | 305 mV |
| cm_loop tail | 187 mV | 76 mV | 299 mV |
| cm_loop mirror, diode and output | 955 and 935 mV | 1094 and 1079 mV | 832 and 820 mV |

The cm_loop tail is the tightest device, at ss_cold, because the sense divider must stay at 0.8 for the slow PMOS, fast NMOS crossing (see the note on cm_loop in triode at ss_cold).

The quad is printed too but is left out of the least margin. Over an LO period each switch is off for part of the time and in triode near the LO peak, so its mean says little about headroom. Its mean is 713 to 720 mV at the three corners.

The core's devices are read through the sense copies of benches/core_sense.spice, which take the core's port voltages through VCVS, so the figures stay readable once the core is extracted. At tt they agree with direct probes of the core within 0.02 mV.

The figures come from the trim bench of the sign-off run of the circuit before the low-noise input (`signoff run signoff/majorband.toml`), with the core extracted. The sign-off report gives the least margins of this release (section Project rows).
