* bench reference current

* A kit PMOS mirror at vdd delivers iref, so the pin's compliance shows. The
* diode side has a supply of its own that follows vdd, so the power figures
* count only the 50 uA that the IP takes and a supply ramp reaches both sides.
* 8 fingers of 2.5/1 need about 0.15 V across the copy at ss and -40 C.
.subckt bench_iref out vdd
eref_supply ref_top 0 vdd 0 1
iset ref 0 50u
xref ref ref ref_top ref_top sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.3625 as=0.453125 pd=3.08 ps=3.85 m=8 mult=8
xout out ref vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.3625 as=0.453125 pd=3.08 ps=3.85 m=8 mult=8
.ends
