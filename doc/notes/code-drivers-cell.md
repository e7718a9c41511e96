# Code drivers and strobe chain as cells

The code buffers, their inverters and the strobe chain of mixer_top moved into two cells of their own (code_drivers and strobe_chain), so that mixer_iq_top uses the same netlist twice instead of a copy. The cells keep the instances in their old order, and the trim and comparator_offset benches gave the same 16 samples at tt before and after (values.csv compared line by line), so the single mixer's mismatch draws did not move.

## Noise grouping

The noise bench's post script then stopped with `no group claims xdut.xpath.xcodes.xbuf0.x0`. It groups each device by the first level under mixer_top and mixer_path, and the kit buffers now sat under code_drivers, which no rule named. The two new cells and the I/Q levels are now containers that the grouping walks into, lo_buffer is grouped with the other blocks that carry no signal at the IF, and rf_match_iq with the ladder. The noise estimate at tt reads 8.04 dB again, and the made-up netlist of the tests holds a code_drivers level, an rf_match_iq and a lo_buffer.

## Records collector

The first `make records-iq` stopped in scripts/records.py, which read figures from run.log and post.log only, while a command bench prints into command.log. It also asked the two benches' LO amplitudes at the I gate to agree within 0.5 mV as a check that a sample number is one die in both, and sample 13 differed by 0.54 mV, because iq_gain and iq_model fit the amplitude over different windows. The collector now reads command.log too, and the check is 1 mV, against about 5 mV of sigma between dies.
