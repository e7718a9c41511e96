# Model gain against the LO drive

## Failure

The model multiplied the RF by V(lop, lon)/v_lo, so its gain followed the LO amplitude. At 0.3 V peak per side it fell 2.50 dB, while the transistors fell 0.23 dB (tt, 3.960 GHz).

## Cause

The quad limits the LO. At 0.4 V peak per side its conversion is already 0.66 to 0.69 of that of a hard switch (tt, the three bands), and a smaller drive changes that share little. A plain product has none of this limiting.

## Fix

The model now takes the LO through tanh(V(lop, lon)/v_sw) and divides it by the fundamental of that limiter at the nominal 0.8 V differential peak (v_lo). The fundamental of tanh(a·cos) runs from a for a soft switch to 4/π for a hard one, so without the division the fitted v_sw would raise the gain at the nominal drive by 1.24 (1.9 dB at tt). No other factor is applied, because the quad deck measures the conversion at the nominal drive, so the switching efficiency of the transistors is already in a1. At the nominal drive the model therefore gives exactly the conversion it gave before, and a large v_sw gives the old plain product.

v_sw is fitted at each corner from a second run of the quad deck at 3.960 GHz with 0.3 V peak per side. The ratio of the two conversions is matched to the ratio of the limiter's fundamentals, and one v_sw serves every band. The whole circuit at 0.3 V is run separately in the model bench, for the comparison only.

| Corner | Quad conversion change, 0.3 V | v_sw | Transistor gain change, 0.3 V | Model gain change, 0.3 V | gain_delta_db | gain_delta_lo300_db |
|---|---|---|---|---|---|---|
| tt | -0.195 dB | 0.191 V | -0.232 dB | -0.195 dB | 0.069 dB | 0.106 dB |
| ss_cold | -0.143 dB | 0.167 V | -0.204 dB | -0.143 dB | 0.270 dB | 0.330 dB |
| ff_hot | -0.228 dB | 0.204 V | -0.257 dB | -0.228 dB | -0.061 dB | -0.032 dB |

The model's gain moves with the LO exactly as the quad's conversion does. The transistors lose a further 0.03 to 0.06 dB in the RF path, which the model does not take from the LO. At 0.5 V peak per side the fitted law gives the model 0.08 dB more gain at tt, and the gain bench (lo_amp = 0.5) gives the transistors 0.05 dB more at 3.960 GHz.

The limiter switches in about 20 ps, so the model runs now take a 1 ps step. With 2 ps the model's gain read 0.01 dB low and an IM3 slope reached 3.02.

On the circuit before the low-noise input, the planted fault vlo_cm_divider_half was still caught by model_agreement. On a patched copy of the project the model bench gave gain_delta_db of 1.07 dB at tt, 3.08 dB at ss_cold and 0.13 dB at ff_hot, and gain_delta_lo300_db of 1.29, 4.01 and 0.19 dB. The note on the model agreement fault says why the fault names the saturation row on the low-noise input.
