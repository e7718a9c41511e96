# Model agreement with the driver near triode

## Failure

The first circuit faults tried for the model bench did not move a model row past its limit. With the degeneration coils at 0.13 nH the model's IIP3 fell from 4.4 to 3.2 dBm, and with the gate termination ten times too long it fell to 1.3 dBm. A quarter of the quad reference current gave 2.2 dBm. In every case the model followed the transistors within 0.1 dB, because the gate termination sets the driver's transconductance and the replica bias holds the quad current.

The lower resistor of the quad gate common-mode divider at half its length did move a row. vlo_cm falls to 0.59 of vdd, the quad tails sit near 0.3 V (0.17 V at ss_cold), and the model's gain exceeded the transistors' by 1.05 dB at tt and 3.06 dB at ss_cold (0.11 dB at ff_hot).

## Cause

The model bench takes the RF current with the quad tails held at their average with the LO running. In the whole circuit the tails also swing at twice the LO. A saturated driver ignores that swing, but a driver near triode is modulated by it, and the modulated RF current reaches the same IF through the quad.

## Fix

None in the model, because the design keeps the driver saturated at every corner (saturation margin at least 76 mV). The case stands as the fault vlo_cm_divider_half, which model_agreement catches.

## After the low-noise input

With the low-noise input the quad gate divider fault is no longer caught. The driver keeps its headroom when vlo_cm falls, so the model follows the transistors at tt and ff_hot (gain_delta_db of -0.62 and -0.61 dB with the fault, -0.62 and -0.59 dB without), and at ss_cold the model bench stops on its IM3 slope check, which is a crash and not a catch. The run was `signoff run signoff/majorband.toml --only faults`, cut short by a time-out after the fault runs had finished. The fault then stood in the configuration as a listed miss in signoff/pending.

The model cannot catch it on this circuit. With the fault at ss_cold the held-tail RF current falls from 22.9 to 8.3 mS at 3.960 GHz and the transistor gain from 14.1 to 7.7 dB, and the model is fitted from the same faulty runs, so its gain follows (a1 falls by the same 6.1 dB). The fit itself fails there, because the quad's conversion no longer falls with the LO and v_sw sits at its floor, which makes the model's IM3 slope 2.89 at 3.432 GHz.

The bias of the crossings (note on bleed 2 at the corner crossings) then gave the replica's quad slice its own gate divider, so the fault no longer moves the replica with the core. The core's tails fall with vlo_cm, the driver and the quad lose current (quad_ma 0.87 mA at tt with the fault, about 1.1 mA without), and bleed 2 is cut off. On a patched copy of the final circuit (`signoff sim signoff/majorband.toml trim --corner C --samples 0` and the gain bench at tt):

| Corner | Tail (V) | Driver Vds less Vdsat (mV) | Bleed-2 current (mA) | Least saturation margin (mV) |
|---|---|---|---|---|
| tt | 0.358 | 161 | 0.000 | 111 |
| ss_cold | 0.252 | 80 | 0.000 | -9 (cm_loop mirror output) |
| ff_hot | 0.476 | 261 | 0.000 | 185 |

The fault therefore names bleed2_budget, which it fails at every corner. Before the bias change it named saturation_margin, when the driver itself left saturation at ss_cold (-23 mV).

## After the linear term moved to the tone

The model's linear term is now read at each band's first tone, 132 MHz above the LO, rather than at the band centre, where the tail network's slope had put the model 0.6 dB under the transistors (note on the model IIP3 with the tails held). With that change the model also follows a wrong tail MIM. With the MIM drawn 11 um square instead of the new 5.5 um, gain_delta_db reads 0.13 dB at tt, while the transistor gain falls to 11.63, 9.59 and 6.99 dB over the bands, a spread of 4.64 dB (`signoff sim signoff/majorband.toml model gain --corner tt` on a patched copy). The tail MIM fault therefore names gain_spread.

The model's own limiting switch is guarded by a fault in the Verilog-A source (tests/faults/model_lo_linear.patch), which multiplies by the LO linearly as the model did before. It leaves model_agreement at -0.05 dB and moves model_agreement_lo300 to -2.20 dB at tt.

| Fault | Caught by, before the low-noise input | Caught by, now |
|---|---|---|
| vlo_cm_divider_half | model_agreement | bleed2_budget (bleed 2 cut off at every corner) |
| tail_mim_size | (new with the low-noise input) model_agreement | gain_spread (4.64 dB at tt) |
| model_lo_linear | (new) | model_agreement_lo300 (-2.20 dB at tt) |
| quad_reference_count | (new) | iip3 of the model (-8.94, -9.42 and -8.71 dBm at tt, ss_cold and ff_hot) |

With the two circuit faults of the model bench re-pointed, no circuit fault moved a figure of the model any more, which the specification asks of one of them. The quad current reference drawn with 4 fingers instead of 11 (tests/faults/quad_reference_count.patch) does: the quad carries 0.44 mA a side at tt instead of 1.14 mA, two -25 dBm tones drive it into compression, and the model fitted from those runs reads an IIP3 of -8.94, -9.42 and -8.71 dBm at tt, ss_cold and ff_hot, under the -8 dBm row, while its gain still agrees with the transistors within 0.25 dB (`signoff sim signoff/majorband.toml model --corner C --samples 0` on a patched copy). With 6 fingers it read -7.16 dBm at tt and was not kept.
