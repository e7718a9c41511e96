# Bleed-2 current at the corner crossings

Each output node balances the quad current against the load, bleed 2 and the DAC units, so bleed 2 carries whatever the quad takes beyond the other two:

I_b2 = I_quad + I_sense - I_load - I_dac

The cm_loop holds the output common mode at vcm_ref, so I_load = (vdd - vcm_ref) / R_L. With the first reference string, vdd - vcm_ref was the string's resistance R_str times its current, which was the mirrored 41 uA plus the cm_loop reference divider's current, vcm_ref / R_div:

I_load = (R_str / R_L) * (I_mirror + vcm_ref / R_div)

R_str / R_L stays within 0.3 % of 18.05 over every corner, because both are res_high_po of width 2.85. The second term does not track. It falls as the sheet resistance rises, and 18 times any change in the divider's current reaches the loads.

## Arithmetic of the first bias

The operating points below come from the trim bench's deck at code 0 with the schematic core, averaged over its 40 LO periods. Currents are per side, and the changes are taken from tt.

| Corner | Quad | Mirror, divider | Load | Quad change less load change | Bleed 2 change |
|---|---|---|---|---|---|
| tt | 1.220 mA | 41.3, 9.3 uA | 0.913 mA | | |
| ss_cold (high poly) | 1.187 mA | 42.0, 7.9 uA | 0.900 mA | -20 uA | -23 uA |
| ss_cold_low_rc | 1.185 mA | 42.0, 11.2 uA | 0.962 mA | -83 uA | -82 uA |
| ff_hot (low poly) | 1.262 mA | 40.8, 11.2 uA | 0.937 mA | +18 uA | +22 uA |
| ff_hot_high_rc | 1.258 mA | 40.7, 7.9 uA | 0.876 mA | +76 uA | +80 uA |
| ff_cold_high | 1.276 mA | 41.7, 9.9 uA | 0.933 mA | +36 uA | +38 uA |

Three causes add up:

- The divider's current, 7.9 uA at high poly and 11.2 uA at low poly, moves the load current by 18.05 times 3.3 uA, or 60 uA. The sign-off corners pair ss with high poly and ff with low poly, so there this term works against the process. At the two passive crossings it works with it.
- The quad current moves 90 uA, from 1.186 mA (ss, -40 C, 1.7 V) to 1.276 mA (ff, -40 C, 1.9 V). The replica held it at four times the 285 uA reference without the LO, and the LO's lift of the core tail, which the replica did not see, added 46 to 136 uA.
- The string's 7.8 um mirror finger lies in another model bin than the 5 um reference fingers. It copied 42.0 uA at ss_cold and 40.5 uA at ff_hot_low, which moves the load by 27 uA in the same sense as the quad.

## Changes

The string now carries 150 uA from six fingers of the reference diode's own 5/1 size through three res_high_po segments of 2.85 by 6.5 um, so R_str / R_L is 6.24. The reference divider in cm_loop is three times as long and takes about 3 uA, which moves the load by about 7 uA between the poly corners.

The replica quad slice takes its gate from its own divider at 0.82 of vdd, 0.155 V above vlo_cm at 1.8 V. The replica's drain then sits near the core's tail with the LO running, and the quad's spread over the ten corners falls from 90 to 68 uA (schematic core). The quad reference is 322 uA (eleven 5.85 um fingers), which gives 1.256 mA per side at tt with the LO running, against 1.220 mA before.

A string that tracked the loads alone was tried first, with the old replica. Bleed 2 then read 0.215 mA at ss_cold_low_rc, but the output common mode rose to 1.380 V there and output_swing read 141.6 mV. The DAC unit's Vdsat is about 155 mV at ss and -40 C, so the DAC side needs at least 0.305 V below vdd, and the load must carry about 0.93 mA through 353 Ohm. Bleed 2 then stays above 0.2 mA only if the quad takes at least 1.20 mA at that crossing, which the old replica did not give. The raised replica gate and the larger reference provide it.

## Results

Figures from `signoff sim` of the trim and stability benches with the core extracted, at the sign-off corners (signoff/majorband.toml) and at the crossings (build/crossings/crossings.toml):

| Corner | bleed2_ma | output_swing | saturation_margin | loop_dc_lo_db |
|---|---|---|---|---|
| tt | 0.245 mA | 215 mV | 210 mV | 37.7 dB |
| ss_cold | 0.222 mA | 245 mV | 105 mV | 37.8 dB |
| ff_hot | 0.273 mA | 170 mV | 170 mV | 36.8 dB |
| ss_hot_low | 0.230 mA | 197 mV | 122 mV | 36.6 dB |
| ff_hot_low | 0.249 mA | 218 mV | 152 mV | 37.3 dB |
| ff_cold_high | 0.275 mA | 234 mV | 188 mV | 38.9 dB |
| sf_typical | 0.246 mA | 209 mV | 142 mV | 35.5 dB |
| fs_typical | 0.243 mA | 218 mV | 187 mV | 38.7 dB |
| ss_cold_low_rc | 0.214 mA | 155 mV | 82 mV | 31.3 dB |
| ff_hot_high_rc | 0.277 mA | 278 mV | 246 mV | 39.8 dB |

ss_cold_low_rc remains the tight crossing, with 14 uA above the bleed-2 floor and 5 mV above the swing row. The cm_loop changes that raise its gain there are in the note on cm_loop in triode at ss_cold. The supply power at tt is 8.87 mW (gain bench), 0.5 mW above the previous release.
