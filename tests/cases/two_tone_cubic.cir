* known cubic of two tones at the two-tone bench's levels and timing
* x is two 25.1487 mV tones (-25 dBm available into 100 Ohm) at 132 and 165 MHz
* from 30.303 ns, and vout = 2*x - 13.3333*x^3, so the IIP3 is 0 dBm less the
* compression of the fundamentals. The sides sit at 1.4 V, each with half of vout.
vt1 a 0 sin(0 25.1487m 132meg 30.303n 0 0)
vt2 x a sin(0 25.1487m 165meg 30.303n 0 0)
rx x 0 1k
bout out 0 v=2*v(x) - 13.3333*v(x)*v(x)*v(x)
rout out 0 1k
.control
set filetype=binary
tran 5p 75.76n 0 5p
let vout = v(out)
let vbbp = 1.4 + v(out)/2
let vbbn = 1.4 - v(out)/2
write two_tone_cubic.raw vout vbbp vbbn
.endc
.end
