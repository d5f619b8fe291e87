# ============================================================================
# ring.tcl   Magic layout of the banded current-starved ring
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring.tcl

set gds_path     build/layout/ring.gds
set netlist_path build/netlist/ring.spice

snap internal
cellname rename (UNNAMED) ring
load ring

# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------

proc i {value} { return [expr {int(round($value * 200.0))}] }
proc rect {layer x1 y1 x2 y2} { box values {*}[lmap v [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] { i $v }]; paint $layer }
proc centred {layer x y hx hy} { rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}] }
proc hwire {layer x1 x2 y width} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc vwire {layer x y1 y2 width} { rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }
proc mid {a b} { return [expr {($a + $b) / 2.0}] }

# each via with the metal that its cut's enclosure needs
proc mcon {x y} { centred m1 $x $y 0.13 0.18; centred mcon $x $y 0.085 0.085 }
proc via1 {x y} { centred m1 $x $y 0.13 0.18; centred m2 $x $y 0.18 0.13; centred via1 $x $y 0.13 0.13 }
proc via2 {x y} { centred m2 $x $y 0.19 0.19; centred m3 $x $y 0.2 0.2; centred via2 $x $y 0.14 0.14 }
proc via3 {x y} { centred m3 $x $y 0.23 0.23; centred m4 $x $y 0.23 0.23; centred via3 $x $y 0.16 0.16 }

# ----------------------------------------------------------------------------
# Schematic sizes
# ----------------------------------------------------------------------------

set text [read [open $netlist_path]]
regsub -all {\n\+} $text { } text
foreach line [split $text \n] {
    if {![regexp {^X(\S+)\s+(.*)$} $line - name rest]} continue
    set head [lindex [split $rest =] 0]
    set schematic($name) [dict create model [string range [lindex $head end-1] 14 end] nets [lrange $head 0 end-2] nf 1 mult 1]
    foreach {- key value} [regexp -all -inline {\m(W|L|nf|mult)=([0-9.]+)} $rest] { dict set schematic($name) $key $value }
}
proc sch {name key} { if {![info exists ::schematic($name)]} { error "no device $name in the netlist" }; return [dict get $::schematic($name) $key] }
proc net {name terminal} { return [lindex [sch $name nets] [lsearch {d g s b} $terminal]] }
proc finger {name} { return [expr {double([sch $name W]) / [sch $name nf]}] }

# ----------------------------------------------------------------------------
# Generated cells
# ----------------------------------------------------------------------------

# rectangles of some layers in a generated cell, read back from the cell
proc shapes {layers} {
    select top cell
    select area $layers
    feedback clear
    select feedback
    set found {}
    for {set k 1} {$k <= [feedback count]} {incr k} {
        feedback find $k
        set r [lmap v [box values] { expr {$v / 200.0} }]
        if {$r ni $found} { lappend found $r }
    }
    feedback clear
    return [lsort -real -index 0 $found]
}

# bounding box, diffusion contacts, gate contacts, guard ring, resistor
# ends and capacitor plate of an instance, as the generator drew them
proc read_cell {name args} {
    load [instance list celldef $name]
    set ::cell($name) [dict create dx 0 dy 0 {*}$args]
    foreach {key layers} {diff ndiffc,pdiffc pads pcontact taps psubdiffc,nsubdiffc ends mcon plate mimcc} {
        dict set ::cell($name) $key [shapes $layers]
    }
    select top cell
    dict set ::cell($name) bbox [list [lmap v [box values] { expr {$v / 200.0} }]]
    load ring
    lappend ::cells $name
}

# A transistor cell holds the fingers of devices that share gate and
# source; strips names the net of each source and drain strip from the
# left. Style up puts the gate contacts below the channel, down above and
# over at both ends; at L = 0.15 the generator alternates them between the
# ends whatever is asked. The switches (over) keep local interconnect alone
# on their strips, since metal 1 there added about 4 fF to each ring node.
proc device {name model w l gate strips style} {
    if {$l < 0.2 && $w > 2.0} { error "$name: finger of $w um at L = $l" }
    set at [i [expr {-60.0 * [llength $::cells]}]]
    box values 0 $at 0 $at
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf [expr {[llength $strips] - 1}] \
        m 1 guard 1 topc [expr {$style ne "up"}] botc [expr {$style ne "down"}] {*}[expr {$style eq "over" ? "viasrc 0 viadrn 0" : ""}]
    read_cell $name strips $strips gate $gate style $style pmos [string match p* $model]
    return $name
}

# groups (key count ...) in one order that spreads each group evenly
proc spread {groups} {
    set order {}
    foreach {key count} $groups {
        for {set k 0} {$k < $count} {incr k} { lappend order [list [expr {($k + 0.5) / $count}] $key] }
    }
    return [lmap unit [lsort -real -index 0 $order] { lindex $unit 1 }]
}

# source and drain strips of count fingers of one device
proc alternate {dev count} {
    for {set k 0} {$k <= $count} {incr k} { lappend strips [net $dev [expr {$k % 2 ? "d" : "s"}]] }
    return $strips
}

# All fingers of the devices in one cell, several devices interdigitated
# in pairs about a shared drain strip
proc block {name devices style} {
    set first [lindex $devices 0]
    set strips [alternate $first [expr {int([sch $first mult] * [sch $first nf])}]]
    if {[llength $devices] > 1} {
        set groups {}
        foreach dev $devices {
            if {[sch $dev model] ne [sch $first model] || [sch $dev L] != [sch $first L] || [finger $dev] != [finger $first]} {
                error "$dev does not match $first in model, L or finger width"
            }
            lappend groups [net $dev d] [expr {int([sch $dev mult] * [sch $dev nf]) / 2}]
        }
        set strips [net $first s]
        foreach drain [spread $groups] { lappend strips $drain [net $first s] }
    }
    return [device $name [sch $first model] [finger $first] [sch $first L] [net $first g] $strips $style]
}

# one cell of nf fingers for each of a device's mult units, or of fewer
# fingers each where the cells are to be interleaved or contacted at one end
proc units {dev style {fingers {}}} {
    if {$fingers eq ""} { set fingers [sch $dev nf] }
    for {set k 1} {$k <= [sch $dev mult] * [sch $dev nf] / $fingers} {incr k} {
        lappend names [device ${dev}_$k [sch $dev model] [finger $dev] [sch $dev L] [net $dev g] [alternate $dev $fingers] $style]
    }
    return $names
}

proc place {name x y} {
    lassign [lindex [dict get $::cell($name) bbox] 0] x1 y1 x2 y2
    select cell $name
    move to [i [expr {$x - ($x2 - $x1) / 2.0}]] [i [expr {$y - ($y2 - $y1) / 2.0}]]
    select cell $name
    lassign [box values] left bottom
    dict set ::cell($name) dx [expr {$left / 200.0 - $x1}]
    dict set ::cell($name) dy [expr {$bottom / 200.0 - $y1}]
}

# the cell's rectangles of one kind where it is placed
proc get {name key} {
    dict with ::cell($name) {}
    return [lmap r [dict get $::cell($name) $key] { lassign $r x1 y1 x2 y2; list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}] }]
}
proc bounds {name} { return [lindex [get $name bbox] 0] }
proc width {name} { lassign [bounds $name] x1 - x2; return [expr {$x2 - $x1}] }
proc height {name} { lassign [bounds $name] - y1 - y2; return [expr {$y2 - $y1}] }

# gate contacts or resistor ends below or above the centre, from the left
proc side {name key where} {
    lassign [bounds $name] - y1 - y2
    return [lsort -real -index 0 [lmap r [get $name $key] { if {($where eq "below") != ([lindex $r 1] < [mid $y1 $y2])} continue; set r }]]
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

# A band is the space between two rows of cells, with metal 2 tracks at a
# 0.5 um pitch from the bottom. A track may carry several local nets whose
# spans do not meet; the supplies take two. Each track's metal is drawn
# last, from the leftmost to the rightmost point that reached it.
proc band {name base nets} {
    foreach entry $nets {
        set size [expr {$entry in {vss vdd} ? 2 : 1}]
        lappend ::track($name) [list $entry [expr {$base + ($size - 1) * 0.25}] [expr {0.26 + ($size - 1) * 0.5}]]
        set base [expr {$base + $size * 0.5}]
    }
    return [expr {$base - 0.5}]
}

# y and width of a net's track in a band, or of a line at a given y
proc track {where net} {
    if {[string is double $where]} { return [list $where 0.26] }
    foreach entry $::track($where) { if {$net in [lindex $entry 0]} { return [lrange $entry 1 2] } }
    error "no track for $net in $where"
}
proc reach {where net x} { lappend ::points([join [concat [track $where $net] $net] |]) $x }

# metal 1 from y1 to a via on the track
proc drop {where net x y1} {
    set y [lindex [track $where $net] 0]
    vwire m1 $x $y1 [expr {$y + ($y > $y1 ? 0.18 : -0.18)}] 0.26
    via1 $x $y
    reach $where $net $x
}

# a metal 3 line joining tracks, with vias at offsets dx on each
proc riser {x net taps {width 0.4} {dx 0}} {
    lappend ::risers [list $x $width]
    foreach where $taps {
        foreach d $dx { via2 [expr {$x + $d}] [lindex [track $where $net] 0] }
        reach $where $net [expr {$x + [lindex $dx 0]}]
    }
    set ys [lsort -real [lmap where $taps { lindex [track $where $net] 0 }]]
    vwire m3 $x [expr {min([lindex $ys 0] - 0.2, [lindex $ys end] - 0.6)}] [expr {[lindex $ys end] + 0.2}] $width
    return $ys
}

# Sources and drains drop to band sd, or for style over take vias onto the
# lines over the channel that over gives for each net. The gate contacts on
# each side are joined by a bar that drops to that side's band in gate; a
# switch's two bars are joined by a strap left of its first strip instead.
# The guard ring drops to its supply in band bulk from its right side, or
# a switch's from the strap's x.
proc wire {name sd gate bulk {over {}}} {
    set d $::cell($name)
    foreach strip [get $name diff] net [dict get $d strips] {
        lassign $strip x1 y1 x2 y2
        switch [dict get $d style] {
            up   { drop $sd $net [mid $x1 $x2] [expr {$y2 - 0.1}] }
            down { drop $sd $net [mid $x1 $x2] [expr {$y1 + 0.1}] }
            over { mcon [mid $x1 $x2] [dict get $over $net]; via1 [mid $x1 $x2] [dict get $over $net]; reach [dict get $over $net] $net [mid $x1 $x2] }
        }
    }
    set strap [expr {[lindex [get $name diff] 0 0] - 0.265}]
    set ends {}
    foreach where {below above} band $gate {
        set pads [side $name pads $where]
        if {![llength $pads]} continue
        lassign [lindex $pads 0] x1 y1 x0
        lassign [lindex $pads end] - - x2 y2
        set start [expr {[dict get $d style] eq "over" ? $strap - 0.07 : $x1 - 0.06}]
        rect m1 $start [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
        if {$band ne ""} { drop $band [dict get $d gate] [mid $x1 $x0] [expr {$where eq "below" ? $y1 : $y2}] }
        lappend ends $y1 $y2
    }
    if {[dict get $d style] eq "over"} { vwire m1 $strap [lindex $ends 0] [lindex $ends end] 0.14 }
    set supply [expr {[dict get $d pmos] ? "vdd" : "vss"}]
    lassign [lindex [get $name taps] end] x1 y1 x2 y2
    set up [expr {[lindex [track $bulk $supply] 0] > $y2}]
    set x [mid $x1 $x2]
    set y [expr {$up ? $y2 - 0.3 : $y1 + 0.3}]
    if {[dict get $d style] eq "over"} {
        lassign [lindex [lsort -real -index 1 [get $name taps]] [expr {$up ? "end" : 0}]] - y1 - y2
        set x $strap
        set y [mid $y1 $y2]
    }
    mcon $x $y
    drop $bulk $supply $x $y
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

# Rows from the bottom: N0 band legs and switches, N1 bypass switch, DAC sum
# and tail copy, A current sources, B ring NMOS and loads, C ring PMOS and
# loads, D current sources, E bias bypass and PMOS mirror.
# cells of several devices' units in the given order of device names
proc interleave {order} {
    foreach dev $order {
        lappend cells [lindex $::unit($dev) 0]
        set ::unit($dev) [lrange $::unit($dev) 1 end]
    }
    return $cells
}

# band legs in common centroid, a dummy at each end
set cells {}
set groups {}
foreach dev {M1 M2 M3 M4 M5} { lappend groups $dev [llength [set unit($dev) [units $dev up]]] }
set row(n0) [concat [device dummy_left [sch M1 model] [finger M1] [sch M1 L] vss {vss vss} up] [interleave [spread $groups]] \
    [units M6 up] [units M7 up] [units M8 up] [device dummy_right [sch M1 model] [finger M1] [sch M1 L] vss {vss vss} up]]

# The bypass switch and its inverter come first, so that the fast and fastb
# tracks end before the gate bars of the DAC sum and the tail copy. The DAC
# sum mirror is drawn in single fingers, ABBA.
foreach dev {M11 M13} { set unit($dev) [units $dev up 1] }
set order [spread [list M11 [expr {[llength $unit(M11)] / 2}] M13 [expr {[llength $unit(M13)] / 2}]]]
set row(n1) [concat [units MFN up] [units MFIN up] [interleave [concat $order [lreverse $order]]] [block tail_copy {M12 M40} up]]
set row(e) [concat [units MFP down] [units MFIP down] [block pmirror {M15 M14 M39} down]]
set row(a) [block control {M17 M16} up]
set row(d) [block M18 M18 down]
set stages {{M22 M21 M20 M19} {M26 M25 M24 M23} {M30 M29 M28 M27}}
foreach stage $stages {
    foreach dev $stage name {a b c d} style {up over over down} { lappend row($name) [block $dev $dev $style] }
}
foreach dev {M36 M38 M32 M34} { set unit($dev) [units $dev down 1]; lappend row(b) {*}$unit($dev) }
foreach dev {M35 M37 M31 M33} { set unit($dev) [units $dev up 1]; lappend row(c) {*}$unit($dev) }

# band resistors in common centroid, the gate line filter in twenty
# segments, and its capacitor
set groups {}
set length 0
foreach name [lsort [array names schematic]] {
    switch [sch $name model] {
        res_high_po_0p69  { dict incr groups [lsearch -inline -not [lrange [sch $name nets] 0 1] vss]; set rband_l [sch $name L] }
        res_xhigh_po_0p35 { set length [expr {$length + [sch $name L]}] }
    }
}
set rband_legs [spread $groups]
foreach {name type size} [list rband res_high_po_0p69 "w 0.69 l $rband_l nx [llength $rband_legs] guard 1" \
        rfilter res_xhigh_po_0p35 "w 0.35 l [expr {$length / 20.0}] nx 20 guard 1" cfilter cap_mim_m3_1 "w [sch CF W] l [sch CF L] nx 1 ny 1"] {
    box values 0 [i [expr {-60.0 * [llength $cells]}]] 0 [i [expr {-60.0 * [llength $cells]}]]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$size m 1
    read_cell $name
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Band b4 between the switch rows holds only the ring's gate track, since
# every track there lengthens each ring node's riser.
# fast and fastb swing 1.8 V when the bias filter is released. They sit
# beside a supply, each other or an empty track, never beside the band
# current's path (pc, tr, isum, itrack) or the held gate line ub: 2.5 fF
# from fast to the tail copy's gate tr once stepped itrack by 0.65 %.
set bands {
    b0 {vss ub iunit band0 band1 band2}
    n0 b1 {s1 s2 s3 s4 s5 x0 x1 x2 iunit pc ub isum tr vss fast}
    n1 b2 {isum pc itrack tr ub iunit fastb vss iprop}
    a  b3 {{n1 n2 n3} iprop pgate vss {d1 d2 o1 out}}
    b  b4 {{r1 r2 r3 o1}}
    c  b5 {{d1 d2 o1 out} vdd {p1 p2 p3} pgate}
    d  b6 {pgate vdd pc iprop tr ub iunit fastb}
    e  b7 {fastb fast gap pc}
}
set y [expr {[band b0 0.5 [lindex $bands 1]] + 0.45}]
foreach {name above nets} [lrange $bands 2 end] {
    set size [::tcl::mathfunc::max {*}[lmap c $row($name) { height $c }]]
    set row_bottom($name) $y
    set row_top($name) [expr {$y + $size}]
    set y [expr {[band $above [expr {$y + $size + 0.45}] $nets] + 0.45}]
}
set top $y

# resistors, the channel of trunks, and the start of the rows
set y [expr {[lindex [track b1 fast] 0] + 0.6}]
place rfilter [expr {1.0 + [width rfilter] / 2.0}] [expr {$y + [height rfilter] / 2.0}]
place rband [expr {[lindex [bounds rfilter] 2] + 1.0 + [width rband] / 2.0}] [expr {$y + [height rband] / 2.0}]
set channel [expr {[lindex [bounds rband] 2] + 1.5}]
foreach {net offset} {vss 0.8 vdd 3.0 fast 4.6 fastb 5.4 band0 6.2 band1 7.0 band2 7.8 iunit 8.6 ub 9.4
                      isum 10.2 pc 11.0 tr 11.8 itrack 12.6 iprop 13.4 pgate 14.2} { set trunk($net) [expr {$channel + $offset}] }
set left [expr {$channel + 15.8}]

# cells side by side from x, centred in a row or against its top or bottom
proc place_row {name cells x {align centre}} {
    foreach c $cells {
        set y [mid $::row_bottom($name) $::row_top($name)]
        if {$align ne "centre"} { set y [expr {$align eq "top" ? $::row_top($name) - [height $c] / 2.0 : $::row_bottom($name) + [height $c] / 2.0}] }
        place $c [expr {$x + [width $c] / 2.0}] $y
        set x [expr {$x + [width $c] + 0.5}]
    }
    return $x
}
foreach name {n0 n1 e} { place_row $name $row($name) $left }
place_row a control $left
place_row d M18 $left

# Stages stand in columns, the switches between their current sources and
# each dummy load to the right of its stage. The output inverters stand to
# the left of the first stage, beside the riser that r3 returns to.
set half [expr {[::tcl::mathfunc::max {*}[lmap c [concat {*}$stages] { width $c }]] / 2.0}]
set load [::tcl::mathfunc::max {*}[lmap c [concat $unit(M35) $unit(M36)] { width $c }]]
set X(1) [expr {$left + max([width M18], [width control]) + 0.5 + $half}]
foreach k {2 3} { set X($k) [expr {$X(1) + ($k - 1) * (2 * $half + $load + 1.9)}] }
foreach k {1 2 3} stage $stages { foreach c $stage name {a b c d} { place $c $X($k) [mid $row_bottom($name) $row_top($name)] } }
foreach k {1 2} nmos {M36 M38} pmos {M35 M37} {
    set x [expr {$X($k) + $half + 0.4}]
    place_row b $unit($nmos) $x top
    place_row c $unit($pmos) $x bottom
    set load_riser($k) [expr {$x + $load + 0.5}]
}
set x [expr {$X(1) - $half - 0.6}]
set return_riser $x
foreach nmos {M32 M34} pmos {M31 M33} name {o1 out} {
    set x [expr {$x - 0.1 - max([llength $unit($nmos)] * ([width [lindex $unit($nmos) 0]] + 0.5), [llength $unit($pmos)] * ([width [lindex $unit($pmos) 0]] + 0.5))}]
    place_row b $unit($nmos) $x top
    place_row c $unit($pmos) $x bottom
    set x [expr {$x - 0.6}]
    set out_riser($name) $x
}

# one well over every PMOS row
set right [::tcl::mathfunc::max {*}[lmap c $cells { lindex [bounds $c] 2 }]]
rect nwell [expr {$left - 0.2}] [expr {$row_bottom(c) - 0.2}] [expr {$right + 0.2}] [expr {$row_top(e) + 0.2}]

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

foreach c $row(n0) { wire $c b1 b0 b1 }
foreach c $row(n1) { wire $c b2 b1 b2 }
foreach c $row(e) { wire $c b6 {{} b7} b6 }
wire control b3 b2 b3
wire M18 b5 {{} b6} b5

# Each switch takes its two nets on lines over its channel, the source
# node's toward its current source. The source nodes rise left of the
# centre and each stage's output right of it, into the next stage's gates.
foreach k {1 2 3} stage $stages {
    lassign $stage source_n switch_n switch_p source_p
    foreach c [list $switch_n $switch_p] {
        lassign [lindex [get $c diff] 0] - y1 - y2
        set offset [expr {min(0.45, ($y2 - $y1) / 2.0 - 0.2)}]
        lassign [list [expr {[mid $y1 $y2] - $offset}] [expr {[mid $y1 $y2] + $offset}]] low($c) high($c)
    }
    set n [net $switch_n s]
    set p [net $switch_p s]
    set r($k) [net $switch_n d]
    wire $source_n b3 b2 b3
    wire $switch_n {} {{} b4} b3 [dict create $n $low($switch_n) $r($k) $high($switch_n)]
    wire $switch_p {} {b4 {}} b5 [dict create $r($k) $low($switch_p) $p $high($switch_p)]
    wire $source_p b5 {{} b6} b5
    riser [expr {$X($k) - 1.0}] $n [list b3 $low($switch_n)] 1.0 {-0.3 0.3}
    riser [expr {$X($k) - 1.0}] $p [list $high($switch_p) b5] 1.0 {-0.3 0.3}
    riser [expr {$X($k) + 1.0}] $r($k) [concat $high($switch_n) $low($switch_p) [expr {$k < 3 ? {b4} : {}}]]
}

# loads and output inverters, gates toward the band between the switch rows
foreach dev {M36 M38 M32 M34} { foreach c $unit($dev) { wire $c b3 {{} b4} b3 } }
foreach dev {M35 M37 M31 M33} { foreach c $unit($dev) { wire $c b5 b4 b5 } }
foreach k {1 2} dev {M36 M38} { riser $load_riser($k) [net $dev d] {b3 b5} }
riser $out_riser(o1) o1 {b3 b4 b5}
riser $out_riser(out) out {b3 b5}

# r3 returns on one metal 4 line to the first stage and the output inverter
set y [lindex [track b4 $r(3)] 0]
riser $return_riser $r(3) b4
hwire m4 [expr {$return_riser - 0.23}] [expr {$X(3) + 1.23}] $y 0.46
via3 $return_riser $y
via3 [expr {$X(3) + 1.0}] $y

# ----------------------------------------------------------------------------
# Resistors and filter capacitor
# ----------------------------------------------------------------------------

# Both resistor arrays tie their tops and guard rings to one metal 2 strap.
set strap_y [expr {[lindex [bounds rband] 3] + 1.0}]
foreach pad [side rband ends below] net $rband_legs {
    lassign $pad x1 y1 x2
    drop b1 $net [mid $x1 $x2] [expr {$y1 + 0.1}]
}
set pads [side rband ends above]
rect m1 [expr {[lindex $pads 0 0] - 0.03}] [expr {[lindex $pads 0 1] - 0.03}] [expr {[lindex $pads end 2] + 0.03}] [expr {$strap_y + 0.18}]
lassign [lindex [lsort -real -index 3 [get rband taps]] end] - y1 - y2
foreach pad $pads {
    mcon [mid [lindex $pad 0] [lindex $pad 2]] [mid $y1 $y2]
    via1 [mid [lindex $pad 0] [lindex $pad 2]] $strap_y
}

# filter segments in series from iunit to ub, joined alternately above and below
set pads [side rfilter ends below]
foreach net {iunit ub} pad [list [lindex $pads 0] [lindex $pads end]] {
    lassign $pad x1 y1 x2
    drop b1 $net [mid $x1 $x2] [expr {$y1 + 0.1}]
}
for {set j 0} {$j < 19} {incr j} {
    set pads [lrange [side rfilter ends [expr {$j % 2 ? "below" : "above"}]] $j [expr {$j + 1}]]
    rect m1 [expr {[lindex $pads 0 0] - 0.03}] [expr {[lindex $pads 0 1] - 0.03}] [expr {[lindex $pads 1 2] + 0.03}] [expr {[lindex $pads 1 3] + 0.03}]
}
lassign [lindex [lsort -real -index 3 [get rfilter taps]] end] x1 y1 x2 y2
foreach x [list [expr {$x1 + 0.2}] [expr {$x2 - 0.2}]] {
    mcon $x [mid $y1 $y2]
    vwire m1 $x [mid $y1 $y2] [expr {$strap_y + 0.18}] 0.26
    via1 $x $strap_y
}
hwire m2 $x1 [expr {$trunk(vss) + 0.5}] $strap_y 0.5

# capacitor over the resistors: bottom plate to vss, top plate to ub
place cfilter [expr {$channel - 1.5 - [width cfilter] / 2.0}] [expr {$strap_y - 2.0 - [height cfilter] / 2.0}]
lassign [bounds cfilter] - y1 x2 y2
set cap_y [mid $y1 $y2]
rect m3 [expr {$x2 - 1.0}] [expr {$cap_y - 1.0}] [expr {$trunk(vss) + 0.8}] [expr {$cap_y + 1.0}]
set ub_y [expr {$y2 + 0.5}]
lassign [lindex [get cfilter plate] 0] x1 - x2 y2
vwire m4 [mid $x1 $x2] [expr {$y2 - 1.0}] [expr {$ub_y + 0.25}] 1.0
hwire m4 [expr {[mid $x1 $x2] - 0.5}] [expr {$trunk(ub) + 0.25}] $ub_y 0.5
via3 $trunk(ub) $ub_y

# ----------------------------------------------------------------------------
# Supply straps
# ----------------------------------------------------------------------------

# x clear of every metal 3 riser
proc clear {x} {
    foreach c $::risers { lassign $c at width; if {abs($at - $x) < $width / 2.0 + 0.8} { return 0 } }
    return 1
}

# The supply tracks alone would carry the stages' current over 90 to 145 um
# of metal 2 from the trunks, which cost about 5% of the top band with wire
# resistance. A metal 4 strap over each carries it instead, tied down wherever
# no riser stands. The straps widen over the current sources and stop short
# of the switch rows, whose ring nodes they would load.
set level [lindex [track b6 vdd] 0]
foreach {where net lower upper} [list b3 vss [expr {$row_top(a) - 2.0}] [expr {$row_bottom(b) - 0.2}] \
        b5 vdd [expr {$row_top(c) + 0.2}] [expr {$row_bottom(d) + 2.0}] b6 vdd [expr {$level - 1.0}] [expr {$level + 1.0}]] {
    set y [lindex [track $where $net] 0]
    rect m4 [expr {$trunk($net) - 0.8}] $lower [expr {$right + 0.2}] $upper
    centred m3 $trunk($net) $y 0.75 0.85
    foreach dx {-0.5 0 0.5} { foreach dy {-0.6 0 0.6} { via3 [expr {$trunk($net) + $dx}] [expr {$y + $dy}] } }
    for {set x [expr {$left + 1.0}]} {$x < $right} {set x [expr {$x + 2.0}]} {
        if {![clear $x]} continue
        via2 $x $y
        via3 $x $y
        centred m3 $x $y 0.25 0.25
        reach $where $net $x
    }
}

# ----------------------------------------------------------------------------
# Trunks and ports
# ----------------------------------------------------------------------------

foreach {net taps} {
    iunit {b0 b1 b2 b6}   ub {b0 b1 b2 b6}   fast {b1 b7}   fastb {b2 b6 b7}
    band0 {b0}   band1 {b0}   band2 {b0}   isum {b1 b2}   pc {b1 b2 b6 b7}
    tr {b1 b2 b6}   itrack {b2}   iprop {b2 b3 b6}   pgate {b3 b5 b6}
} {
    set extent($net) [riser $trunk($net) $net $taps]
}
vwire m3 $trunk(ub) [lindex $extent(ub) end] [expr {$ub_y + 0.23}] 0.4
set extent(vss) [riser $trunk(vss) vss {b0 b1 b2 b3} 1.6 {-0.55 0 0.55}]
set extent(vdd) [riser $trunk(vdd) vdd {b5 b6} 1.6 {-0.55 0 0.55}]
vwire m3 $trunk(vss) [lindex $extent(vss) 0] [expr {$strap_y + 0.4}] 1.6
via2 $trunk(vss) $strap_y

# metal 2 of every track, from its leftmost to its rightmost point
foreach key [array names points] {
    lassign [split $key |] y size
    hwire m2 [expr {[::tcl::mathfunc::min {*}$points($key)] - 0.19}] [expr {[::tcl::mathfunc::max {*}$points($key)] + 0.19}] $y $size
}

# ports
proc port {name layer x y hx hy} { centred $layer $x $y $hx $hy; label $name c $layer }
foreach net {vss vdd} { port $net m3 $trunk($net) [expr {[lindex $extent($net) 0] + 0.5}] 0.8 0.5 }
foreach net {iunit fast band0 band1 band2 isum itrack iprop} { port $net m3 $trunk($net) [lindex $extent($net) 0] 0.2 0.2 }
lassign [lindex [get [lindex $unit(M34) 0] diff] 1] x1 - x2
port out m2 [mid $x1 $x2] [lindex [track b3 out] 0] 0.13 0.13

# output
select top cell
file mkdir [file dirname $gds_path]
gds write $gds_path
puts "ring: [format %.2f [expr {($right + 0.5) * $top}]] um2 drawn to $gds_path"
quit -noprompt
