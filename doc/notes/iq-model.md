# I/Q phasor model for the mismatch rows

The 16-sample rows on quadrature error, gain imbalance and image rejection are judged through a phasor model of the pair (scripts/iq_model_bench.py, decks in benches/iq_model, code in majorband/iq_model.py), because 16 runs of the whole pair through the gain bench cost about 27 minutes of CPU time. The command bench runs one deck of mixer_iq_top per corner or sample, so every figure of a sample comes from one die:

| Run | What it gives |
|---|---|
| .ac at each band's tone 132 MHz above the LO and at the tone 264 MHz above it, both quads balanced | each path's RF current into its tail coils |
| .ac of a differential test current into each path's outputs at 132 and 264 MHz | each path's output impedance |
| a transient of 11.4 ns per band with the LO running and an RF tone at -30 dBm 264 MHz above the LO | each path's conversion at the 264 MHz IF, and the LO at the four quad gates |

Each path's conversion is carried from the 264 MHz IF to the 132 MHz IF by the ratio of its RF currents at the two tones and of its output impedances at the two IFs. The quad's switching is taken as the same at both tones. With RF above the LO the Q output leads the I output, and the bench prints the phase error against 90 degrees, the gain imbalance (Q over I) and the image rejection of I - jQ, each the worst of the three bands. A 264 MHz IF holds a whole number of LO periods in every band and needs a quarter of the gain bench's time. The outputs are still settling from the LO's start, so a quadratic trend in time is fitted with each tone and left out.

## Agreement with the transistors

The iq_gain and iq_model decks place the same kit devices in the same order, so a sample number names the same die in both (the LO amplitude at the I gate agrees within 0.2 mV on every sample). On the 16 tt samples the model's phase error lies within 0.15 deg and its gain imbalance within 0.04 dB of the transistors' at every band (`signoff sim signoff/majorband_iq.toml iq_gain iq_model --corner tt --samples 16`, on the first cut of lo_buffer). The spreads agree too: 0.46 deg against 0.49 deg of phase error sigma at 3.432 GHz, and 0.037 against 0.033 dB of imbalance sigma. On the lo_buffer of this release, `make records-iq` gives the comparison die by die in records/iq_samples.csv: the model lies within 0.20 deg and 0.04 dB of the transistors at every band of the 16 dies, with a phase error sigma of 0.376 deg in both, and the least image rejection reads 37.9 dB in the model and 38.1 dB on the transistors.

## Earlier versions

The first version took each path's phase from the LO at its quad gates and its amplitude from the RF path and the output impedance alone, with the quad taken as a hard switch. A design review showed that it could not see a gain imbalance from the LO amplitude (0.411 against 0.418 V at the I and Q gates at tt, 0.020 dB on the transistors, 1e-7 dB in the model). On the same dies it also missed the quads' own contribution, by up to 0.68 deg.

The second version injected a 264 MHz tail tone into each quad with the LO running, so that the quad's conversion was fitted. Its plain transform over two periods took the outputs' settling from the LO's start as signal, and it read a 3 sigma phase error of -2.30 deg against -1.78 deg on the transistors. With the quadratic trend left out it still read -2.21 deg, because the RF path's split between the quad and the tail capacitance with the LO running was missing. Driving the RF port itself, as the present version does, removes both.
