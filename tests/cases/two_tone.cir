* two tones at 132 and 165 MHz, IM3 at 99 and 198 MHz
* fundamentals 50 mV peak, IM3 products 0.5 mV peak: 40 dB below, so with -30 dBm
* a tone at the input the IIP3 is -30 + 40/2 = -10 dBm.
vf1 a 0 sin(0 50m 132meg)
vf2 b a sin(0 50m 165meg)
vi1 c b sin(0 0.5m 99meg)
vi2 d c sin(0 0.5m 198meg)
rload d 0 1k
.control
set filetype=binary
tran 10p 60.7n 0 10p
let vout = v(d)
write two_tone.raw vout
.endc
.end
