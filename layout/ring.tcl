# ============================================================================
# ring.tcl   Magic layout of the banded current-starved ring
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring.tcl

set gds_path build/layout/ring.gds

# ----------------------------------------------------------------------------
# Units and primitives
# ----------------------------------------------------------------------------

snap internal
cellname rename (UNNAMED) ring
load ring

proc i {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

# horizontal and vertical wires by centre line
proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# rectangle of half-widths hx, hy about (x, y)
proc centred {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Each via is drawn with the metal patches that its cut's enclosure needs.
proc via1 {x y} {
    centred m1   $x $y 0.13 0.18
    centred m2   $x $y 0.18 0.13
    centred via1 $x $y 0.13 0.13
}
proc via2 {x y} {
    centred m2   $x $y 0.19 0.19
    centred m3   $x $y 0.2  0.2
    centred via2 $x $y 0.14 0.14
}
proc via3 {x y} {
    centred m3   $x $y 0.23 0.23
    centred m4   $x $y 0.23 0.23
    centred via3 $x $y 0.16 0.16
}
proc mcon {x y} {
    centred m1   $x $y 0.13  0.18
    centred mcon $x $y 0.085 0.085
}

proc port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $name c $layer
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

# Every transistor is the kit generator's, with its own guard ring. Style up
# has the gate contacts below the channel and takes source and drain up,
# style down is its mirror, and style over contacts the gate at both ends
# (the generator alternates them below L = 0.26) and picks source and drain
# off over the channel.
array set device {}
set devices {}

proc mos {name gen w l nf style strips gate} {
    global device devices
    switch $style {
        up   { set topc 0; set botc 1 }
        down { set topc 1; set botc 0 }
        over { set topc 1; set botc 1 }
    }
    # spread out, since Magic will not place a copy on an identical one
    box values 0 [i [expr {-50.0 * [llength $devices]}]] 0 [i [expr {-50.0 * [llength $devices]}]]
    magic::gencell sky130::sky130_fd_pr__$gen $name w $w l $l nf $nf m 1 \
        guard 1 topc $topc botc $botc
    select cell $name
    set b [box values]
    set device($name) [dict create gen $gen w $w l $l nf $nf style $style \
        strips $strips gate $gate \
        width [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}] \
        height [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]]
    lappend devices $name
    if {[llength $strips] != $nf + 1} { error "$name: $nf fingers need [expr {$nf + 1}] strip nets" }
}

proc place {name x y} {
    global device
    set width [dict get $device($name) width]
    set height [dict get $device($name) height]
    select cell $name
    move to [i [expr {$x - $width / 2.0}]] [i [expr {$y - $height / 2.0}]]
    dict set device($name) x $x
    dict set device($name) y $y
}

# Geometry of a placed transistor. The offsets are those of the kit
# generator's drawing (sky130A, Magic 8.3); LVS finds any that move.
proc geometry {name} {
    global device
    set d $device($name)
    dict with d {}
    set pmos [string match p* $gen]
    if {$l < 0.26 && $nf > 1} { set pitch 0.48 } else { set pitch [expr {$l + 0.29}] }
    set shift [expr {$pmos ? 0.18 : 0.155}]
    switch $style {
        up   { set dy $shift }
        down { set dy [expr {-$shift}] }
        over { set dy 0 }
    }
    set bottom [expr {$y - $w / 2.0 + $dy}]
    set top [expr {$y + $w / 2.0 + $dy}]
    set padnear [expr {$pmos ? 0.205 : 0.16}]
    set ring 0.18
    return [dict create pitch $pitch bottom $bottom top $top \
        padnear $padnear padfar [expr {$padnear + 0.23}] \
        padhalf [expr {max($l / 2.0 - 0.02, 0.145)}] \
        ringleft [expr {$x - $width / 2.0 + $ring + 0.085}] \
        ringbottom [expr {$y - $height / 2.0 + $ring + 0.085}] \
        ringtop [expr {$y + $height / 2.0 - $ring - 0.085}]]
}

proc strip_x {name index} {
    global device
    set g [geometry $name]
    return [expr {[dict get $device($name) x] + ($index - [dict get $device($name) nf] / 2.0) * [dict get $g pitch]}]
}
proc finger_x {name index} {
    return [expr {[strip_x $name $index] + [dict get [geometry $name] pitch] / 2.0}]
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

# A band is the routing space between two rows of devices. Its slots are
# metal 2 tracks at a 0.5 um pitch, listed from the bottom; one slot can hold
# several local nets whose spans do not meet. Supplies take two slots.
set pitch 0.5
array set slot {}
array set points {}

proc band {name base slots} {
    global slot pitch
    set y $base
    foreach entry $slots {
        set size [expr {[llength $entry] > 1 ? [lindex $entry 1] : 1}]
        set slot($name,[lindex $entry 0]) \
            [list [expr {$y + ($size - 1) * $pitch / 2.0}] [expr {0.26 + ($size - 1) * $pitch}]]
        set y [expr {$y + $size * $pitch}]
    }
}

proc band_height {slots} {
    global pitch
    set count 0
    foreach entry $slots { incr count [expr {[llength $entry] > 1 ? [lindex $entry 1] : 1}] }
    return [expr {($count - 1) * $pitch}]
}

# A track over a transistor's channel is named over:DEVICE:OFFSET.
proc track_y {band name} {
    global slot device
    if {[string match over:* $band]} {
        lassign [split $band :] - dev offset
        return [expr {[dict get $device($dev) y] + $offset}]
    }
    if {![info exists slot($band,$name)]} { error "no slot $name in $band" }
    return [lindex $slot($band,$name) 0]
}

proc track_width {band name} {
    global slot
    if {[string match over:* $band]} { return 0.26 }
    return [lindex $slot($band,$name) 1]
}

# a point on a track, joined later by the track's metal 2
proc reach {band name net x} {
    global points
    lappend points($band|$name|$net) $x
}

# metal 1 from y1 to a via on the track
proc drop {band name net x y1} {
    set y [track_y $band $name]
    if {$y > $y1} { vwire m1 $x $y1 [expr {$y + 0.18}] 0.26 } else { vwire m1 $x [expr {$y - 0.18}] $y1 0.26 }
    via1 $x $y
    reach $band $name $net $x
}

proc draw_tracks {} {
    global points
    foreach key [array names points] {
        lassign [split $key |] band name net
        set xs [lsort -real $points($key)]
        hwire m2 [expr {[lindex $xs 0] - 0.19}] [expr {[lindex $xs end] + 0.19}] \
            [track_y $band $name] [track_width $band $name]
    }
}

# a metal 3 line joining tracks, with a via on each
proc riser {x net taps {width 0.4}} {
    set ys {}
    foreach tap $taps {
        lassign [split $tap /] band name
        if {$name eq ""} { set name $net }
        set y [track_y $band $name]
        via2 $x $y
        reach $band $name $net $x
        lappend ys $y
    }
    set ys [lsort -real $ys]
    set y1 [expr {min([lindex $ys 0] - 0.2, [lindex $ys end] - 0.6)}]
    vwire m3 $x $y1 [expr {[lindex $ys end] + 0.2}] $width
    return [list [lindex $ys 0] [lindex $ys end]]
}

# ----------------------------------------------------------------------------
# Wiring of one transistor to its bands
# ----------------------------------------------------------------------------

# Sources and drains go to band sd (over: to the tracks named in over), the
# gate to band gate (over: a list of the bands below and above), and the
# guard ring to its supply in band bulk. Local nets sit in the slot that
# slots names for them (g:NET for a gate).
proc wire {name sd gate bulk {slots {}} {over {}} {bulkx {}}} {
    global device
    set d $device($name)
    set g [geometry $name]
    set nf [dict get $d nf]
    set style [dict get $d style]
    set pmos [string match p* [dict get $d gen]]
    set supply [expr {$pmos ? "vdd" : "vss"}]

    # source and drain strips
    set index 0
    foreach net [dict get $d strips] {
        set track [expr {[dict exists $slots $net] ? [dict get $slots $net] : $net}]
        set x [strip_x $name $index]
        switch $style {
            up   { drop $sd $track $net $x [expr {[dict get $g top] - 0.1}] }
            down { drop $sd $track $net $x [expr {[dict get $g bottom] + 0.1}] }
            over {
                foreach {track offset} $over {
                    if {$track eq $net} {
                        set band over:$name:$offset
                        via1 $x [track_y $band $net]
                        reach $band $net $net $x
                    }
                }
            }
        }
        incr index
    }

    # gate contacts, one bar for each row of pads
    set bottom [dict get $g bottom]
    set top [dict get $g top]
    set near [dict get $g padnear]
    set far [dict get $g padfar]
    set half [dict get $g padhalf]
    switch $style {
        up   { set rows [list below [list 0 $nf 1] $gate] }
        down { set rows [list above [list 0 $nf 1] $gate] }
        over { set rows [list below [list 0 $nf 2] [lindex $gate 0] above [list 1 $nf 2] [lindex $gate 1]] }
    }
    set net [dict get $d gate]
    set track $net
    if {[dict exists $slots $net]} { set track [dict get $slots $net] }
    if {[dict exists $slots g:$net]} { set track [dict get $slots g:$net] }
    foreach {side fingers band} $rows {
        lassign $fingers first end step
        set xs {}
        for {set f $first} {$f < $end} {incr f $step} { lappend xs [finger_x $name $f] }
        set x1 [expr {[lindex $xs 0] - $half}]
        set x2 [expr {[lindex $xs end] + $half}]
        if {$side eq "below"} {
            rect m1 $x1 [expr {$bottom - $far}] $x2 [expr {$bottom - $near}]
            drop $band $track $net [lindex $xs 0] [expr {$bottom - $near - 0.05}]
        } else {
            rect m1 $x1 [expr {$top + $near}] $x2 [expr {$top + $far}]
            drop $band $track $net [lindex $xs 0] [expr {$top + $near + 0.05}]
        }
    }

    # guard ring to its supply, from the left side of the ring, or from the
    # side facing the supply track at bulkx
    set x [dict get $g ringleft]
    set upward [expr {$style eq "up" || ($style eq "over" && $pmos)}]
    if {$upward} { set y [expr {[dict get $g ringtop] - 0.3}] } else { set y [expr {[dict get $g ringbottom] + 0.3}] }
    if {$bulkx ne ""} {
        set x $bulkx
        set y [dict get $g [expr {$upward ? "ringtop" : "ringbottom"}]]
    }
    mcon $x $y
    drop $bulk $supply $supply $x $y
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# band mirror units in the order of their resistors, a dummy at each end
set units {
    dummy_left vss vss vss
    M5a s5 x2 ub   M4a s4 x1 ub   M2a s2 pc ub   M5b s5 x2 ub   M3 s3 x0 ub
    M2b s2 pc ub   M1 s1 iunit iunit
    M5c s5 x2 ub   M2c s2 pc ub   M4b s4 x1 ub   M5d s5 x2 ub
    dummy_right vss vss vss
}
set row_n0 {}
foreach {name source drain gate} $units {
    mos $name nfet_01v8_lvt 2 2 1 up [list $source $drain] $gate
    lappend row_n0 $name
}
foreach {name leg band} {M6 x0 band0 M7a x1 band1 M7b x1 band1 M8a x2 band2 M8b x2 band2 M8c x2 band2 M8d x2 band2} {
    mos $name nfet_01v8 1 0.15 1 up [list $leg pc] $band
    lappend row_n0 $name
}

# DAC sum 1:1 in ABBA, tail copy 2:1 interleaved about the centre
mos dac_sum nfet_01v8_lvt 2 2 4 up {isum vss pc vss isum} isum
set strips vss
foreach drain {itrack tr itrack itrack tr itrack itrack tr itrack} { lappend strips $drain vss }
mos tail_copy nfet_01v8_lvt 2 2 18 up $strips tr
mos MFN nfet_01v8 1 0.15 1 up {ub iunit} fast
mos MFIN nfet_01v8 0.5 0.15 1 up {vss fastb} fast
# the bypass switch and its inverter first, so that the fast and fastb
# tracks end before the gate bars of the DAC sum and the tail copy
set row_n1 {MFN MFIN dac_sum tail_copy}

# control diodes 1:2 as G I G G I G
set strips vss
foreach drain {pgate iprop pgate pgate iprop pgate} { lappend strips $drain vss }
mos control nfet_01v8_lvt 3.6 2 12 up $strips iprop

# ring stages
foreach k {1 2 3} {
    set in [lindex {r3 r1 r2} [expr {$k - 1}]]
    mos M22_$k nfet_01v8_lvt 1.5 0.5 7 up [list vss n$k vss n$k vss n$k vss n$k] iprop
    mos M21_$k nfet_01v8_lvt 7 0.15 2 over [list n$k r$k n$k] $in
    mos M20_$k pfet_01v8 7 0.15 4 over [list p$k r$k p$k r$k p$k] $in
    mos M19_$k pfet_01v8_lvt 4 0.5 7 down [list vdd p$k vdd p$k vdd p$k vdd p$k] pgate
}

# ring loads: a dummy inverter on r1 and r2, the output inverter on r3,
# with their gates toward the band between the switch rows
foreach {n p input output} {M36 M35 r1 d1 M38 M37 r2 d2 M32 M31 r3 o1} {
    mos $n nfet_01v8 1 0.15 1 down [list vss $output] $input
    mos $p pfet_01v8 2 0.15 1 up [list vdd $output] $input
}
mos M34 nfet_01v8 3 0.15 1 down {vss out} o1
mos M33 pfet_01v8 6 0.15 1 up {vdd out} o1

# bias bypass
mos MFP pfet_01v8_lvt 1 0.35 1 down {ub iunit} fastb
mos MFIP pfet_01v8 1 0.15 1 down {vdd fastb} fast

# PMOS gate line diode
mos M18 pfet_01v8_lvt 12 2 16 down [concat [lrepeat 8 vdd pgate] vdd] pgate

# PMOS mirror: pc diode, iprop 2:1 and tail reference 1:1, interdigitated
set strips vdd
foreach drain {iprop pc tr iprop iprop pc tr iprop iprop tr pc iprop} { lappend strips $drain vdd }
mos pmirror pfet_01v8_lvt 8 2 24 down $strips pc

# band resistors and gate line filter
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 rband w 0.69 l 70 nx 11 m 1 guard 1
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 rfilter w 0.35 l 65.4 nx 20 m 1 guard 1
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cfilter w 15 l 15 m 1 nx 1 ny 1
foreach name {rband rfilter cfilter} {
    select cell $name
    set b [box values]
    set device($name) [dict create width [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}] \
        height [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Rows from the bottom: N0 band legs and switches, N1 DAC sum and tail copy,
# A current sources, B ring NMOS and load NMOS, C ring PMOS and load PMOS,
# D current sources, E bias bypass and PMOS mirror. The ring stages stand in
# columns at X1 to X3, the first two with their dummy loads to the right;
# the resistors and the filter capacitor lie to the left of a channel of
# vertical trunks.
# Band b4 between the switch rows holds only the ring's gate track, since
# every slot there lengthens each ring node's riser.
# fast and fastb swing 1.8 V when the bias filter is released. They sit
# beside a supply, their own pair or an empty slot (gap), never beside the
# band current's path (pc, tr, isum, itrack) or the held gate line ub: 2.5 fF
# from fast to the tail copy's gate tr once stepped itrack by 0.65 % there.
set slots(b0) {{vss 2} ub iunit band0 band1 band2}
set slots(b1) {s1 s2 s3 s4 s5 x0 x1 x2 iunit pc ub isum tr {vss 2} fast}
set slots(b2) {isum pc itrack tr ub iunit fastb {vss 2} iprop}
set slots(b3) {n iprop pgate {vss 2} dd rin}
set slots(b4) {rin}
set slots(b5) {rin dd {vdd 2} p pgate}
set slots(b6) {pgate {vdd 2} pc iprop tr ub iunit fastb}
set slots(b7) {fastb fast gap pc}

set rows {
    n0 b0 b1  n1 b1 b2  a b2 b3  b b3 b4  c b4 b5  d b5 b6  e b6 b7
}
set row_a {control M22_1 M22_2 M22_3}
set row_b {M21_1 M21_2 M21_3 M36 M38 M32 M34}
set row_c {M20_1 M20_2 M20_3 M35 M37 M31 M33}
set row_d {M18 M19_1 M19_2 M19_3}
set row_e {MFP MFIP pmirror}

set margin 0.45
set y 0.5
band b0 $y $slots(b0)
set y [expr {$y + [band_height $slots(b0)] + $margin}]
foreach {row below above} $rows {
    set height 0
    foreach name [set row_$row] { set height [expr {max($height, [dict get $device($name) height])}] }
    set row_y($row) [expr {$y + $height / 2.0}]
    set row_top($row) [expr {$y + $height}]
    set row_bottom($row) $y
    set base [expr {$y + $height + $margin}]
    band $above $base $slots($above)
    set band_base($above) $base
    set y [expr {$base + [band_height $slots($above)] + $margin}]
}
set top $y

# resistors, the channel and the start of the rows
set res_bottom [expr {[track_y b1 fast] + 0.6}]
set rfilter_x [expr {1.0 + [dict get $device(rfilter) width] / 2.0}]
set rband_x [expr {$rfilter_x + [dict get $device(rfilter) width] / 2.0 + 1.0 + [dict get $device(rband) width] / 2.0}]
set channel [expr {$rband_x + [dict get $device(rband) width] / 2.0 + 1.5}]
# fast and fastb stand between the supply and the static band lines
set trunks {vss 0.8 vdd 3.0 fast 4.6 fastb 5.4 band0 6.2 band1 7.0 band2 7.8 iunit 8.6 ub 9.4
            isum 10.2 pc 11.0 tr 11.8 itrack 12.6 iprop 13.4 pgate 14.2}
foreach {net offset} $trunks { set trunk($net) [expr {$channel + $offset}] }
set left [expr {$channel + 15.8}]

# Columns of the ring stages. Each stage's output riser stands to the right
# of its switches and feeds the next stage's gates across the gap; the
# source nodes' riser stands to the left. The output inverter lies to the
# left of the first stage, beside the riser that r3 returns to.
set column          8.4
set output_riser    2.3
set source_riser   -2.3
set load            3.8
set load_riser      5.2
set return_riser   -3.3
set inverter_o1    -4.8
set riser_o1       -6.2
set inverter_out   -7.6
set riser_out      -9.0
set X1 [expr {$left + [dict get $device(M18) width] + 0.5 + [dict get $device(M19_1) width] / 2.0}]
foreach k {1 2 3} { set X$k [expr {$X1 + ($k - 1) * $column}] }

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

proc place_row {row names gap} {
    global device row_y left
    set x $left
    foreach name $names {
        set width [dict get $device($name) width]
        place $name [expr {$x + $width / 2.0}] $row_y($row)
        set x [expr {$x + $width + $gap}]
    }
    return $x
}

place_row n0 $row_n0 0.5
place_row n1 $row_n1 0.5
place control [expr {$left + [dict get $device(control) width] / 2.0}] $row_y(a)
place M18 [expr {$left + [dict get $device(M18) width] / 2.0}] $row_y(d)
place_row e {MFP MFIP pmirror} 0.5
foreach k {1 2 3} {
    place M22_$k [set X$k] $row_y(a)
    place M21_$k [set X$k] $row_y(b)
    place M20_$k [set X$k] $row_y(c)
    place M19_$k [set X$k] $row_y(d)
}

# loads against the band between the switch rows
proc place_load {n p x} {
    global device row_top row_bottom
    place $n $x [expr {$row_top(b) - [dict get $device($n) height] / 2.0}]
    place $p $x [expr {$row_bottom(c) + [dict get $device($p) height] / 2.0}]
}
place_load M36 M35 [expr {$X1 + $load}]
place_load M38 M37 [expr {$X2 + $load}]
place_load M32 M31 [expr {$X1 + $inverter_o1}]
place_load M34 M33 [expr {$X1 + $inverter_out}]
place rfilter $rfilter_x [expr {$res_bottom + [dict get $device(rfilter) height] / 2.0}]
place rband $rband_x [expr {$res_bottom + [dict get $device(rband) height] / 2.0}]

# one well over every PMOS row
set right 0
foreach name $devices { set right [expr {max($right, [dict get $device($name) x] + [dict get $device($name) width] / 2.0)}] }
rect nwell [expr {$left - 0.2}] [expr {$row_bottom(c) - 0.2}] [expr {$right + 0.2}] [expr {$row_top(e) + 0.2}]

# ----------------------------------------------------------------------------
# Transistor wiring
# ----------------------------------------------------------------------------

foreach name $row_n0 { wire $name b1 b0 b1 }
foreach name $row_n1 { wire $name b2 b1 b2 }
wire control b3 b2 b3
# One track over the channel for each net of a switch: the source node's
# near its current source, the ring node's near the band between the rows.
foreach k {1 2 3} {
    wire M22_$k b3 b2 b3 [list n$k n]
    wire M21_$k {} {b3 b4} b3 {r1 rin r2 rin r3 rin} [list n$k -2.25 r$k 2.25]
    # the ring's tie meets a supply strip of M19 above it, not beside it
    wire M20_$k {} {b4 b5} b5 {r1 rin r2 rin r3 rin} [list r$k -2.25 p$k 2.25] [strip_x M19_$k 2]
    wire M19_$k b5 b6 b5 [list p$k p]
}
set load_slots {d1 dd d2 dd o1 dd out dd g:r1 rin g:r2 rin g:r3 rin g:o1 rin}
foreach name {M36 M38 M32 M34} { wire $name b3 b4 b3 $load_slots }
foreach name {M35 M37 M31 M33} { wire $name b5 b4 b5 $load_slots }
wire MFP b6 b7 b6
wire MFIP b6 b7 b6
wire M18 b5 b6 b5
wire pmirror b6 b7 b6

# ----------------------------------------------------------------------------
# Ring nets
# ----------------------------------------------------------------------------

foreach k {1 2 3} {
    set X [set X$k]
    riser [expr {$X + $source_riser}] n$k [list b3/n over:M21_$k:-2.25]
    riser [expr {$X + $source_riser}] p$k [list over:M20_$k:2.25 b5/p]
}

# r1 and r2 each reach the next stage's gates and their dummy load
foreach k {1 2} {
    set X [set X$k]
    riser [expr {$X + $output_riser}] r$k [list b3/rin over:M21_$k:2.25 b4/rin over:M20_$k:-2.25 b5/rin]
    riser [expr {$X + $load_riser}] d$k {b3/dd b5/dd}
}

# r3 returns on one metal 4 track to the first stage and the output inverter
set return_y [track_y b4 rin]
set return_x [expr {$X1 + $return_riser}]
riser [expr {$X3 + $output_riser}] r3 [list over:M21_3:2.25 over:M20_3:-2.25]
riser $return_x r3 {b3/rin b4/rin b5/rin}
hwire m4 [expr {$return_x - 0.23}] [expr {$X3 + $output_riser + 0.23}] $return_y 0.46
via3 $return_x $return_y
via3 [expr {$X3 + $output_riser}] $return_y
riser [expr {$X1 + $riser_o1}] o1 {b3/dd b4/rin b5/dd}
riser [expr {$X1 + $riser_out}] out {b3/dd b5/dd}

# ----------------------------------------------------------------------------
# Resistors and filter capacitor
# ----------------------------------------------------------------------------

proc res_pads {name pitch count length} {
    global device
    set x [dict get $device($name) x]
    set y [dict get $device($name) y]
    set pads {}
    for {set j 0} {$j < $count} {incr j} {
        lappend pads [expr {$x + ($j - ($count - 1) / 2.0) * $pitch}]
    }
    return [list $pads [expr {$y - $length / 2.0 - 2.05}] [expr {$y - $length / 2.0 - 0.055}] \
        [expr {$y + $length / 2.0 + 0.055}] [expr {$y + $length / 2.0 + 2.05}]]
}

# band resistors: legs below, ground above
lassign [res_pads rband 1.17 11 70] pads bottom1 bottom2 top1 top2
foreach x $pads net {s5 s4 s2 s5 s3 s2 s1 s5 s2 s4 s5} {
    drop b1 $net $net $x [expr {$bottom1 + 0.1}]
}
rect m1 [expr {[lindex $pads 0] - 0.295}] $top1 [expr {[lindex $pads end] + 0.295}] $top2
set strap_y [expr {[dict get $device(rband) y] + [dict get $device(rband) height] / 2.0 + 1.0}]
foreach x [list [lindex $pads 0] [lindex $pads 5] [lindex $pads end]] {
    set ring_y [expr {[dict get $device(rband) y] + [dict get $device(rband) height] / 2.0 - 0.265}]
    mcon $x $ring_y
    vwire m1 $x $top1 [expr {$strap_y + 0.18}] 0.26
    via1 $x $strap_y
}

# filter: twenty segments in series from iunit to ub
lassign [res_pads rfilter 0.83 20 65.4] pads bottom1 bottom2 top1 top2
drop b1 iunit iunit [lindex $pads 0] [expr {$bottom1 + 0.1}]
drop b1 ub ub [lindex $pads end] [expr {$bottom1 + 0.1}]
for {set j 0} {$j < 19} {incr j} {
    set x1 [expr {[lindex $pads $j] - 0.125}]
    set x2 [expr {[lindex $pads [expr {$j + 1}]] + 0.125}]
    if {$j % 2 == 0} { rect m1 $x1 $top1 $x2 $top2 } else { rect m1 $x1 $bottom1 $x2 $bottom2 }
}
foreach x [list [expr {[lindex $pads 0] - 0.415}] [expr {[lindex $pads 9] + 0.415}] [expr {[lindex $pads end] + 0.415}]] {
    set ring_y [expr {[dict get $device(rfilter) y] + [dict get $device(rfilter) height] / 2.0 - 0.265}]
    mcon $x $ring_y
    vwire m1 $x $ring_y [expr {$strap_y + 0.18}] 0.26
    via1 $x $strap_y
}
hwire m2 [expr {[lindex $pads 0] - 0.6}] [expr {$trunk(vss) + 0.5}] $strap_y 0.5

# filter capacitor over the resistors: bottom plate to vss, top plate to ub
set cap_x [expr {$channel - 1.5 - [dict get $device(cfilter) width] / 2.0}]
set cap_y [expr {$strap_y - 2.0 - [dict get $device(cfilter) height] / 2.0}]
place cfilter $cap_x $cap_y
rect m3 [expr {$cap_x + 8.0}] [expr {$cap_y - 1.0}] [expr {$trunk(vss) + 0.8}] [expr {$cap_y + 1.0}]
set ub_y [expr {$cap_y + 8.4}]
vwire m4 [expr {$cap_x - 4.0}] [expr {$cap_y + 6.0}] [expr {$ub_y + 0.25}] 1.0
hwire m4 [expr {$cap_x - 4.5}] [expr {$trunk(ub) + 0.25}] $ub_y 0.5
via3 $trunk(ub) $ub_y

# ----------------------------------------------------------------------------
# Channel trunks
# ----------------------------------------------------------------------------

foreach {net taps} {
    iunit {b0 b1 b2 b6}   ub {b0 b1 b2 b6}   fast {b1 b7}   fastb {b2 b6 b7}
    band0 {b0}   band1 {b0}   band2 {b0}   isum {b1 b2}   pc {b1 b2 b6 b7}
    tr {b1 b2 b6}   itrack {b2}   iprop {b2 b3 b6}   pgate {b3 b5 b6}
} {
    set span [riser $trunk($net) $net $taps]
    set extent($net) $span
}
vwire m3 $trunk(ub) [lindex $extent(ub) 1] [expr {$ub_y + 0.23}] 0.4

# supply trunks, three vias on each tap
foreach {net taps} {vss {b0 b1 b2 b3} vdd {b5 b6}} {
    set ys {}
    foreach band $taps {
        set y [track_y $band $net]
        foreach dx {-0.55 0 0.55} { via2 [expr {$trunk($net) + $dx}] $y }
        reach $band $net $net [expr {$trunk($net) - 0.5}]
        lappend ys $y
    }
    if {$net eq "vss"} { lappend ys $strap_y $cap_y }
    set ys [lsort -real $ys]
    vwire m3 $trunk($net) [expr {[lindex $ys 0] - 0.4}] [expr {[lindex $ys end] + 0.4}] 1.6
    set extent($net) [list [lindex $ys 0] [lindex $ys end]]
}
via2 $trunk(vss) $strap_y

draw_tracks

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

foreach net {vss vdd} {
    port $net m3 [expr {$trunk($net) - 0.8}] [lindex $extent($net) 0] [expr {$trunk($net) + 0.8}] [expr {[lindex $extent($net) 0] + 1.0}]
}
foreach net {iunit fast band0 band1 band2 isum itrack iprop} {
    set y [lindex $extent($net) 0]
    port $net m3 [expr {$trunk($net) - 0.2}] [expr {$y - 0.2}] [expr {$trunk($net) + 0.2}] [expr {$y + 0.2}]
}
set out_x [strip_x M34 1]
port out m2 [expr {$out_x - 0.13}] [expr {[track_y b3 dd] - 0.13}] [expr {$out_x + 0.13}] [expr {[track_y b3 dd] + 0.13}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
file mkdir [file dirname $gds_path]
gds write $gds_path
puts "ring: [format %.2f [expr {($right + 0.5) * ($top)}]] um2 drawn to $gds_path"
quit -noprompt
