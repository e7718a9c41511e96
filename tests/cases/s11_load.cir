* 100 Ohm differential source of 1 V EMF into a 50 Ohm load: S11 = -1/3 (-9.54 dB)
vp sp 0 dc 0 ac 0.5
vn sn 0 dc 0 ac 0.5 180
rsp sp rfp 50
rsn sn rfn 50
rload rfp rfn 50
.control
ac lin 201 3.0g 5.0g
let vport = v(rfp)-v(rfn)
write s11_load.raw vport
.endc
.end
