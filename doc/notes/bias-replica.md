# Bias from one diode and a half-circuit replica

The first bias point sank iref into two stacked diodes, so with a kit PMOS mirror feeding iref the pin sat at 1.62 V at ss_cold, 81 mV below the supply. The mirror then ran in triode, every mirrored current followed a starved reference, and trim_span fell to 39.2 mV at ss_cold. The driver and bleed-1 currents also came from unrelated replicas (an NMOS diode at Vds = Vgs while the driver drain sits near 0.45 V, and a PMOS diode for bleed 1), so their difference, the quad current, moved by tens of percent. With the real reference, bleed 2 carried 0.38, 0.17 and 0.67 mA at tt, ss_cold and ff_hot with the LO running.

iref now enters one NMOS diode (10/1) under its own cascode, in a wide-swing cascode mirror whose cascode gate comes from a separate 10 uA branch. v(iref) is 0.78, 0.82 and 0.75 V at tt, ss_cold and ff_hot, which leaves 1.02, 0.88 and 1.15 V of headroom for the source. The cm_loop and preamp tails take their gate from the iref node, so bias_mirror has no vb_tail port any more.

The driver gate comes from a half-circuit replica at a quarter of the core. A bleed-1 slice (10/0.15, on the same vb_p1 as bleed 1) and a 205 uA quad reference both flow into a driver slice (15/0.15), and a quad slice (8/0.15, gate at vlo_cm) holds the driver slice's drain at the core's tail voltage. Because the replica driver carries the replica bleed-1 current plus the reference, the core's driver current is its bleed-1 current plus four times the reference, and the quad current no longer depends on how well bleed 1 matches its own gate reference. The bleed-1 and driver fingers are the same width as the core's (2 um and 3 um), so the slices are true quarters.

A replica at a tenth of the core was tried first. Its 6 um driver slice and 4 um bleed-1 slice have a threshold sigma of 5 to 8 mV, which the core's transconductance turns into 0.12 mA sigma of quad current. Three of 16 mismatch samples then cut bleed 2 off with the LO running, and the common mode sat 55 mV low. At a quarter the sigma is 0.06 mA, and bleed 2 carries 0.22 to 0.39 mA over the 16 samples at tt.

The figures come from `signoff sim signoff/majorband.toml trim stability --corner tt,ss_cold,ff_hot --samples 0` and `signoff sim signoff/majorband.toml trim --corner tt --samples 16`.

The first cascode-gate diode (0.5/4 at 10 uA) ran at 16 times the reference's current density and put the gate at 1.45 V, so the cascodes over the copies sat in triode (33 mV across the quad reference cascode at tt). The diode is now 1.2/4, which puts the gate at 1.09 to 1.12 V and leaves the reference device about 100 mV of saturation margin at ss_cold. The quad reference PMOS was widened from 20 um to 60 um at the same time, because at sf, -40 C and 1.7 V it left only 0.23 V at its drain.

On the low-noise input the quad reference is 322 uA, and the replica's quad slice takes its gate from its own divider at 0.82 of vdd, near the core's tail with the LO running, rather than from vlo_cm (note on bleed 2 at the corner crossings).
