# LO buffer for the I/Q pair

lo_buffer takes the single differential LO of the specification (0.4 V peak per side from 50 Ohm, 0 V DC) and drives the quad gates of both paths in quadrature. The LO port is not matched. Each pin reaches the polyphase through a 0.3 pF MIM, so the port is about 1.2 kOhm per side at 4.488 GHz and about 0.39 V of the source's 0.4 V arrives at it.

The chain per phase is:

1. The two-stage RC polyphase (lo_polyphase) at the input, 1.99 kOhm of res_high_po with 27 fF and 16 fF MIM, poles near 3.0 and 5.1 GHz. The LO drives phases 0 and 180 and the other two inputs share the gain stages' bias node, which is an AC ground by symmetry.
2. A resistor-loaded gain stage (lo_limiter), 8 um per side at about 0.39 mA, DC-coupled to the limiter.
3. A limiting pair, 20 um per side at about 1.3 mA, into a tank of an 18 nH coil with its Q = 10 series resistance (44.8 Ohm), an 854 Ohm res_high_po and the lo_coupling load. The loaded Q is about 1.6.

## Choice of load and tail

A resistor-loaded limiter needs about 2.6 mA per phase to reach 0.36 V in 90 fF (Design review of the architecture, finding N3), which does not fit in 8 mW. The limiter therefore has a tuned load with its coil outside the core. Its tail current is set by about 0.18 V across a 140 Ohm res_high_po. A replica of the tail device carries 50 uA from iref on top of the tail reference vt and sets vb_tail. The replica is 7.5/2 and the tail fingers are 7.5/0.25, so the tail sits about 0.1 V above vt, and that offset grows at 85 C, where the chain has the least gain.

vt (0.078 V at tt) comes from a 76.8 kOhm and 2.1 kOhm divider of vdd, and a 50 uA sink from iref takes the replica's current back out. The supply therefore sets less than half of the tail voltage. The note on the LO buffer drive at the corner crossings gives the reasons and the figures at the crossings.

The limiter is not driven hard enough to limit fully, so the amplitude also follows the gain of the chain. That gain falls at 85 C with the gm of both stages. About 130 uA of each gain stage tail is therefore drawn through a res_high_po from its source, so that stage carries more current at ff and 85 C and less at ss and -40 C. The remaining 250 uA is mirrored from iref.

The cost of the choice is four coils of 18 nH outside the core (one per output), which are the largest coils in the project. They are modelled as lumped coils with a Q of 10 at 3.96 GHz, as the project's other coils are. The buffer has no loop and no self-biased part, so it has no stability or start-up bench.

## Results

The figures below are from `signoff sim signoff/majorband_iq.toml lo_drive --corner C --samples 0 -j 1` on the circuit with the long tail replica. The cores are the extraction of mixer_core, and lo_buffer is simulated as its schematic.

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| Least fundamental per side at a quad gate (lo_peak_min_v) | 0.404 V | 0.370 V | 0.389 V | at least 0.36 V |
| Greatest fundamental per side at a quad gate (lo_peak_max_v) | 0.432 V | 0.413 V | 0.414 V | at most 0.44 V |
| Departure from 90 deg, I against Q (lo_phase_error_deg) | 0.29 deg | 0.26 deg | 0.34 deg | under 1 deg |
| lo_buffer supply power (lo_buffer_power_mw) | 6.31 mW | 4.78 mW | 8.08 mW | at most 8 mW at tt |
| Least LO port impedance per side (lo_port_min_ohm) | 1226 Ohm | 1182 Ohm | 1263 Ohm | at least 1000 Ohm |

One run of the bench at tt takes 13 to 15 s of CPU time (under /usr/bin/time).

With four fixed-seed mismatch samples at tt (`--samples 4 -j 2`), the departure from 90 deg is 0.89, 0.17, 0.90 and 0.44 deg. The fundamental per side spans 0.418 to 0.448, 0.405 to 0.453, 0.390 to 0.438 and 0.413 to 0.456 V, so three of the four samples exceed 0.44 V at one gate. No row judges the samples' amplitude.

## The bench

benches/lo_drive.sp runs lo_buffer and mixer_iq_pair as two instances, with the buffer's vdd through its own 0 V source. The RF port is terminated in 50 Ohm per side, both codes are held at 100000 through 50 Ohm, the clock is held low, and each baseband output carries 0.5 pF. For each band the LO runs 2 ns to settle, and then ten whole periods are sampled at 100 points a period. The fundamental of each gate and of the two differential gate voltages is fitted over that window. The deck prints its figures only when all twelve peaks and three phases were read.
