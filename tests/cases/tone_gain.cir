* known 9 dB tone with settling and LO leakage
* vout: 132 MHz at 14.142 mV x 10^(9/20) (39.891 mV peak) plus a 5 mV, 3.96 GHz LO
* component and a start-up step that dies in 2 ns; vcm 1.4 V; vlo 0.8 V peak at 3.96 GHz;
* isup 4 mA with a 1 mA ripple at the LO frequency.
vif a 0 sin(0 39.891m 132meg 0 0 90)
vleak b a sin(0 5m 3.96g)
vstep c b exp(0 -50m 0 0.4n 10n 1)
rload c 0 1k
vcm cm 0 dc 1.4
vlo lo 0 sin(0 0.8 3.96g)
vsup s 0 sin(4m 1m 3.96g)
rs s 0 1
.control
set filetype=binary
tran 5p 30.4n 0 5p
let vout = v(c)
let vcm = v(cm)
let vlo = v(lo)
let isup = v(s)
write tone_gain.raw vout vcm vlo isup
set filetype=ascii
write tone_gain_ascii.raw vout vcm vlo isup
.endc
.end
