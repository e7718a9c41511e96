# Records

These files are written by `make records` through scripts/records.py, outside CI, and are committed as generated. Every transistor run simulates mixer_core as the extraction of its drawn layout. The committed files come from the work tree of commit 6af43e6, the low-noise input, where the commands of `make records` were run one by one (the sample runs with -j 2).

| File | Contents | Run |
|---|---|---|
| linearity_model.csv | the model's two tones (-40 to -5 dBm per tone) and one tone (-40 to 0 dBm) at the three band centres, at tt, ss_cold and ff_hot | the linearity bench of records/records.toml at each corner, which fits the model from its own block runs |
| linearity_summary.csv | the model's small-signal gain, IIP3 at -30 dBm and 1 dB compression point per band and corner | as above |
| linearity_transistors.csv | two tones (-25, -20, -15 dBm) and one tone (-30 to 0 dBm) on the whole circuit at 3.960 GHz, tt | the transistor_linearity bench |
| linearity_3960.png | the model's curves and the transistor points at 3.960 GHz, tt | drawn from the two files above |
| lo_isolation.csv | LO-to-baseband isolation of each of the 16 mismatch samples at tt, ss_cold and ff_hot: worst 44.6, 44.2 and 44.5 dB (sample 7 at each corner), medians 54.1, 53.2 and 55.0 dB | `make records-isolation` (`signoff sim signoff/majorband.toml gain --corner CORNER --samples 16`) |
| trim_samples.csv | offsets at codes 0 and 63 of the 16 mismatch samples at tt, and the untrimmed offset at the first trial code on a line between them | `signoff sim signoff/majorband.toml trim --samples 16` |
| iq_samples.csv | the I/Q pair's phase error, gain imbalance and image rejection at each band of 16 mismatch samples at tt, on transistors and through the phasor model, die by die (a sample number is one die in both benches, which the LO amplitude at the I gate shows): the model lies within 0.20 deg and 0.04 dB of the transistors, phase error sigma 0.376 deg in both, least image rejection 38.1 dB on transistors and 37.9 dB in the model | `make records-iq` on commit ca4d7e6's circuits (`signoff sim signoff/majorband_iq.toml iq_gain` and `iq_model --corner tt --samples 16`, then `scripts/records.py collect-iq`) |
| trim_search.csv, trim_search.png | the trim search of trim_sar in d_cosim against the model, half included, over 500 untrimmed offsets drawn from the mean and sigma of trim_samples.csv, with a comparator offset drawn from its 1 mV budget: residual mean 0.24 mV, sigma 1.06 mV, range -3.62 to 3.07 mV, done 81.4 ns after en | scripts/trim_record.py, seed 130 |

Note that the trim bench's samples give an untrimmed offset of -2.6 mV mean and 5.2 mV sigma, which the record draws from. The system bench reads the untrimmed offset at the first trial code in its own way, and its samples are other dies (see the mismatch rows of the README).
