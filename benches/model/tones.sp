majorband-mixer model run, two tones and one tone

* The placeholders are filled in by scripts/model_bench.py.
.param flo_mhz=3960
.param tone_emf=14.142m
.param second=1
.param lo_amp=0.4
.include @PARAMS@

* RF balun, tones 132 and 165 MHz above the LO, 50 Ohm per side
vrf1p rfp_s rfp_t sin(0 {tone_emf} {(flo_mhz+132)*1e6} 0 0 0)
vrf2p rfp_t 0 sin(0 {second*tone_emf} {(flo_mhz+165)*1e6} 0 0 0)
vrf1n rfn_s rfn_t sin(0 {tone_emf} {(flo_mhz+132)*1e6} 0 0 180)
vrf2n rfn_t 0 sin(0 {second*tone_emf} {(flo_mhz+165)*1e6} 0 0 180)
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

* drive the LO, lo_amp peak per side through 50 Ohm
vlop lop_s 0 sin(0 {lo_amp} {flo_mhz*1e6} 0 0 0)
vlon lon_s 0 sin(0 {lo_amp} {flo_mhz*1e6} 0 0 180)
rlop lop_s lop 50
rlon lon_s lon 50

* hold the code at 100000, half low
vd5 d5 0 {vdd}
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vdh dh 0 0

nmix rfp rfn lop lon bbp bbn d5 d4 d3 d2 d1 d0 dh majorband

.control
pre_osdi @OSDI@
set num_threads=1
save v(bbp) v(bbn)
@RUNS@
.endc
.end
