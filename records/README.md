# Records

These files are written by `make records` through scripts/records.py, outside CI, and are committed as generated. Every transistor run simulates mixer_core as the extraction of its drawn layout. The committed files come from the work tree of commit d1c4e93, where the commands of `make records` were run one by one (the isolation samples with -j 2).

| File | Contents | Run |
|---|---|---|
| linearity_model.csv | the model's two tones (-40 to -5 dBm per tone) and one tone (-40 to 0 dBm) at the three band centres, at tt, ss_cold and ff_hot | the linearity bench of records/records.toml at each corner, which fits the model from its own block runs |
| linearity_summary.csv | the model's small-signal gain, IIP3 at -30 dBm and 1 dB compression point per band and corner | as above |
| linearity_transistors.csv | two tones (-25, -20, -15 dBm) and one tone (-30 to 0 dBm) on the whole circuit at 3.960 GHz, tt | the transistor_linearity bench |
| linearity_3960.png | the model's curves and the transistor points at 3.960 GHz, tt | drawn from the two files above |
| lo_isolation.csv | LO-to-baseband isolation of each of the 16 mismatch samples at tt, ss_cold and ff_hot, on the low-noise input: worst 39.0, 38.4 and 39.0 dB (sample 10 at each corner), medians 52.4, 51.6 and 52.6 dB | `make records-isolation` (`signoff sim signoff/majorband.toml gain --corner CORNER --samples 16`) |
| trim_samples.csv | offsets at codes 0 and 63 of the 16 mismatch samples at tt, and the untrimmed offset at the first trial code on a line between them | `signoff sim signoff/majorband.toml trim --samples 16` |
| trim_search.csv, trim_search.png | the trim search of trim_sar in d_cosim against the model, over 500 untrimmed offsets drawn from the mean and sigma of trim_samples.csv, with a comparator offset drawn from its 1 mV budget | scripts/trim_record.py, seed 130 |

Note that the trim bench's samples give an untrimmed sigma of 4.2 mV, while the system bench's untrimmed offsets in the sign-off run give 5.9 mV over the same seeds. The two benches read the offset in different ways, and the record uses the trim bench's figure. A run of scripts/trim_record.py with a sigma of 7 mV (the planned estimate) also left every draw within 8 mV after trim.
