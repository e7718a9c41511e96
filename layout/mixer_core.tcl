# mixer_core layout

# Coordinates are in Magic's internal units of 5 nm. Every row carries its
# m1 device straps, m2 stubs and a band of m3 buses above and below, and m4
# trunks join the rows.

# device sizes
# A resize changes these and cells/mixer_core.spice or cells/trim_dac.spice
# together. Units are counted per side, and the fingers of a unit share one
# gate. The quad has two units a device.
set size(driver) {w 2 l 0.15 nf 8 units 2}
set size(bleed1) {w 2 l 0.15 nf 4 units 2}
set size(quad)   {w 4 l 0.15 nf 3}
set size(bleed2) {w 5 l 0.25 nf 6 units 2}
set size(dac)    {w 4 l 1}
set size(load)   {w 2.85 l 6.2}
set size(degen)  {w 2.85 l 2.2}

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

# stack vias from m1 to m4, with an m3 pad of the least area
proc via_stack {x y} {
    via1 $x $y
    via2 $x $y
    rect m3 [expr {$x-60}] [expr {$y-60}] [expr {$x+60}] [expr {$y+60}]
    via3 $x $y
}

# derive a multi-finger unit shape from its size
# The finger pitch holds for L = 0.15 and for L of 0.25 um and above.
proc unit_shape {cell type w l nf} {
    set h [expr {round($w*100)}]
    set sp [expr {$l < 0.25 ? round($l*200) + 66 : round($l*200) + 58}]
    set pad [expr {$type eq "n" ? 32 : 41}]
    return [dict create cell $cell h $h sp $sp nf $nf style multi \
        ptop [list [expr {$h+$pad}] [expr {$h+$pad+46}]] \
        pbot [list [expr {-$h-$pad-46}] [expr {-$h-$pad}]] \
        slot [expr {2*(($nf*$sp + 241)/2)}]]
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
dict with size(driver) {set shape(drv) [unit_shape mc_drv n $w $l $nf]}
dict with size(bleed1) {set shape(bl1) [unit_shape mc_bl1 p $w $l $nf]}
dict with size(quad) {set shape(quad) [unit_shape mc_quad n $w $l $nf]}
dict with size(bleed2) {set shape(bl2) [unit_shape mc_bl2 p $w $l $nf]}
set hdac [expr {round([dict get $size(dac) w]*100)}]
set pdac [list [expr {-$hdac-87}] [expr {-$hdac-41}]]
set shape(dac16) [dict create cell mc_dac16 h $hdac sp 258 nf 16 pbot $pdac style strips]
set shape(dac15) [dict create cell mc_dac15 h $hdac sp 258 nf 15 pbot $pdac style strips slot 4120]
set shape(dach) [dict create cell mc_dach h $hdac sp 258 nf 2 pbot $pdac style series slot 680]
set shape(sw4)  {cell mc_sw4  h 400 sx 44  bot {-29 29 -487 -441} style switch}
set shape(sw2)  {cell mc_sw2  h 200 sx 44  bot {-29 29 -287 -241} style switch}
set shape(sw1)  {cell mc_sw1  h 100 sx 44  bot {-29 29 -187 -141} style switch}
set shape(sw05) {cell mc_sw05 h 50  sx 44  bot {-29 29 -137 -91}  style switch}

# draw the device cells
dict with size(driver) {device mc_drv nfet_01v8 [list w $w l $l nf $nf guard 0]}
dict with size(bleed1) {device mc_bl1 pfet_01v8 [list w $w l $l nf $nf guard 0]}
dict with size(quad) {device mc_quad nfet_01v8 [list w $w l $l nf $nf guard 0]}
dict with size(bleed2) {device mc_bl2 pfet_01v8 [list w $w l $l nf $nf guard 0]}
dict with size(dac) {
    device mc_dac16 pfet_01v8 [list w $w l $l nf 16 guard 0]
    device mc_dac15 pfet_01v8 [list w $w l $l nf 15 guard 0]
    device mc_dach pfet_01v8 [list w $w l $l nf 2 guard 0]
}
device mc_sw4  pfet_01v8 {w 4 l 0.15 nf 1 guard 0}
device mc_sw2  pfet_01v8 {w 2 l 0.15 nf 1 guard 0}
device mc_sw1  pfet_01v8 {w 1 l 0.15 nf 1 guard 0}
device mc_sw05 pfet_01v8 {w 0.5 l 0.15 nf 1 guard 0}
dict with size(load) {
    set load_kind res_high_po_[string map {. p} [format %.2f $w]]
    set rpitch [expr {round($w*200) + 200}]
    set lhalf [expr {round($l*100)}]
    device mc_load $load_kind [list l $l guard 0]
}
dict with size(degen) {
    device mc_degen res_high_po_[string map {. p} [format %.2f $w]] [list l $l guard 0]
    set dhalf [expr {round($l*100)}]
    set dwidth [expr {round($w*200)}]
}

load mixer_core -silent
box values 0 0 0 0

# bus and trunk bookkeeping
# buses($net) holds {y xleft xright} of every m3 bus of a net. A net may have
# several trunks, and each bus joins the nearest one.
array set buses {}
proc bus {net y x1 x2} {
    global buses
    lappend buses($net) [list $y $x1 $x2]
}
set trunk_names {}
proc trunk {name net x width} {
    global trunk_names trunk_net trunk_x trunk_w trunk_y
    lappend trunk_names $name
    set trunk_net($name) $net
    set trunk_x($name) $x
    set trunk_w($name) $width
    set trunk_y($name) {}
}

# draw one row of units and its two bands of buses
# Each unit is {shape drain source gate}, with the drain on the middle strip.
# Switches are {shape left right gate}, both strips to the upper band.
# A series pair has its middle strip left open.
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
    set xend $x0
    foreach unit $units {
        set s $shape([lindex $unit 0])
        set xend [expr {$xend + ([dict exists $s slot] ? [dict get $s slot] : $pitch)}]
    }
    foreach net $upnets {bus $net $yup($net) $x0 $xend}
    foreach net $downnets {bus $net $ydown($net) $x0 $xend}
    set xslot $x0
    foreach unit $units {
        lassign $unit kind drain source gate
        set s $shape($kind)
        set slot [expr {[dict exists $s slot] ? [dict get $s slot] : $pitch}]
        set x [expr {$xslot + $slot/2}]
        set xslot [expr {$xslot + $slot}]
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
            series {
                set sp [dict get $s sp]
                lassign [dict get $s pbot] by1 by2
                rect m1 [expr {$x - $sp + 33}] [expr {$y+$by1}] [expr {$x + $sp - 33}] [expr {$y+$by2}]
                stub [expr {$x - $sp/2}] [expr {$y+($by1+$by2)/2-8}] $ydown($gate)
                stub [expr {$x - $sp}] [expr {$y-$h+40}] $ydown($source)
                stub [expr {$x + $sp}] [expr {$y+$h-40}] $yup($drain)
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
    }
    set top [expr {$y + $hmax + 190 + ([llength $upnets]-1)*$pitch_bus + 80}]
    return [list $y $xend $top [expr {$y - $hmax - 240}]]
}

# interleave the two sides, ABBA for an even count of units
proc interleave {count a b} {
    set units {}
    for {set k 0} {$k < $count} {incr k} {
        if {$k % 2} {lappend units $b $a} else {lappend units $a $b}
    }
    return $units
}

# floorplan
# Three columns: DAC side N, the signal stack (driver, bleed 1, quad, loads,
# bleed 2), DAC side P. The output trunks stand over the ends of the quad,
# and the local DAC trunks on the outer sides.
set taps {}
set wells {}
set dac_pitch 4400
set dac_width [expr {[dict get $shape(dac15) slot] + [dict get $shape(dach) slot]}]
set switch_pitch 400
set local_pitch 140
set bits {5 4 3 2 1 0 h}

# outer trunks of side N
trunk vb_dac_n vb_dac 440 80
trunk vdd_n vdd 720 200
set xlocal(n) 1160
set xorigin(n) [expr {$xlocal(n) + 6*$local_pitch + 440}]
set xwell(n) [list [expr {$xorigin(n) - 400}] [expr {$xorigin(n) + $dac_width + 400}]]

# vdd trunk between side N and the stack
set xt [expr {$xorigin(n) + $dac_width + 500}]
trunk vdd vdd $xt 200
set x0 [expr {$xt + 640}]

# drain and output trunks over the stack
# The driver drains and the outputs hold different heights of the stack.
trunk dp dp [expr {$x0 + 40}] 80
trunk dn dn [expr {$x0 + 440}] 80
trunk bbn bbn [expr {$x0 + 240}] 80

# driver pair, interdigitated
dict with size(driver) {set units [interleave $units {drv dp sp gp} {drv dn sn gn}]}
set r [row 400 $x0 1200 $units {dp gp gn dn} {sp sn} up 400]
lassign $r yrow xend ytop ytap
set xstack $xend
lappend taps [list p $ytap $x0 $xend vss]
set y [expr {$ytop + 500}]

# bleed 1, interdigitated, in its own well
set ywell $y
dict with size(bleed1) {
    set units [interleave $units {bl1 dp b1p vb_p1} {bl1 dn b1n vb_p1}]
    set hbl1 [expr {round($w*100)}]
}
set r [row [expr {$y+200}] $x0 1200 $units {dp vb_p1 dn vdd} {b1p b1n} up 400]
lassign $r yrow xend ytop ytap
lappend taps [list n $ytap $x0 $xend vdd]
lappend wells [list [expr {$x0 - 400}] $ywell [expr {$xend + 400}] [expr {$ytop + 200}]]

# bleed-1 degeneration beside the well
# Each resistor sits between its own source bus below and the vdd bus on top.
set ybus(b1p) [expr {$yrow - $hbl1 - 230}]
set ybus(b1n) [expr {$ybus(b1p) - 400}]
set ybus(vdd_bl1) [expr {$yrow + $hbl1 + 230 + 3*400}]
set ydegen [expr {$yrow + 400}]
set x [expr {$xend + 400 + 400 + $dwidth/2}]
foreach net {b1p b1n} {
    box values $x $ydegen $x $ydegen
    getcell mc_degen child 0 0 parent $x $ydegen
    stub $x [expr {$ydegen - $dhalf - 200}] $ybus($net)
    stub $x [expr {$ydegen + $dhalf + 200}] $ybus(vdd_bl1)
    set xdegen_end [expr {$x + 400}]
    set x [expr {$x + $dwidth + 200}]
}
foreach net {b1p b1n} {bus $net $ybus($net) $x0 $xdegen_end}
bus vdd $ybus(vdd_bl1) $x0 $xdegen_end
set xstack [expr {max($xstack, $xdegen_end)}]
set y [expr {$ytop + 700}]

# switching quad, common centroid in one row
# The quad gates go to the lower band, away from the outputs.
set q1 {quad bbp tp lop_g}
set q2 {quad bbn tp lon_g}
set q3 {quad bbn tn lop_g}
set q4 {quad bbp tn lon_g}
set r [row $y $x0 420 [list $q1 $q2 $q4 $q3 $q3 $q4 $q2 $q1] {bbp bbn} {tp tn lop_g lon_g} down 400]
lassign $r yrow xend ytop ytap
set xquad $xend
lappend taps [list p $ytap $x0 $xend vss]
set y [expr {$ytop + 300}]

# loads, common centroid with a dummy at each end
# The bbn segments are turned over, so that the two outputs leave at opposite
# ends of the bodies. The dummies have both heads on vdd.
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
set xstack [expr {max($xstack, $xres_end)}]
bus vdd $ybus(vdd_top) $x0 $xres_end
bus vdd $ybus(vdd_bot) $x0 $xres_end
bus bbp $ybus(bbp) [expr {$x0 + 400 + $rpitch}] $xres_end
bus bbn $ybus(bbn) $x0 [expr {$x0 + 400 + 3*$rpitch}]
lappend taps [list p [expr {$yres - $lhalf - 616}] $x0 $xres_end vss]
set y [expr {$yres + $lhalf + 816}]

# bleed 2, interdigitated, in its own well
set ywell $y
dict with size(bleed2) {set units [interleave $units {bl2 bbp vdd vb_p2} {bl2 bbn vdd vb_p2}]}
set r [row [expr {$y+200}] $x0 680 $units {bbp vb_p2 bbn} {vdd} up 400]
lassign $r yrow xend ytop ytap
lappend taps [list n $ytap $x0 $xend vdd]
lappend wells [list [expr {$x0 - 400}] $ywell [expr {$xend + 400}] [expr {$ytop + 200}]]
set ystack_top $ytop

# bbp trunk over the stack, vss trunk and the columns of side P
trunk bbp bbp [expr {$xquad - 40}] 80
set xt [expr {$xstack + 600}]
trunk vss vss $xt 200
set xorigin(p) [expr {$xt + 800}]
set xlocal(p) [expr {$xorigin(p) + $dac_width + 300}]
set xwell(p) [list [expr {$xorigin(p) - 400}] [expr {$xorigin(p) + $dac_width + 400}]]
set xt [expr {$xlocal(p) + 6*$local_pitch + 500}]
trunk vdd_p vdd $xt 200
trunk vb_dac_p vb_dac [expr {$xt + 280}] 80

# DAC switches, with the output bus through the load bodies
# The bodies carry no m3, so the bus of each side can run into the stack
# at the height of the load centre and reach its trunk there.
set hswitch [dict get $shape(sw4) h]
set yswitch [expr {$yres - [llength $bits]*240 - 2*$hswitch - 420}]
set xswitch(n) [expr {$xorigin(n) + $dac_width - [llength $bits]*$switch_pitch}]
set xswitch(p) $xorigin(p)
foreach side {n p} gates {{c5 c4 c3 c2 c1 c0 ch} {cb5 cb4 cb3 cb2 cb1 cb0 cbh}} {
    set out [expr {$side eq "n" ? "bbn" : "bbp"}]
    set units {}
    set nets [list $out]
    foreach kind {sw4 sw2 sw1 sw05 sw05 sw05 sw05} bit $bits gate $gates {
        lappend units [list $kind ${side}_s$bit $out $gate]
        lappend nets ${side}_s$bit
    }
    set r [row $yswitch $xswitch($side) $switch_pitch $units $nets $gates]
    lassign $r yrow xend side_top($side) ytap
    lappend taps [list n $ytap $xswitch($side) $xend vdd_$side]
}
set ydac_top [expr {max($side_top(n), $side_top(p))}]

# trim DAC units, four rows a side, below the switches
# Every drain strip serves two fingers, except the last of the bottom row,
# which is the LSB. The half-LSB pair sits right beside it. The upper bits
# are spread over the rows and about the middle of each row.
set dac_rows {
    {{dac16 {5 4 5 3 3 5 4 5}}}
    {{dac16 {5 5 4 2 2 4 5 5}}}
    {{dac16 {5 5 4 1 3 4 5 5}}}
    {{dac15 {5 4 5 3 5 4 5 0}} {dach h}}
}
set y [expr {$yswitch - 300}]
foreach entry $dac_rows {
    set used {}
    foreach unit $entry {lappend used {*}[lindex $unit 1]}
    set bits_used {}
    foreach bit $bits {
        if {$bit in $used} {lappend bits_used $bit}
    }
    set ydac [expr {$y - ([llength $bits_used] + 1)*240 - 2*($hdac + 190) - 80}]
    foreach side {n p} {
        set units {}
        foreach unit $entry {
            lassign $unit kind order
            set drains {}
            foreach bit $order {lappend drains ${side}_s$bit}
            lappend units [list $kind $drains vdd vb_dac]
        }
        set nets {}
        foreach bit $bits_used {lappend nets ${side}_s$bit}
        set r [row $ydac $xorigin($side) $dac_pitch $units $nets {vdd vb_dac}]
        lassign $r yrow xend ytop ytap
        lappend taps [list n $ytap $xorigin($side) $xend vdd_$side]
    }
    set y [expr {$ydac - 300}]
}
foreach side {n p} {
    lassign $xwell($side) wx1 wx2
    lappend wells [list $wx1 [expr {$ydac - 200}] $wx2 [expr {$ydac_top + 200}]]
}

# draw the wells
foreach well $wells {
    rect nwell {*}$well
}

# local DAC trunks beside each side
foreach side {n p} {
    set k 0
    foreach bit $bits {
        set net ${side}_s$bit
        set xt [expr {$xlocal($side) + $k*$local_pitch}]
        set ys {}
        foreach b $buses($net) {
            lassign $b yb bx1 bx2
            rect m3 [expr {min($bx1, $xt-40)}] [expr {$yb-40}] [expr {max($bx2, $xt+40)}] [expr {$yb+40}]
            via3 $xt $yb
            lappend ys $yb
        }
        rect m4 [expr {$xt-40}] [expr {[tcl::mathfunc::min {*}$ys]-40}] [expr {$xt+40}] [expr {[tcl::mathfunc::max {*}$ys]+40}]
        incr k
    }
}

# draw the m3 buses, each joined to the nearest trunk of its net
foreach net [array names buses] {
    foreach b $buses($net) {
        lassign $b yb bx1 bx2
        set x1 [expr {$bx1 - 100}]
        set x2 [expr {$bx2 + 100}]
        set best ""
        foreach name $trunk_names {
            if {$trunk_net($name) ne $net} continue
            set xt $trunk_x($name)
            set distance [expr {$xt < $bx1 ? $bx1 - $xt : ($xt > $bx2 ? $xt - $bx2 : 0)}]
            if {$best eq "" || $distance < $best_distance} {
                set best $name
                set best_distance $distance
            }
        }
        if {$best ne ""} {
            set xt $trunk_x($best)
            set x1 [expr {min($x1, $xt - 40)}]
            set x2 [expr {max($x2, $xt + 40)}]
            via3 $xt $yb
            lappend trunk_y($best) $yb
        }
        rect m3 $x1 [expr {$yb-40}] $x2 [expr {$yb+40}]
    }
    set first_bus($net) [lindex $buses($net) 0]
}

# draw the taps and tie each to its trunk
foreach t $taps {
    lassign $t type yt tx1 tx2 name
    set xa [expr {$tx1 - 200}]
    set xb [expr {$tx2 + 200}]
    tap $type $xa $xb $yt
    set xt $trunk_x($name)
    if {$xt < $xa} {
        rect m1 [expr {$xt - 26}] [expr {$yt-23}] $xa [expr {$yt+23}]
    } else {
        rect m1 $xb [expr {$yt-23}] [expr {$xt + 26}] [expr {$yt+23}]
    }
    via_stack $xt $yt
    lappend trunk_y($name) $yt
}

# join the split nets above every row
set ylink [expr {max($ystack_top, $ydac_top) + 300}]
foreach net {vb_dac vdd} {
    set xs {}
    foreach name $trunk_names {
        if {$trunk_net($name) ne $net} continue
        via3 $trunk_x($name) $ylink
        lappend trunk_y($name) $ylink
        lappend xs $trunk_x($name)
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 40}] [expr {$ylink-40}] [expr {[tcl::mathfunc::max {*}$xs] + 40}] [expr {$ylink+40}]
    set ylink [expr {$ylink + 300}]
}

# draw the trunks
foreach name $trunk_names {
    set ys $trunk_y($name)
    set w2 [expr {$trunk_w($name)/2}]
    rect m4 [expr {$trunk_x($name)-$w2}] [expr {[tcl::mathfunc::min {*}$ys]-40}] [expr {$trunk_x($name)+$w2}] [expr {[tcl::mathfunc::max {*}$ys]+40}]
}

# label the ports, on a trunk or on the first bus of a net
set ports {gp gn sp sn dp dn tp tn lop_g lon_g bbp bbn vb_p1 vb_p2 vb_dac
    c5 c4 c3 c2 c1 c0 cb5 cb4 cb3 cb2 cb1 cb0 ch cbh vdd vss}
set index 0
foreach net $ports {
    set name ""
    foreach candidate $trunk_names {
        if {$trunk_net($candidate) eq $net} {set name $candidate; break}
    }
    if {$name ne ""} {
        set yl [tcl::mathfunc::min {*}$trunk_y($name)]
        box values [expr {$trunk_x($name)-30}] [expr {$yl-30}] [expr {$trunk_x($name)+30}] [expr {$yl+30}]
        label $net c metal4
    } else {
        lassign $first_bus($net) yb bx1 bx2
        box values [expr {$bx1-90}] [expr {$yb-30}] [expr {$bx1-30}] [expr {$yb+30}]
        label $net c metal3
    }
    port make [incr index]
}
port vdd use power
port vss use ground

# label the bleed-1 sources, probed by the benches but no ports
foreach net {b1p b1n} {
    lassign $first_bus($net) yb bx1 bx2
    box values [expr {$bx1-90}] [expr {$yb-30}] [expr {$bx1-30}] [expr {$yb+30}]
    label $net c metal3
}

# write the layout and its abstract
select top cell
save mixer_core
gds write mixer_core.gds
property LEFclass BLOCK
lef write mixer_core.lef
puts "mixer_core: [box width] x [box height] internal units"
quit -noprompt
