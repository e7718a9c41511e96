# mixer_core layout

# Coordinates are in Magic's internal units of 5 nm. Devices come from the
# kit's own procedures, one cell for each size. Every row carries its m1
# device straps, m2 stubs and a band of m3 buses above and below, and the m4
# trunks on the left join the rows.

snap internal
drc off

# draw one layer box
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# place vias, centred on a point
proc via1 {x y} {
    rect m1 [expr {$x-26}] [expr {$y-40}] [expr {$x+26}] [expr {$y+40}]
    rect m2 [expr {$x-26}] [expr {$y-40}] [expr {$x+26}] [expr {$y+40}]
    rect via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
}
proc via2 {x y} {
    rect m2 [expr {$x-28}] [expr {$y-37}] [expr {$x+28}] [expr {$y+37}]
    rect m3 [expr {$x-34}] [expr {$y-34}] [expr {$x+34}] [expr {$y+34}]
    rect via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
}
proc via3 {x y} {
    rect m3 [expr {$x-32}] [expr {$y-40}] [expr {$x+32}] [expr {$y+40}]
    rect m4 [expr {$x-38}] [expr {$y-38}] [expr {$x+38}] [expr {$y+38}]
    rect via3 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
}

# draw an m2 stub from a via1 to the m3 bus at ybus
proc stub {x y ybus} {
    via1 $x $y
    rect m2 [expr {$x-26}] [expr {min($y,$ybus)}] [expr {$x+26}] [expr {max($y,$ybus)}]
    via2 $x $ybus
}

# make one device cell with the kit's procedure
proc device {name kind params} {
    load $name -silent
    box values 0 0 0 0
    set all [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]
    sky130::sky130_fd_pr__${kind}_draw $all
    save $name
}

# draw a tap strip, p in the substrate or n in the well
proc tap {type x1 x2 y} {
    if {$type eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff [expr {$x1-25}] [expr {$y-41}] [expr {$x2+25}] [expr {$y+41}]
    rect $cont $x1 [expr {$y-17}] $x2 [expr {$y+17}]
    rect li [expr {$x1-17}] [expr {$y-17}] [expr {$x2+17}] [expr {$y+17}]
    rect viali $x1 [expr {$y-17}] $x2 [expr {$y+17}]
    rect m1 [expr {$x1-12}] [expr {$y-23}] [expr {$x2+12}] [expr {$y+23}]
}

# unit shapes
# Gates under 0.26 um have their poly contacts on alternate ends, so the
# multi-finger units get an m1 bar over each row of pads and a strip beyond
# the last finger that joins the two bars.
set shape(drv)  {cell mc_drv  h 300 sp 96  nf 10 ptop {332 378} pbot {-378 -332} style multi}
set shape(quad) {cell mc_quad h 400 sp 96  nf 2  ptop {432 478} pbot {-478 -432} style multi}
set shape(bl1)  {cell mc_bl1  h 200 sp 96  nf 10 ptop {241 287} pbot {-287 -241} style multi}
set shape(bl2)  {cell mc_bl2  h 500 sp 108 nf 4  ptop {541 587} pbot {-587 -541} style multi}
set shape(dac16) {cell mc_dac16 h 200 sp 258 nf 16 pbot {-287 -241} style strips}
set shape(dac15) {cell mc_dac15 h 200 sp 258 nf 15 pbot {-287 -241} style strips}
set shape(sw4)  {cell mc_sw4  h 400 sx 44  bot {-29 29 -487 -441} style switch}
set shape(sw2)  {cell mc_sw2  h 200 sx 44  bot {-29 29 -287 -241} style switch}
set shape(sw1)  {cell mc_sw1  h 100 sx 44  bot {-29 29 -187 -141} style switch}
set shape(sw05) {cell mc_sw05 h 50  sx 44  bot {-29 29 -137 -91}  style switch}

# draw the device cells
device mc_drv  nfet_01v8 {w 3 l 0.15 nf 10 guard 0}
device mc_quad nfet_01v8 {w 4 l 0.15 nf 2 guard 0}
device mc_bl1  pfet_01v8 {w 2 l 0.15 nf 10 guard 0}
device mc_bl2  pfet_01v8 {w 5 l 0.25 nf 4 guard 0}
device mc_dac16 pfet_01v8 {w 2 l 1 nf 16 guard 0}
device mc_dac15 pfet_01v8 {w 2 l 1 nf 15 guard 0}
device mc_sw4  pfet_01v8 {w 4 l 0.15 nf 1 guard 0}
device mc_sw2  pfet_01v8 {w 2 l 0.15 nf 1 guard 0}
device mc_sw1  pfet_01v8 {w 1 l 0.15 nf 1 guard 0}
device mc_sw05 pfet_01v8 {w 0.5 l 0.15 nf 1 guard 0}
# Two parallel 9.69 um segments of 2.85 um give the 624 Ohm load.
device mc_load res_high_po_2p85 {l 9.69 guard 0}

load mixer_core -silent
box values 0 0 0 0

# bus and trunk bookkeeping
# buses($net) holds {y xleft xright} of every m3 bus of a net
array set buses {}
proc bus {net y x1 x2} {
    global buses
    lappend buses($net) [list $y $x1 $x2]
}

# draw one row of units and its two bands of buses
# Each unit is {shape drain source gate}, with the drain on the middle strip.
# Switches are {shape left right gate}, both strips to the upper band.
# Returns the device centre line, the row's right end, the top of the upper
# band and the height for the row's tap.
proc row {ybase x0 pitch units upnets downnets {gatedir up} {pitch_bus 240}} {
    global shape
    set hmax 0
    foreach unit $units {
        set h [dict get $shape([lindex $unit 0]) h]
        if {$h > $hmax} {set hmax $h}
    }
    set ndown [llength $downnets]
    set y [expr {$ybase + $ndown*$pitch_bus + $hmax + 190}]
    for {set k 0} {$k < [llength $upnets]} {incr k} {
        set yup([lindex $upnets $k]) [expr {$y + $hmax + 190 + 40 + $k*$pitch_bus}]
    }
    for {set k 0} {$k < $ndown} {incr k} {
        set ydown([lindex $downnets $k]) [expr {$y - $hmax - 190 - 40 - $k*$pitch_bus}]
    }
    set xend [expr {$x0 + $pitch*[llength $units]}]
    foreach net $upnets {bus $net $yup($net) $x0 $xend}
    foreach net $downnets {bus $net $ydown($net) $x0 $xend}
    set i 0
    foreach unit $units {
        lassign $unit kind drain source gate
        set s $shape($kind)
        set x [expr {$x0 + $i*$pitch + $pitch/2}]
        set h [dict get $s h]
        if {[dict exists $s sx]} {set sx [dict get $s sx]}
        box values $x $y $x $y
        getcell [dict get $s cell] child 0 0 parent $x $y
        switch [dict get $s style] {
            multi {
                set nf [dict get $s nf]
                set sp [dict get $s sp]
                lassign [dict get $s ptop] ty1 ty2
                lassign [dict get $s pbot] by1 by2
                set half [expr {$nf*$sp/2}]
                set gx [expr {$x + $half + 106}]
                rect m1 [expr {$x - $half + $sp/2 - 29}] [expr {$y+$by1}] [expr {$gx+26}] [expr {$y+$by2}]
                rect m1 [expr {$x - $half + 3*$sp/2 - 29}] [expr {$y+$ty1}] [expr {$gx+26}] [expr {$y+$ty2}]
                if {$gatedir eq "up"} {
                    set gy [expr {$y + $ty2 + 60}]
                    rect m1 [expr {$gx-26}] [expr {$y+$by1}] [expr {$gx+26}] [expr {$gy+40}]
                    stub $gx $gy $yup($gate)
                } else {
                    set gy [expr {$y + $by1 - 60}]
                    rect m1 [expr {$gx-26}] [expr {$gy-40}] [expr {$gx+26}] [expr {$y+$ty2}]
                    stub $gx $gy $ydown($gate)
                }
                for {set k 0} {$k <= $nf} {incr k} {
                    set xs [expr {$x - $half + $k*$sp}]
                    if {$k % 2} {
                        stub $xs [expr {$y+$h-40}] $yup($drain)
                    } else {
                        stub $xs [expr {$y-$h+40}] $ydown($source)
                    }
                }
            }
            strips {
                set nf [dict get $s nf]
                set sp [dict get $s sp]
                lassign [dict get $s pbot] by1 by2
                set half [expr {$nf*$sp/2}]
                rect m1 [expr {$x - $half + 33}] [expr {$y+$by1}] [expr {$x + $half - 33}] [expr {$y+$by2}]
                stub [expr {$x - $half + $sp/2}] [expr {$y+($by1+$by2)/2-8}] $ydown($gate)
                set d 0
                for {set k 0} {$k <= $nf} {incr k} {
                    set xs [expr {$x - $half + $k*$sp}]
                    if {$k % 2} {
                        stub $xs [expr {$y+$h-40}] $yup([lindex $drain $d])
                        incr d
                    } else {
                        stub $xs [expr {$y-$h+40}] $ydown($source)
                    }
                }
            }
            switch {
                lassign [dict get $s bot] bx1 bx2 by1 by2
                set yv [expr {$h > 80 ? $y+$h-40 : $y}]
                # widen the unused top pad to the least m1 area
                rect m1 [expr {$x-29}] [expr {$y+$h+41}] [expr {$x+29}] [expr {$y+$h+101}]
                stub $x [expr {$y+($by1+$by2)/2-8}] $ydown($gate)
                stub [expr {$x-$sx}] $yv $yup($drain)
                stub [expr {$x+$sx}] $yv $yup($source)
            }
        }
        incr i
    }
    set top [expr {$y + $hmax + 190 + ([llength $upnets]-1)*$pitch_bus + 80}]
    return [list $y $xend $top [expr {$y - $hmax - 240}]]
}

# interleave two devices as ABBA groups
proc abba {count a b} {
    set units {}
    for {set k 0} {$k < $count/4} {incr k} {
        lappend units $a $b $b $a
    }
    return $units
}

# floorplan: vss rail, trunks, rows
set x_rail_vss 0
set x0 3600
set taps {}
set wells {}

# driver pair, interdigitated
set y 400
set r [row $y $x0 1200 [abba 4 {drv dp sp gp} {drv dn sn gn}] {dp gp gn dn} {sp sn} up 400]
lassign $r yrow xend ytop ytap
lappend taps [list p $ytap $xend]
set y [expr {$ytop + 500}]

# bleed 1, interdigitated, in its own well
set ywell $y
set r [row [expr {$y+200}] $x0 1200 [abba 4 {bl1 dp vdd vb_p1} {bl1 dn vdd vb_p1}] {dp vb_p1 dn} {vdd} up 400]
lassign $r yrow xend ytop ytap
lappend taps [list n $ytap $xend]
lappend wells [list $ywell [expr {$ytop + 200}] $xend]
set y [expr {$ytop + 700}]

# switching quad, common centroid in one row
# The quad gates go to the lower band, away from the outputs.
set q1 {quad bbp tp lop_g}
set q2 {quad bbn tp lon_g}
set q3 {quad bbn tn lop_g}
set q4 {quad bbp tn lon_g}
set r [row $y $x0 420 [list $q1 $q2 $q4 $q3 $q3 $q4 $q2 $q1] {bbp bbn} {tp tn lop_g lon_g} down 400]
lassign $r yrow xend ytop ytap
lappend taps [list p $ytap $xend]
set y [expr {$ytop + 300}]

# loads, common centroid with a dummy at each end
# The bbn segments are turned over, so that the two outputs leave at opposite
# ends of the bodies. The dummies have both heads on vdd.
set rpitch 770
set lhalf 969
set yres [expr {$y + $lhalf + 416 + 300}]
set ybus(bbp) [expr {$yres - $lhalf - 310}]
set ybus(vdd_bot) [expr {$yres - $lhalf - 100}]
set ybus(vdd_top) [expr {$yres + $lhalf + 100}]
set ybus(bbn) [expr {$yres + $lhalf + 310}]
set i 0
foreach net {dummy bbp bbn bbn bbp dummy} {
    set x [expr {$x0 + 400 + $i*$rpitch}]
    box values $x $yres $x $yres
    getcell mc_load child 0 0 parent $x $yres
    switch $net {
        bbp {set ends {bbp vdd_top}}
        bbn {set ends {vdd_bot bbn}}
        default {set ends {vdd_bot vdd_top}}
    }
    foreach end $ends {
        via1 $x $ybus($end)
        via2 $x $ybus($end)
    }
    incr i
}
set xres_end [expr {$x0 + 400 + $i*$rpitch}]
bus vdd $ybus(vdd_top) $x0 $xres_end
bus vdd $ybus(vdd_bot) $x0 $xres_end
bus bbp $ybus(bbp) $x0 [expr {$x0 + 400 + 4*$rpitch}]
bus bbn $ybus(bbn) $x0 [expr {$x0 + 400 + 3*$rpitch}]
lappend taps [list p [expr {$yres - $lhalf - 616}] $xres_end]
set y [expr {$yres + $lhalf + 816}]

# bleed 2 and the trim DACs share one well
set ywell $y
set y [expr {$y + 200}]
set r [row $y $x0 680 [abba 4 {bl2 bbp vdd vb_p2} {bl2 bbn vdd vb_p2}] {bbp vb_p2 bbn} {vdd} up 400]
lassign $r yrow xend ytop ytap
lappend taps [list n $ytap $xend]
set xwell_end $xend
set y [expr {$ytop + 300}]

# DAC switches next to the outputs, side N on the left and side P on the right
set dac_pitch 4400
set xlocal(n) [expr {$x0 + $dac_pitch + 300}]
set x0p [expr {$xlocal(n) + 6*140 + 500}]
set xlocal(p) [expr {$x0p + $dac_pitch + 300}]
set xorigin(n) $x0
set xorigin(p) $x0p
foreach side {n p} bits {{c5 c4 c3 c2 c1 c0} {cb5 cb4 cb3 cb2 cb1 cb0}} {
    set out [expr {$side eq "n" ? "bbn" : "bbp"}]
    set units {}
    foreach kind {sw4 sw2 sw1 sw05 sw05 sw05} bit {5 4 3 2 1 0} gate $bits {
        lappend units [list $kind ${side}_s$bit $out $gate]
    }
    set nets [list ${side}_s5 ${side}_s4 ${side}_s3 ${side}_s2 ${side}_s1 ${side}_s0]
    set nets [linsert $nets 0 $out]
    set r [row $y $xorigin($side) 400 $units $nets $bits]
    lassign $r yrow xend side_top($side) ytap
    lappend taps [list n $ytap $xend]
}
set y [expr {max($side_top(n), $side_top(p)) + 300}]

# trim DAC units, four rows a side
# Every drain strip serves two fingers, except the last of the bottom row,
# which is the LSB. The upper bits are spread over the rows and about the
# middle of each row.
set dac_rows {
    {dac16 {5 4 5 3 3 5 4 5}}
    {dac16 {5 5 4 2 2 4 5 5}}
    {dac16 {5 5 4 1 3 4 5 5}}
    {dac15 {5 4 5 3 5 4 5 0}}
}
foreach entry [lreverse $dac_rows] {
    lassign $entry kind order
    foreach side {n p} {
        set drains {}
        foreach bit $order {lappend drains ${side}_s$bit}
        set nets {}
        foreach bit [lsort -unique -integer -decreasing $order] {lappend nets ${side}_s$bit}
        set r [row $y $xorigin($side) $dac_pitch [list [list $kind $drains vdd vb_dac]] $nets {vdd vb_dac}]
        lassign $r yrow xend side_top($side) ytap
        lappend taps [list n $ytap [expr {$side eq "p" ? $xend : $xlocal(n)}]]
    }
    set y [expr {max($side_top(n), $side_top(p)) + 300}]
}
set xwell_end [expr {$xlocal(p) + 6*140}]
lappend taps [list n [expr {$y - 150}] $xwell_end]
lappend wells [list $ywell [expr {$y + 100}] $xwell_end]
set ytop_all [expr {$y + 400}]

# draw the wells
foreach well $wells {
    lassign $well wy1 wy2 wx2
    rect nwell [expr {$x0 - 400}] $wy1 [expr {$wx2 + 400}] $wy2
}

# local DAC trunks beside each side
foreach side {n p} {
    set k 0
    foreach bit {5 4 3 2 1 0} {
        set net ${side}_s$bit
        set xt [expr {$xlocal($side) + $k*140}]
        set ys {}
        foreach b $buses($net) {
            lassign $b yb bx1 bx2
            rect m3 $bx2 [expr {$yb-40}] [expr {$xt+40}] [expr {$yb+40}]
            via3 $xt $yb
            lappend ys $yb
        }
        rect m4 [expr {$xt-40}] [expr {[tcl::mathfunc::min {*}$ys]-40}] [expr {$xt+40}] [expr {[tcl::mathfunc::max {*}$ys]+40}]
        incr k
    }
}
set x_rail_vdd [expr {$xwell_end + 400}]

# global trunks on the left: name, width
# Wide gaps keep the outputs and the driver drains apart.
# The bbp trunk stands between the two DAC sides, apart from the bbn trunk.
set trunks {{vb_dac 80 140} {vdd 200 140} {vss 200 300} {dp 80 300} {dn 80 400} {bbn 80 400}}
set xt 400
foreach entry $trunks {
    lassign $entry net width gap
    set xt [expr {$xt + $width/2}]
    set trunk_x($net) $xt
    set trunk_w($net) $width
    set xt [expr {$xt + $width/2 + $gap}]
}
set trunk_x(bbp) [expr {$x0p - 250}]
set trunk_w(bbp) 80

# draw the m3 buses, and join the trunked ones to their trunks
foreach net [array names buses] {
    set ys {}
    foreach b $buses($net) {
        lassign $b yb bx1 bx2
        set x1 [expr {$bx1 - 100}]
        set x2 [expr {$bx2 + 100}]
        if {[info exists trunk_x($net)]} {
            set x1 [expr {min($x1, $trunk_x($net) - 40)}]
            set x2 [expr {max($x2, $trunk_x($net) + 40)}]
            via3 $trunk_x($net) $yb
            lappend ys $yb
        }
        rect m3 $x1 [expr {$yb-40}] $x2 [expr {$yb+40}]
    }
    set first_bus($net) [lindex $buses($net) 0]
    if {[llength $ys] > 0} {set trunk_y($net) $ys}
}

# join the tap rails and draw the taps
# The p taps run left to an m1 rail on vss, the n taps right to one on vdd.
foreach t $taps {
    lassign $t type yt xt2
    tap $type [expr {$x0 - 200}] [expr {$xt2 + 200}] $yt
    if {$type eq "p"} {
        rect m1 $x_rail_vss [expr {$yt-23}] [expr {$x0 - 200}] [expr {$yt+23}]
    } else {
        rect m1 [expr {$xt2 + 200}] [expr {$yt-23}] $x_rail_vdd [expr {$yt+23}]
    }
}
set ybottom 150
rect m1 $x_rail_vss $ybottom [expr {$x_rail_vss + 100}] $ytop_all
rect m1 $x_rail_vdd 300 [expr {$x_rail_vdd + 100}] [expr {$ytop_all + 150}]

# tie the rails to their trunks below and above the rows
rect m1 $x_rail_vss [expr {$ybottom - 40}] $trunk_x(vss) [expr {$ybottom + 40}]
via1 $trunk_x(vss) $ybottom
via2 $trunk_x(vss) $ybottom
rect m3 [expr {$trunk_x(vss)-100}] [expr {$ybottom-100}] [expr {$trunk_x(vss)+100}] [expr {$ybottom+100}]
via3 $trunk_x(vss) $ybottom
lappend trunk_y(vss) $ybottom
set ylink [expr {$ytop_all + 150}]
rect m1 $trunk_x(vdd) [expr {$ylink - 40}] [expr {$x_rail_vdd + 100}] [expr {$ylink + 40}]
via1 $trunk_x(vdd) $ylink
via2 $trunk_x(vdd) $ylink
rect m3 [expr {$trunk_x(vdd)-100}] [expr {$ylink-100}] [expr {$trunk_x(vdd)+100}] [expr {$ylink+100}]
via3 $trunk_x(vdd) $ylink
lappend trunk_y(vdd) $ylink

# draw the trunks
foreach net [array names trunk_x] {
    set ys $trunk_y($net)
    set w2 [expr {$trunk_w($net)/2}]
    rect m4 [expr {$trunk_x($net)-$w2}] [expr {[tcl::mathfunc::min {*}$ys]-40}] [expr {$trunk_x($net)+$w2}] [expr {[tcl::mathfunc::max {*}$ys]+40}]
}

# label the ports, on the trunks or on the first bus of a net
set ports {gp gn sp sn dp dn tp tn lop_g lon_g bbp bbn vb_p1 vb_p2 vb_dac
    c5 c4 c3 c2 c1 c0 cb5 cb4 cb3 cb2 cb1 cb0 vdd vss}
set index 0
foreach net $ports {
    if {[info exists trunk_x($net)]} {
        set yl [tcl::mathfunc::min {*}$trunk_y($net)]
        box values [expr {$trunk_x($net)-30}] [expr {$yl-30}] [expr {$trunk_x($net)+30}] [expr {$yl+30}]
        label $net c metal4
    } else {
        lassign $first_bus($net) yb bx1 bx2
        box values [expr {$bx1-90}] [expr {$yb-30}] [expr {$bx1-30}] [expr {$yb+30}]
        label $net c metal3
    }
    port make [incr index]
}

# write the layout
select top cell
save mixer_core
gds write mixer_core.gds
puts "mixer_core: [box width] x [box height] internal units"
quit -noprompt
