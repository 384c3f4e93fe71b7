# coordinates in um, on the 5 nm grid
# the names snap, path, wire and grid stay free, because magic's own commands use them
proc ongrid {v} {expr {round($v * 200.0) / 200.0}}
proc um {v} {format %.3fum [ongrid $v]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# manhattan wire through the points, squared ends
proc route {layer width points} {
    set h [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

proc via {kind x y} {
    set h [expr {[dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $kind] / 2.0}]
    box [um [expr {$x - $h}]] [um [expr {$y - $h}]] [um [expr {$x + $h}]] [um [expr {$y + $h}]]
    sky130::${kind}_draw
}

# kit generator, bbox left edge at x and centred on y
proc device {name type x y args} {
    global dev
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    lassign [lmap v [box values] {magic::i2u $v}] x1 y1 x2 y2
    move to [um $x] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select cell $name
    lassign [lmap v [box values] {magic::i2u $v}] x1 y1 x2 y2
    select clear
    set gap [expr {[string match pfet* $type] ? 0.32 : 0.275}]
    set dev($name) [dict merge {w 0 l 0 nf 1} $args \
        [dict create cx [expr {($x1 + $x2) / 2.0}] cy [expr {($y1 + $y2) / 2.0}] gap $gap \
             x1 $x1 y1 $y1 x2 $x2 y2 $y2]]
    return $x2
}

proc param {name key} {global dev; dict get $dev($name) $key}

# segments of one row, left to right, with a gap between bboxes
proc row {type x y gap params segments} {
    foreach {name nf} $segments {
        set x [expr {[device $name $type $x $y {*}$params nf $nf guard 0] + $gap}]
    }
    expr {$x - $gap}
}

# x of source or drain column k = 0 .. nf
proc col {name k} {
    global dev
    dict with dev($name) {expr {$cx + ($k - $nf / 2.0) * ($l + 0.29)}}
}

# x of the gate pad of finger k = 0 .. nf - 1
proc pad {name k} {
    global dev
    dict with dev($name) {expr {$cx + ($k + 0.5 - $nf / 2.0) * ($l + 0.29)}}
}

proc pady {name side} {
    global dev
    dict with dev($name) {
        expr {$side eq "n" ? $cy + $w / 2.0 + $gap : $cy - $w / 2.0 - $gap}
    }
}

# metal1 bar over the gate pads of fingers first .. last on side n or s
proc gatebar {name side first last} {
    set y [pady $name $side]
    set half [expr {([param $name l] - 0.04) / 2.0}]
    rect m1 [expr {[pad $name $first] - $half}] [expr {$y - 0.115}] \
        [expr {[pad $name $last] + $half}] [expr {$y + 0.115}]
    return $y
}

# dummy: gates, sources and drains shorted on metal1 at both ends
proc tie {name} {
    set nf [param $name nf]
    foreach side {n s} sign {1 -1} {
        set y [pady $name $side]
        rect m1 [expr {[col $name 0] - 0.115}] [expr {$y - $sign * 0.4}] \
            [expr {[col $name $nf] + 0.115}] [expr {$y + $sign * 0.115}]
    }
}

# via1 on the listed columns at height y, joined by a metal2 strap
proc strap {name cols y {width 0.4}} {
    foreach k $cols {via via1 [col $name $k] $y}
    route m2 $width [list [col $name [lindex $cols 0]] $y [col $name [lindex $cols end]] $y]
}

proc evens {nf} {set c {}; for {set k 0} {$k <= $nf} {incr k 2} {lappend c $k}; return $c}
proc odds {nf} {set c {}; for {set k 1} {$k <= $nf} {incr k 2} {lappend c $k}; return $c}

# vias from metal a up to metal b at one point
proc stack {x y a b} {
    for {set m $a} {$m < $b} {incr m} {via via$m $x $y}
    # metal3 and metal4 landing pads meet the minimum area
    for {set m [expr {max($a + 1, 3)}]} {$m <= $b} {incr m} {
        rect m$m [expr {$x - 0.28}] [expr {$y - 0.28}] [expr {$x + 0.28}] [expr {$y + 0.28}]
    }
}

# label on a small square of the layer, so that it lands in the top cell over a device's own metal
proc tag {net layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}

proc ring {type x1 y1 x2 y2 args} {
    if {$type eq "n"} {
        set p {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set p {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    box [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]] \
        [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
        [dict merge $sky130::ruleset $p $args]
    # the kit's ring leaves a boundary property on the cell it is drawn in
    property FIXED_BBOX ""
    # metal1 of adjacent sides meets in a notch at the corners
    if {[dict exists $args viagb]} {
        foreach x [list $x1 $x2] {
            foreach y [list $y1 $y2] {
                rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            }
        }
    }
}

# tap across a group from one side of its ring to the other, to keep every diffusion near a tap
proc tapbar {type x1 x2 y} {
    box [um [expr {($x1 + $x2) / 2.0}]] [um $y] [um [expr {($x1 + $x2) / 2.0}]] [um $y]
    if {$type eq "n"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    sky130::draw_contact [expr {$x2 - $x1}] 0 0 0.08 0.17 $diff $cont li horz
}

load core

# folding sinks, a 2d common centroid of XMNA and XMNB around the four XMNR fingers
set sink {w 10 l 4}
set y 7.14
foreach segments {
    {sink_d1 1 sink_a1 11 sink_r1 1 sink_b1 10 sink_d3 1}
    {sink_d4 1 sink_b2 11 sink_r2 1 sink_a2 10 sink_d5 1}
    {sink_d6 1 sink_a3 10 sink_r3 1 sink_b3 11 sink_d7 1}
    {sink_d8 1 sink_b4 10 sink_r4 1 sink_a4 11 sink_d10 1}
} {
    set xend [row nfet_01v8 1.7 $y 0.36 $sink $segments]
    set y [expr {$y + 12.08}]
}
set sink_ring_x2 [expr {$xend + 0.7}]
set sink_ring_y2 [expr {$y - 12.08 + 6.14}]
ring n 1.0 1.0 $sink_ring_x2 $sink_ring_y2 viagl 100 viagr 100 viagb 100 viagt 100

# sink wiring: one metal2 level per net in every row, metal3 across the rows
set sink_rows {
    {sink_a1 a sink_r1 r sink_b1 b}
    {sink_b2 b sink_r2 r sink_a2 a}
    {sink_a3 a sink_r3 r sink_b3 b}
    {sink_b4 b sink_r4 r sink_a4 a}
}
set sink_levels {fa_s -3.75 104.5 fb_s -2.5 106.0 fa 2.5 47.0 fb 3.75 62.0}
set x_vbn 51.0
set x_nrd 56.0
set x_nrs 103.0
foreach segments $sink_rows {
    set y [param [lindex $segments 0] cy]
    foreach {name role} $segments {
        set nf [param $name nf]
        switch $role {
            a {
                strap $name [evens $nf] [expr {$y - 3.75}]
                strap $name [odds $nf] [expr {$y + 2.5}]
            }
            b {
                strap $name [evens $nf] [expr {$y - 2.5}]
                strap $name [odds $nf] [expr {$y + 3.75}]
            }
            r {
                strap $name 0 [expr {$y - 1.25}]
                strap $name 1 [expr {$y + 1.25}]
                route m2 0.4 [list [col $name 0] [expr {$y - 1.25}] $x_nrs [expr {$y - 1.25}]]
                route m2 0.4 [list [col $name 1] [expr {$y + 1.25}] $x_nrd [expr {$y + 1.25}]]
                via via2 $x_nrs [expr {$y - 1.25}]
                via via2 $x_nrd [expr {$y + 1.25}]
            }
        }
    }
    foreach {net level x} $sink_levels {
        route m2 0.4 [list 6.8 [expr {$y + $level}] [expr {max($x, 102.5)}] [expr {$y + $level}]]
        via via2 $x [expr {$y + $level}]
    }

    # gates on one bar over the top pads
    set left [lindex $segments 0]
    set right [lindex $segments 4]
    set bar [pady $left n]
    set half [expr {([param $left l] - 0.04) / 2.0}]
    rect m1 [expr {[pad $left 0] - $half}] [expr {$bar - 0.115}] \
        [expr {[pad $right [expr {[param $right nf] - 1}]] + $half}] [expr {$bar + 0.115}]
    via via1 $x_vbn $bar
    via via2 $x_vbn $bar
}

# end dummies to the ring
foreach name {sink_d1 sink_d4 sink_d6 sink_d8} {
    tie $name
    route m1 0.3 [list 1.0 [param $name cy] [col $name 0] [param $name cy]]
}
foreach name {sink_d3 sink_d5 sink_d7 sink_d10} {
    tie $name
    route m1 0.3 [list [col $name 1] [param $name cy] $sink_ring_x2 [param $name cy]]
}

# metal3 across the rows, leaving upwards
foreach x [list 47.0 62.0 104.5 106.0 $x_vbn] {
    route m3 0.4 [list $x [expr {[param sink_a1 cy] - 4}] $x $sink_ring_y2]
}
route m3 0.4 [list $x_nrd [expr {[param sink_r1 cy] + 1.25}] $x_nrd $sink_ring_y2]
route m3 0.4 [list $x_nrs [expr {[param sink_r1 cy] - 1.25}] $x_nrs $sink_ring_y2]
foreach {net x} [list fa 47.0 fb 62.0 fa_s 104.5 fb_s 106.0 vbn $x_vbn nr_d $x_nrd nr_s $x_nrs] {
    tag xpre_$net m3 $x [expr {$sink_ring_y2 - 1.0}]
}
tapbar n 1.0 $sink_ring_x2 [expr {([param sink_r2 cy] + [param sink_r3 cy]) / 2.0}]

# degeneration, channel current and cascode bias resistors, one array
# units left to right: RR1 to RR3, RR6 to RR4, RA and RB interleaved, RC7 to RC1
device res res_high_po_1p41 110.5 33.0 l 34 nx 27 viagb 100
proc unit {k} {expr {[param res x1] + 1.535 + 1.89 * $k}}
set res_top [expr {[param res cy] + 18.0}]
set res_bottom [expr {[param res cy] - 18.0}]
foreach {a b} {1 2 3 4 20 21 22 23 24 25} {
    rect m1 [unit $a] [expr {$res_top - 0.5}] [unit $b] [expr {$res_top + 0.5}]
}
foreach {a b} {0 1 4 5 21 22 23 24 25 26} {
    rect m1 [unit $a] [expr {$res_bottom - 0.5}] [unit $b] [expr {$res_bottom + 0.5}]
}
rect m1 [unit 2] [expr {$res_bottom - 0.5}] [unit 3] [expr {$res_bottom + 0.5}]
rect m1 [unit 6] [expr {$res_bottom - 0.5}] [unit 20] [expr {$res_bottom + 0.5}]
foreach k {2 12 20} {
    rect m1 [expr {[unit $k] - 0.2}] [param res y1] [expr {[unit $k] + 0.2}] $res_bottom
}

# sink sources and the reference resistor string from the sink block's metal3
foreach {net x level units} {fa_s 104.5 0.65 {6 8 10 12 14 16 18} fb_s 106.0 -0.05 {7 9 11 13 15 17 19} nr_s 103.0 -0.75 {0 5}} {
    set y [expr {$res_top + $level}]
    route m3 0.4 [list $x $sink_ring_y2 $x $y]
    via via2 $x $y
    route m2 0.4 [list $x $y [unit [lindex $units end]] $y]
    foreach k $units {via via1 [unit $k] $y}
}

# folded cascodes and the sink reference cascode
device MCA nfet_01v8 44.0 70.0 w 26 l 1 nf 3
device MNRC nfet_01v8 51.6 70.0 w 30 l 1 nf 4
device MCB nfet_01v8 59.8 70.0 w 26 l 1 nf 3
strap MCA {0 2} 64.0
strap MCA {1 3} 76.0
strap MCB {0 2} 64.0
strap MCB {1 3} 78.0
strap MNRC {0 2 4} 60.0
strap MNRC {1 3} 80.0
route m2 0.4 [list [col MNRC 1] 80.0 $x_nrd 80.0]
via via2 $x_nrd 80.0
route m3 0.4 [list $x_nrd $sink_ring_y2 $x_nrd 80.0]
route m3 0.4 [list $x_vbn $sink_ring_y2 $x_vbn 60.0]
route m2 0.4 [list $x_vbn 60.0 [col MNRC 0] 60.0]
via via2 $x_vbn 60.0
via via2 47.0 64.0
via via2 62.0 64.0

# cascode gates on vbnc, joined above the three devices
foreach name {MCA MNRC MCB} {
    set nf [param $name nf]
    set y [gatebar $name n 0 [expr {$nf - 1}]]
    set x [pad $name [expr {$nf - 1}]]
    via via1 $x $y
    route m2 0.4 [list $x $y $x 88.0]
}
route m2 0.4 [list 5.0 88.0 [pad MCB 2] 88.0]

# quad: XMA on in and XMR on vin_f, a quarter each in the four corners
set pair {w 20 l 0.4}
row pfet_01v8 43.3 126.5 0 $pair {quad_d1 1 quad_n 40 quad_d2 1}
set quad_end [row pfet_01v8 43.3 103.1 0 $pair {quad_d3 1 quad_s 40 quad_d4 1}]

# quad well on the tail, clear of the load and m5/m6 wells by the nwell spacing
# a ring of its own leaves no room for that spacing, so n-tap strips run below, between and
# above the rows, joined with the dummies by metal1 columns at either end
set quad_x1 42.6
set quad_x2 [expr {$quad_end + 0.7}]
rect nwell 43.3 91.635 [expr {$quad_end + 0.1}] 137.965
foreach y {91.9 114.8 137.7} {
    tapbar p 43.62 [expr {$quad_end - 0.32}] $y
    # the strips end inside the well, so the tap must cover the contact ends by itself
    rect nsd 43.5 [expr {$y - 0.085}] [expr {$quad_end - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$quad_x1 - 0.165}] [expr {$y - 0.085}] [expr {$quad_x2 + 0.165}] [expr {$y + 0.085}]
    foreach x [list $quad_x1 $quad_x2] {via mcon $x $y}
}
foreach x [list $quad_x1 $quad_x2] {route m1 0.3 [list $x 91.9 $x 137.7]}
foreach y {91.9 137.7} {
    route m1 0.23 [list $quad_x1 $y $quad_x2 $y]
    for {set x 44.0} {$x < $quad_end - 0.5} {set x [expr {$x + 2.0}]} {via mcon $x $y}
}
foreach name {quad_d1 quad_d3} {
    tie $name
    route m1 0.3 [list 42.6 [param $name cy] [col $name 0] [param $name cy]]
}
foreach name {quad_d2 quad_d4} {
    tie $name
    route m1 0.3 [list [col $name 1] [param $name cy] [expr {$quad_end + 0.7}] [param $name cy]]
}

# quad straps: tail, fa and fb at three levels of each row
set x_tail {52.0 57.0}
foreach name {quad_n quad_s} fa_cols [list [odds 19] [lrange [odds 39] 10 end]] fb_cols [list [lrange [odds 39] 10 end] [odds 19]] {
    set y [param $name cy]
    strap $name [evens 40] [expr {$y + 5}]
    strap $name $fa_cols $y
    strap $name $fb_cols [expr {$y - 5}]
    foreach level {5 0 -5} {
        route m2 0.4 [list [col $name 0] [expr {$y + $level}] [col $name 40] [expr {$y + $level}]]
    }
    via via2 47.0 $y
    via via2 62.0 [expr {$y - 5}]
    foreach x $x_tail {via via2 $x [expr {$y + 5}]}

    # both pad rows barred: lone pads of this gate length are below the metal1 area rule
    foreach side {n s} {
        gatebar $name $side 0 19
        gatebar $name $side 20 39
    }
}
route m3 0.4 [list 47.0 $sink_ring_y2 47.0 126.5]
route m3 0.4 [list 62.0 $sink_ring_y2 62.0 121.5]

# quad taps up to the tail lines
foreach x $x_tail {stack $x 137.7 1 3}

# quad gates: in and vin_f between the rows, reached by metal1 stubs from the facing bars
set y_in 115.2
set y_vin_f 114.4
foreach {name finger side line} [list quad_n 4 s $y_in quad_n 24 s $y_vin_f quad_s 15 n $y_vin_f quad_s 35 n $y_in] {
    set x [pad $name $finger]
    route m1 0.3 [list $x [pady $name $side] $x $line]
    via via1 $x $line
}
route m2 0.4 [list [pad quad_n 4] $y_in 77.0 $y_in]
route m2 0.4 [list [pad quad_s 15] $y_vin_f 77.0 $y_vin_f]

# tail source with the mirror diode MB and the sink reference copy MP1 among its units: three
# rows of 29 between end dummies, each device symmetric about the centre unit, itself a dummy
set tail_unit {w 15 l 2}
set tail_x 9.41
set tail_y {148.3 166.3 184.3}
set tail_rows {
    {tail_d1 1 MT1a 7 MP1a 1 MT1b 13 MP1b 1 MT1c 7 tail_d2 1}
    {tail_d3 1 MBa 1 MT2a 13 tail_d4 1 MT2b 13 MBb 1 tail_d5 1}
    {tail_d6 1 MT3a 7 MP1c 1 MT3b 13 MP1d 1 MT3c 7 tail_d7 1}
}
foreach segments $tail_rows y $tail_y {
    set tail_end [row pfet_01v8 $tail_x $y 0 $tail_unit $segments]
}
set tail_ring_x1 [expr {$tail_x - 0.7}]
set tail_ring_x2 [expr {$tail_end + 0.7}]
ring p $tail_ring_x1 [expr {[lindex $tail_y 0] - 8.7}] $tail_ring_x2 [expr {[lindex $tail_y 2] + 8.7}] viagl 100 viagr 100
foreach y {157.3 175.3} {tapbar p $tail_ring_x1 $tail_ring_x2 $y}
# the ring stands clear of the rings of the filter capacitors, and the wells are joined
rect nwell [expr {$tail_ring_x2 - 0.3}] [expr {[lindex $tail_y 0] - 8.4}] 86.65 [expr {[lindex $tail_y 2] + 8.4}]

# sources on vdd, drains on tail, ib (MB) and vbn (MP1), one metal2 level each
set tail_nets {
    {tail_d1 {0 1} {} MT1a {0 2 4 6} {1 3 5 7} MP1a 1 {} MT1b {0 2 4 6 8 10 12} {1 3 5 7 9 11 13} MP1b 0 {} MT1c {0 2 4 6} {1 3 5 7} tail_d2 {0 1} {}}
    {tail_d3 {0 1} {} MBa 0 {} MT2a {0 2 4 6 8 10 12} {1 3 5 7 9 11 13} tail_d4 {0 1} {} MT2b {0 2 4 6 8 10 12} {1 3 5 7 9 11 13} MBb 1 {} tail_d5 {0 1} {}}
    {tail_d6 {0 1} {} MT3a {0 2 4 6} {1 3 5 7} MP1c 1 {} MT3b {0 2 4 6 8 10 12} {1 3 5 7 9 11 13} MP1d 0 {} MT3c {0 2 4 6} {1 3 5 7} tail_d7 {0 1} {}}
}
foreach nets $tail_nets y $tail_y ends {{MT1a MT1c} {MT2a MT2b} {MT3a MT3c}} {
    foreach {name vdd_cols tail_cols} $nets {
        foreach k $vdd_cols {via via1 [col $name $k] [expr {$y + 4}]}
        foreach k $tail_cols {via via1 [col $name $k] [expr {$y - 4}]}
    }
    route m2 0.4 [list [expr {$tail_ring_x1 + 0.265}] [expr {$y + 4}] [expr {$tail_ring_x2 - 0.265}] [expr {$y + 4}]]
    foreach x [list [expr {$tail_ring_x1 + 0.265}] [expr {$tail_ring_x2 - 0.265}]] {via via1 $x [expr {$y + 4}]}
    lassign $ends first last
    route m2 0.4 [list [col $first 1] [expr {$y - 4}] [col $last [param $last nf]] [expr {$y - 4}]]
    foreach x $x_tail {via via2 $x [expr {$y - 4}]}
}
foreach name {tail_d1 tail_d2 tail_d3 tail_d4 tail_d5 tail_d6 tail_d7} {tie $name}
foreach x $x_tail {route m3 0.8 [list $x 108.1 $x [expr {[lindex $tail_y 2] - 4}]]}

# vbn from the MP1 units out of the west side, ib across the middle row to the MB units
set x_ib 2.98
set x_vbn_west 1.8
foreach {a b} {MP1a MP1b MP1c MP1d} {
    set y [expr {[param $a cy] - 1.5}]
    via via1 [col $a 0] $y
    via via1 [col $b 1] $y
    route m2 0.4 [list $x_vbn_west $y [col $b 1] $y]
    via via2 $x_vbn_west $y
}
set y [expr {[param MBa cy] + 1.5}]
via via1 [col MBa 1] $y
via via1 [col MBb 0] $y
route m2 0.4 [list $x_ib $y [col MBb 0] $y]
via via2 $x_ib $y
route m3 0.4 [list $x_vbn_west [expr {[param MP1c cy] - 1.5}] $x_vbn_west 60.0]
via via2 $x_vbn_west 60.0
route m2 0.4 [list $x_vbn_west 60.0 $x_vbn 60.0]

# gates: one bar on tail_g over each outer row, the middle row bridged on metal2 over its centre
# dummy, MB units as diodes on their own pads
foreach {first last} {MT1a MT1c MT3a MT3c} {
    set bar [pady $first n]
    rect m1 [expr {[pad $first 0] - 0.98}] [expr {$bar - 0.115}] [expr {[pad $last 6] + 0.98}] [expr {$bar + 0.115}]
}
set bar [gatebar MT2a n 0 12]
gatebar MT2b n 0 12
via via1 [pad MT2a 12] $bar
via via1 [pad MT2b 0] $bar
route m2 0.4 [list [pad MT2a 12] $bar [pad MT2b 0] $bar]
rect m1 [pad MBa 0] [expr {$bar - 0.4}] [expr {[col MBa 1] + 0.115}] [expr {$bar + 0.115}]
rect m1 [expr {[col MBb 0] - 0.115}] [expr {$bar - 0.4}] [pad MBb 0] [expr {$bar + 0.115}]
set x_tail_g1 [pad MT2a 0]
set x_tail_g2 [pad MT2b 12]
foreach name {MT1a MT2a MT3a} {
    foreach x [list $x_tail_g1 $x_tail_g2] {stack $x [pady $name n] 1 3}
}
route m3 0.4 [list $x_tail_g1 [pady MT1a n] $x_tail_g1 [pady MT3a n]]

# pmos loads, ABBA with dummies: la on fingers 0, 1, 6 and 7, lb on 2 to 5
set load {w 25 l 1}
row pfet_01v8 26.0 110.0 0 $load {load_d1 1 load 8 load_d2 1}
ring p 25.3 96.3 41.55 123.7 viagl 100 viagr 100
foreach name {load_d1 load_d2} x {25.3 41.55} k {0 1} {
    tie $name
    route m1 0.3 [list $x [param $name cy] [col $name $k] [param $name cy]]
}
device MLCA pfet_01v8 14.0 110.0 w 20 l 1 nf 2 viagt 100
device MLCB pfet_01v8 18.25 110.0 w 20 l 1 nf 2
strap load {0 2 4 6 8} 119.0
strap load {1 7} 113.0
strap load {3 5} 107.0
strap MLCA {0 2} 113.0
strap MLCA 1 116.0
strap MLCB {0 2} 107.0
strap MLCB 1 104.0
route m2 0.4 [list [col MLCA 2] 113.0 [col load 1] 113.0]
route m2 0.4 [list [col MLCB 2] 107.0 [col load 3] 107.0]
route m2 0.4 [list [col load 8] 119.0 41.55 119.0]
via via1 41.55 119.0

# pre_out and ob from the nmos cascodes up the left of the loads
set x_pre 22.0
set x_ob 24.0
route m2 0.4 [list [col MCA 1] 76.0 $x_pre 76.0]
route m2 0.4 [list [col MCB 1] 78.0 $x_ob 78.0]
via via2 $x_pre 76.0
via via2 $x_ob 78.0
route m2 0.4 [list [col MLCA 1] 116.0 $x_pre 116.0]
via via2 $x_pre 116.0
route m2 0.4 [list [col MLCB 1] 104.0 $x_ob 104.0]
via via2 $x_ob 104.0
route m3 0.4 [list $x_pre 76.0 $x_pre 116.0]
route m3 0.4 [list $x_ob 78.0 $x_ob 104.0]
set bar [gatebar load s 0 7]
via via1 [pad load 0] $bar
route m2 0.4 [list [pad load 0] $bar $x_ob $bar]
via via2 $x_ob $bar

# load cascode gates on vbpc
set bar [gatebar MLCA n 0 1]
rect m1 [pad MLCA 0] [expr {$bar - 0.115}] [pad MLCB 1] [expr {$bar + 0.115}]

# compensation capacitor on pre_out
device CC cap_mim_m3_1 26.0 85.2 w 16 l 16
via via3 $x_pre 85.2
route m4 0.8 [list $x_pre 85.2 30.0 85.2]

# m5 and m6, ABBA with dummies
set sense {w 20 l 2}
row pfet_01v8 77.0 110.0 0 $sense {sense_d1 1 sense 4 sense_d2 1}
ring p 76.3 98.8 [expr {77.0 + 15.69 + 0.7}] 121.2 viagl 100 viagr 100

# tail gate filter capacitors
device MCT1 pfet_01v8 86.35 153.0 w 20 l 20 nf 1 viagl 100 viagr 100
device MCT2 pfet_01v8 86.35 175.19 w 20 l 20 nf 1 viagl 100 viagr 100

# preamplifier bias mirror and the cascode bias diodes, down the left edge
device MP2 pfet_01v8 7.25 129.99 w 15 l 2 nf 1 viagt 100
device MP3 pfet_01v8 7.25 116.55 w 7.5 l 2 nf 1
device MPC pfet_01v8 7.25 109.86 w 1.5 l 3 nf 1
device MN3 nfet_01v8 7.0 72.0 w 5 l 2 nf 1
device MNP nfet_01v8 12.0 72.0 w 5 l 2 nf 1
device MNC nfet_01v8 70.0 84.0 w 1.6 l 1 nf 1

# tail_g to the mirror outputs: a bar from the top pad of MP3, MP2 from its bottom pad
set bar [gatebar MP3 n 0 0]
rect m1 [pad MP3 0] [expr {$bar - 0.115}] 13.1 [expr {$bar + 0.115}]
route m1 0.3 [list [pad MP2 0] [pady MP2 s] [pad MP2 0] $bar]
stack 13.1 $bar 1 3
route m3 0.4 [list 13.1 $bar 13.1 139.0 $x_tail_g1 139.0 $x_tail_g1 [pady MT1a n]]

# mirror outputs: vbnc, vbp_n
strap MP2 0 126.99
route m2 0.4 [list [col MP2 0] 126.99 8.6 126.99]
via via2 8.6 126.99
route m3 0.4 [list 8.6 126.99 8.6 88.0]
via via2 8.6 88.0
strap MP3 0 115.05
route m2 0.4 [list [col MP3 0] 115.05 11.0 115.05]
via via2 11.0 115.05
route m3 0.4 [list 11.0 115.05 11.0 [pady MN3 n]]

# vbpc: MPC diode, MNP and the load cascode gates
via via1 [col MPC 0] 109.4
route m2 0.4 [list [col MPC 0] 109.4 12.0 109.4]
rect m1 [expr {[col MPC 0] - 0.115}] 110.5 [expr {[col MPC 0] + 0.4}] [expr {[pady MPC n] + 0.115}]
via via2 12.0 109.4
set bar [pady MLCA n]
via via1 [pad MLCA 0] $bar
route m2 0.4 [list [pad MLCA 0] $bar [pad MLCA 0] 119.6 12.0 119.6]
via via2 12.0 119.6
route m3 0.4 [list 12.0 119.6 12.0 72.0]
strap MNP 0 72.0
route m2 0.4 [list [col MNP 0] 72.0 12.0 72.0]
via via2 12.0 72.0

# vbp_n: MN3 diode and the MNP gate
set bar [gatebar MN3 n 0 0]
gatebar MNP n 0 0
rect m1 [pad MN3 0] [expr {$bar - 0.115}] [pad MNP 0] [expr {$bar + 0.115}]
rect m1 [expr {[col MN3 0] - 0.115}] [expr {$bar - 0.4}] [pad MN3 0] [expr {$bar + 0.115}]
stack 11.0 $bar 1 3

# vbnc: MNC diode at the east end of the cascode gate line, its source to the RC string
route m2 0.4 [list [pad MCB 2] 88.0 [col MNC 0] 88.0]
set bar [gatebar MNC n 0 0]
rect m1 [expr {[col MNC 0] - 0.115}] [expr {$bar - 0.4}] [pad MNC 0] [expr {$bar + 0.115}]
via via1 [col MNC 0] 88.0
route m1 0.3 [list [col MNC 0] $bar [col MNC 0] 88.0]
strap MNC 1 84.0
route m2 0.4 [list [col MNC 1] 84.0 73.5 84.0]
via via2 73.5 84.0
route m3 0.4 [list 73.5 84.0 73.5 53.0]
via via2 73.5 53.0
route m2 0.4 [list 73.5 53.0 [unit 26] 53.0 [unit 26] [expr {$res_top - 0.35}]]
via via1 [unit 26] [expr {$res_top - 0.35}]

# mirror gate filter, two stacks of L 20 um units, gates on vdd
device MRT12 nfet_01v8 1.0 196.0 w 1 l 20 nf 2
device MRT34 nfet_01v8 44.0 196.0 w 1 l 20 nf 2
route m3 0.4 [list $x_ib 140.0 $x_ib 196.0]
via via2 $x_ib 196.0
strap MRT12 0 196.0
route m2 0.4 [list [col MRT12 0] 196.0 $x_ib 196.0]
strap MRT12 2 196.0
strap MRT34 0 196.0
route m2 0.4 [list [col MRT12 2] 196.0 [col MRT34 0] 196.0]
strap MRT34 2 196.0
route m2 0.4 [list [col MRT34 2] 196.0 $x_tail_g2 196.0]
via via2 $x_tail_g2 196.0
route m3 0.4 [list $x_tail_g2 [pady MT3a n] $x_tail_g2 196.0]

foreach {net layer x y} [list pre_out m3 $x_pre 100.0 xpre_ob m3 $x_ob 90.0 xpre_tail m3 52.0 135.0 \
        xpre_vbnc m2 40.0 88.0 xpre_vbp_n m3 11.0 90.0 xpre_vbpc m3 12.0 90.0 ib_pre m3 2.98 150.0 xpre_tail_g m3 13.1 130.0 xpre_nc_s m3 73.5 70.0 xpre_la m2 24.0 113.0 xpre_lb m2 24.0 107.0 in m2 64.0 $y_in \
        xpre_vin_f m2 64.0 $y_vin_f] {
    tag $net $layer $x $y
}

# vin_ref filter capacitors, on an nwell of their own tied to vss
device MF1 pfet_01v8 111.0 66.0 w 20 l 20 nf 1 viagl 100 viagr 100
device MF2 pfet_01v8 132.96 66.0 w 20 l 20 nf 1 viagl 100 viagr 100
device MF3 pfet_01v8 111.0 88.19 w 20 l 20 nf 1 viagl 100 viagr 100
device MF4 pfet_01v8 132.96 88.19 w 20 l 20 nf 1 viagl 100 viagr 100
device MCP nfet_01v8 156.0 66.0 w 20 l 20 nf 1 viagl 100 viagr 100
device MCL nfet_01v8 156.0 88.2 w 20 l 20 nf 1 viagl 100 viagr 100
device MRP nfet_01v8 176.8 27.0 w 50 l 0.5 nf 1

# resistance circuit: MD, M1 and M9 as two units each in two rows, common-centroid, with M1 and
# M9 crossed between the rows
set unit {w 10 l 10}
set half_unit {w 5 l 10}
set xend [row nfet_01v8 112.7 111.0 0.36 $half_unit {unit_d1 1 M1 1 MD 1 M9 1 unit_d2 1}]
row nfet_01v8 112.7 104.76 0.36 $half_unit {unit_d5 1 M9B 1 MDB 1 M1B 1 unit_d6 1}
ring n 112.0 101.12 [expr {$xend + 0.7}] 114.64 viagl 100 viagr 100

# cascodes, cascode bias legs, start-up and the vin_ref filter switches
device MDC nfet_01v8 112.0 122.0 w 10 l 10 nf 1
device M2 nfet_01v8 124.46 122.0 w 10 l 10 nf 1
foreach name {MN12 MNH MNT MPR} y {117.1 120.3 123.5 126.7} {
    device $name nfet_01v8 136.5 $y w 1 l 20 nf 2 viagl 100 viagr 100
}
device MCR nfet_01v8 168.3 108.5 w 10 l 10 nf 1 viagl 100 viagr 100
device MSU nfet_01v8 136.5 129.9 w 1 l 20 nf 1
device MSW nfet_01v8 159.0 129.9 w 1 l 0.5 nf 1

# M4A, M3 and M4B, then the cascode bias legs, in one well
set xend [row pfet_01v8 112.7 140.0 0 $unit {unit_d3 1 M4A 1 M3 1 M4B 1 unit_d4 1}]
row pfet_01v8 112.7 152.5 0 $unit {MLA 1 MLB 1 MLC 1}
ring p 112.0 133.8 [expr {$xend + 0.7}] 159.2 viagl 100 viagr 100
device MQA pfet_01v8 168.365 140.0 w 10 l 2 nf 1
device MQB pfet_01v8 172.325 140.0 w 10 l 2 nf 1

# vgp filter and the vin_ref copy, replica and return mirrors
device MCG pfet_01v8 112.0 170.56 w 20 l 20 nf 1 viagl 100 viagr 100
foreach name {MPG MQT1 MQT2 MPH1 MPH2} y {161.06 164.25 167.44 170.63 173.82} {
    device $name pfet_01v8 133.96 $y w 1 l 20 nf 2 viagl 100 viagr 100
}

# settling aid and the leakage-loop output devices beside m5 and m6
device M7 nfet_01v8 78.0 126.0 w 1 l 1 nf 1
device M8 nfet_01v8 82.0 126.0 w 1 l 2 nf 1 viagr 100
device MAS nfet_01v8 94.5 110.0 w 20 l 1 nf 1
device MAK nfet_01v8 102.0 95.0 w 4 l 2 nf 1 viagl 100
device MAN nfet_01v8 106.5 95.0 w 1 l 1 nf 1
device MAD pfet_01v8 101.5 101.6 w 1 l 2 nf 1
device MAP pfet_01v8 101.5 106.29 w 4 l 2 nf 1
device MAL pfet_01v8 101.5 112.48 w 4 l 4 nf 1 viagt 100

# feedback, compensation and leakage-loop capacitors
# cf and cinj: one array of 3.01 um units over m5 and m6, four columns by three rows, each unit
# turned so that its bottom-plate contact faces north. A dummy and Cinj take the two middle places
# of the centre row, and the ten Cf units around them are centred half a pitch west of Cinj. With
# Cinj east of the dummy and its plate led out above the middle row, Magic gives Cinj 0.1 fF more
# coupling to in than a Cf unit has to pre_out.
set cap_x0 78.0
set cap_y0 98.4
proc cap_x {c {dx 0}} {global cap_x0; expr {$cap_x0 + 4.61 * $c + $dx}}
proc cap_y {r {dy 0}} {global cap_y0; expr {$cap_y0 + 6.07 * $r + $dy}}
foreach name {CF1 CF2 CF3 CF4 CF5 CAPD CINJ CF6 CF7 CF8 CF9 CF10} k {0 1 2 3 4 5 6 7 8 9 10 11} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 3.01 l 3.01
    select cell $name
    clockwise 270
    move to [um [cap_x [expr {$k % 4}]]] [um [cap_y [expr {$k / 4}]]]
    select clear
}

# cf bottom plates joined on metal3 around the middle row, pre_out up from metal2 in a link
foreach r {0 2} {
    foreach c {0 1 2} {
        rect m3 [cap_x $c 3.41] [cap_y $r 1.0] [cap_x [expr {$c + 1}]] [cap_y $r 4.0]
    }
}
foreach c {0 3} {
    foreach r {0 1} {
        rect m3 [cap_x $c 0.5] [cap_y $r 4.87] [cap_x $c 2.9] [cap_y [expr {$r + 1}]]
    }
}
via via2 [cap_x 1 4.01] 101.3

# top plates on in: metal4 bars through the rows, joined at the west edge and taken from the in
# line; the last unit of the middle row is reached from the east, around the cinj plate
foreach r {0 2} x [list 95.7 [cap_x 3 2.6]] {
    route m4 0.8 [list 77.4 [cap_y $r 1.705] $x [cap_y $r 1.705]]
}
route m4 0.8 [list 77.4 [cap_y 1 1.705] [cap_x 2 2.6] [cap_y 1 1.705]]
route m4 0.8 [list [cap_x 3 1.705] [cap_y 1 1.705] 95.7 [cap_y 1 1.705]]
route m4 0.4 [list 95.7 [cap_y 0 1.705] 95.7 [cap_y 1 1.705]]
stack 76.0 116.0 3 4
route m4 0.6 [list 76.0 116.0 77.4 116.0 77.4 [cap_y 0 1.705]]

# dummy plates both on in
rect m4 [cap_x 1 1.5] [cap_y 1 3.0] [cap_x 1 1.9] [cap_y 1 4.4]

# cinj plate out east between the middle and top rows, nearer the contacts of the middle row
route m4 0.4 [list [cap_x 2 1.7] [cap_y 1 4.6] [cap_x 2 1.7] [cap_y 1 5.4] 96.6 [cap_y 1 5.4]]
tag cinj_plate m4 96.4 [cap_y 1 5.4]

# cp: five units, bottom plates merged on metal3, top plates joined on metal4 through the
# row gaps, which are wide enough to pass the bottom-plate contacts on metal4
foreach name {CP1 CP2 CP3 CP4 CP5} x {112.0 144.46 112.0 144.46 112.0} y {20.0 20.0 52.0 52.0 84.0} {
    device $name cap_mim_m3_1 $x $y w 30 l 30
}
rect m3 [param CP1 x1] [param CP1 y1] [param CP4 x2] [param CP4 y2]
rect m3 [param CP5 x1] [param CP5 y1] [param CP5 x2] [param CP5 y2]
foreach {a b} {CP1 CP3 CP3 CP5 CP2 CP4} {
    set x [param $a cx]
    route m4 2.0 [list [expr {$x - 2}] [param $a cy] [expr {$x - 2}] [param $b cy]]
}
foreach {a b} {CP1 CP2 CP3 CP4} {
    set y [expr {[param $a y2] + 0.8}]
    route m4 1.0 [list [expr {[param $a cx] - 2}] $y [expr {[param $b cx] - 2}] $y]
}

# m5 and m6: ncp on the outer drains, ncs on the sources, M6 drain on in
foreach name {sense_d1 sense_d2} x {76.3 93.39} k {0 1} {
    tie $name
    route m1 0.3 [list $x [param $name cy] [col $name $k] [param $name cy]]
}
strap sense {0 4} 104.0
strap sense {1 3} 110.0
via via1 [col sense 2] $y_in
route m2 0.4 [list 77.0 $y_in [col sense 2] $y_in]
set bar [gatebar sense n 1 2]
via via1 [pad sense 2] $bar
route m2 0.4 [list [pad sense 2] $bar [pad sense 2] 121.0 [pad MAS 0] 121.0 [pad MAS 0] [pady MAS n]]
via via1 [pad MAS 0] [pady MAS n]
foreach k {0 3} {via via1 [pad sense $k] [pady sense s]}
route m2 0.4 [list 76.0 [pady sense s] [pad sense 3] [pady sense s]]

# pre_out: up from the nmos cascode to the m5 gates, the bottom plate of cf and the aid
route m2 0.4 [list [col MCA 3] 76.0 76.0 76.0]
via via2 76.0 76.0
route m3 0.4 [list 76.0 76.0 76.0 101.3]
via via2 76.0 [pady sense s]
via via2 76.0 101.3
route m2 0.4 [list 76.0 101.3 [col MAS 0] 101.3]
via via1 [col MAS 0] 101.3

# in: top plate of cf and M7
via via2 76.0 $y_in
route m3 0.4 [list 76.0 $y_in 76.0 [param M7 cy]]
via via2 76.0 [param M7 cy]
route m2 0.4 [list 76.0 [param M7 cy] [col M7 0] [param M7 cy]]
via via1 [col M7 0] [param M7 cy]

# M7 and M8
rect m1 [expr {[col M7 1] - 0.115}] [expr {[param M7 cy] - 0.15}] [expr {[col M8 0] + 0.115}] [expr {[param M7 cy] + 0.15}]
route m1 0.3 [list [col M8 1] [param M8 cy] [expr {[param M8 x2] - 0.265}] [param M8 cy]]
stack [pad M8 0] [pady M8 n] 1 4

# ncs out to M4A and M4B
route m2 0.4 [list [col sense 3] 110.0 98.2 110.0]
via via2 98.2 110.0
route m3 0.4 [list 98.2 110.0 98.2 133.0]
via via2 98.2 133.0
route m2 0.4 [list 98.2 133.0 140.0 133.0]
via via2 140.0 133.0
route m3 0.4 [list 140.0 133.0 140.0 136.5]
via via2 140.0 136.5

# ncp on metal4: m5 drains, cp, M9, M8 gate and the aid switch
route m2 0.4 [list [col sense 4] 104.0 100.5 104.0]
stack 100.5 104.0 2 4
route m4 0.8 [list 100.5 104.0 [col M9 1] 104.0 [col M9 1] 110.5]
route m4 2.0 [list 130.0 104.0 130.0 97.0]
route m4 0.8 [list 100.5 104.0 100.5 [pady M8 n] [pad M8 0] [pady M8 n]]
stack [col MAN 1] [param MAN cy] 1 4
route m4 0.8 [list [col MAN 1] [param MAN cy] [col MAN 1] 104.0]

# settling aid: MAS senses pre_out against vbl, MAD and MAP mirror it into MAK, MAN opens
via via1 [col MAS 1] 101.6
route m2 0.4 [list [col MAS 1] 101.6 [col MAD 0] 101.6]
via via1 [col MAD 0] 101.6
rect m1 [expr {[col MAD 0] - 0.115}] [expr {[pady MAD n] - 0.4}] [pad MAD 0] [expr {[pady MAD n] + 0.115}]
route m1 0.3 [list [pad MAD 0] [pady MAD n] [pad MAD 0] [pady MAP s]]
strap MAP 1 [param MAP cy]
route m2 0.4 [list [col MAP 1] [param MAP cy] 106.0 [param MAP cy]]
via via2 106.0 [param MAP cy]
route m3 0.4 [list 106.0 [param MAP cy] 106.0 96.5]
via via2 106.0 96.5
route m2 0.4 [list [col MAK 1] 96.5 [pad MAN 0] 96.5]
route m2 0.4 [list [col MAK 1] 96.5 [col MAK 1] [param MAK cy]]
via via1 [col MAK 1] [param MAK cy]
route m2 0.4 [list [pad MAN 0] 96.5 [pad MAN 0] [pady MAN n]]
via via1 [pad MAN 0] [pady MAN n]
route m1 0.3 [list [col MAK 0] [param MAK cy] [expr {[param MAK x1] + 0.265}] [param MAK cy]]
stack [col MAN 0] [param MAN cy] 1 3
route m3 0.4 [list [col MAN 0] [param MAN cy] 107.0 [param MAN cy] 107.0 [param MAL cy]]
stack 107.0 [param MAL cy] 1 3
route m1 0.3 [list [col MAL 1] [param MAL cy] 107.0 [param MAL cy]]

# discharge path: MOP copies the aid's sense current into nod, MOK sinks half an iref of it, and
# the rest flows in MOD, which MON mirrors four times out of in
device MOP pfet_01v8 78.0 89.5 w 1 l 2 nf 1 viagl 100
device MON nfet_01v8 80.0 94.5 w 2 l 1 nf 1 viagl 100
device MOD nfet_01v8 83.96 94.5 w 1 l 2 nf 1 viagl 100
device MOK nfet_01v8 87.92 94.5 w 1 l 2 nf 1 viagl 100
foreach name {MOP MON MOD MOK} {
    route m1 0.3 [list [col $name 0] [param $name cy] [expr {[param $name x1] + 0.265}] [param $name cy]]
}
route m1 0.3 [list [expr {[param MOP x1] + 0.265}] [param MOP cy] 76.3 [param MOP cy] 76.3 98.8]
# abutted rings do not join on metal, so each goes down to the vss line on its own
foreach name {MON MOD MOK} {
    set x [expr {[param $name x1] + 0.265}]
    stack $x 93.5 1 4
    route m4 0.6 [list $x 93.5 $x 91.0]
}
route m4 0.6 [list [expr {[param MON x1] + 0.265}] 91.0 98.9 91.0]
set y_nod 97.0
foreach {x y} [list [pad MON 0] [pady MON n] [pad MOD 0] [pady MOD n] [col MOD 1] [param MOD cy] \
                   [col MOK 1] [param MOK cy]] {
    via via1 $x $y
    route m2 0.4 [list $x $y $x $y_nod]
}
# the MOP drain climbs on metal3, clear of the MON gate
stack [col MOP 1] [param MOP cy] 1 3
route m3 0.4 [list [col MOP 1] [param MOP cy] [col MOP 1] $y_nod]
via via2 [col MOP 1] $y_nod
route m2 0.4 [list [col MOP 1] $y_nod [col MOK 1] $y_nod]
stack [col MON 1] [param MON cy] 1 4
route m4 0.6 [list [col MON 1] [param MON cy] 83.5 [param MON cy] 83.5 100.1]
via via1 [pad MAK 0] [pady MAK s]
route m2 0.4 [list [pad MAK 0] [pady MAK s] [pad MAK 0] 91.5 [pad MOK 0] 91.5 [pad MOK 0] [pady MOK s]]
via via1 [pad MOK 0] [pady MOK s]
via via2 97.2 101.6
route m3 0.4 [list 97.2 101.6 97.2 [pady MOP s] [pad MOP 0] [pady MOP s]]
via via2 [pad MOP 0] [pady MOP s]
via via1 [pad MOP 0] [pady MOP s]

# iref to the mirror gates, MDC, MCL, MSU and MAK
set bar [pady M1 n]
rect m1 [expr {[pad M1 0] - 4.98}] [expr {$bar - 0.115}] [expr {[pad M9 0] + 4.98}] [expr {$bar + 0.115}]
via via1 124.93 $bar
route m2 0.4 [list 124.93 $bar 110.6 $bar]
route m2 0.4 [list [col MDC 0] $bar [col MDC 0] 120.0]
via via1 [col MDC 0] 120.0
via via2 110.6 $bar
route m3 0.4 [list 110.6 $bar 110.6 97.6]
via via2 110.6 97.6
route m2 0.4 [list 110.6 97.6 [pad MAK 0] 97.6 [pad MAK 0] [pady MAK n]]
via via1 [pad MAK 0] [pady MAK n]
via via1 155.3 $bar
route m2 0.4 [list 155.3 $bar 158.5 $bar]
via via2 158.5 $bar
route m3 0.4 [list 158.5 [pady MCL n] 158.5 [pady MSU n]]
stack 158.5 [pady MCL n] 1 3
via via1 157.0 [pady MSU n]
route m2 0.4 [list 157.0 [pady MSU n] 158.5 [pady MSU n]]
via via2 158.5 [pady MSU n]

# MD, M1 and M9: sources to the ring, n1 up to M2, nd across to MDC, ncp up to metal4
foreach name {unit_d1 unit_d2 unit_d5 unit_d6} x {112.0 167.74 112.0 167.74} k {0 1 0 1} {
    tie $name
    route m1 0.3 [list $x [param $name cy] [col $name $k] [param $name cy]]
}
foreach {names y} {{M1 MD M9} 109.2 {M9B MDB M1B} 102.8} {
    foreach name $names {via via1 [col $name 0] $y}
    route m2 0.4 [list 112.0 $y 167.74 $y]
    via via1 112.0 $y
    via via1 167.74 $y
}
# the lower row's gates on pads joined to the upper row's, whose gates carry the iref bar
rect m1 [expr {[pad M9B 0] - 4.98}] [expr {[pady M9B n] - 0.115}] [expr {[pad M1B 0] + 4.98}] [expr {[pady M1 s] + 0.115}]
strap M1 1 110.5
route m2 0.4 [list [col M1 1] 110.5 134.8 110.5]
via via2 134.8 110.5
via via1 [col M1B 1] 106.5
route m2 0.4 [list [col M1B 1] 106.5 134.8 106.5]
via via2 134.8 106.5
route m3 0.4 [list 134.8 106.5 134.8 121.0]
via via2 134.8 121.0
route m2 0.4 [list 134.8 121.0 [col M2 1] 121.0]
via via1 [col M2 1] 121.0
strap MD 1 112.0
route m2 0.4 [list [col MD 1] 112.0 [col MDC 1] 112.0]
via via2 [col MDC 1] 112.0
route m3 0.4 [list [col MDC 1] 112.0 [col MDC 1] 121.0]
stack [col MDC 1] 121.0 1 3
via via1 [col MDB 1] 105.3
via via2 [col MDB 1] 105.3
route m3 0.4 [list [col MDB 1] 105.3 [col MD 1] 112.0]
via via2 [col MD 1] 112.0
strap M9 1 110.5
stack [col M9 1] 110.5 2 4
stack [col M9B 1] 104.0 1 4

# vcn: cascode gates, the bias legs, MN1 and MN2, the start-up and M7
set x_vcn 137.0
set bar [gatebar MDC n 0 0]
rect m1 [pad MDC 0] [expr {$bar - 0.115}] [pad M2 0] [expr {$bar + 0.115}]
via via1 135.0 $bar
route m2 0.4 [list 135.0 $bar $x_vcn $bar]
via via2 $x_vcn $bar
foreach name {MN12 MSU} {
    strap $name 0 [param $name cy]
    route m2 0.4 [list [col $name 0] [param $name cy] $x_vcn [param $name cy]]
    via via2 $x_vcn [param $name cy]
}
route m3 0.4 [list $x_vcn [param MN12 cy] $x_vcn 149.0]
via via2 $x_vcn 149.0
via via2 $x_vcn 134.2
route m2 0.4 [list $x_vcn 134.2 [pad M7 0] 134.2 [pad M7 0] [pady M7 n]]
via via1 [pad M7 0] [pady M7 n]

# MN1 and MN2: vcn diode over a second unit to vss
set bar [gatebar MN12 n 0 1]
rect m1 [expr {[col MN12 0] - 0.115}] [expr {$bar - 0.4}] [expr {[col MN12 0] + 0.45}] [expr {$bar + 0.115}]
route m1 0.3 [list [col MN12 2] [param MN12 cy] 178.485 [param MN12 cy]]

# MNH and MNT: vg_rt diode and the return mirror, gates joined between the strips
set bar [gatebar MNH n 0 1]
rect m1 157.3 [expr {[param MNH cy] + 0.375}] 157.95 [expr {$bar + 0.115}]
gatebar MNT s 0 1
foreach x {147.5 167.6} {route m1 0.3 [list $x $bar $x [pady MNT s]]}
foreach name {MNH MNT} {
    route m1 0.3 [list 136.765 [param $name cy] [col $name 0] [param $name cy]]
    route m1 0.3 [list [col $name 2] [param $name cy] 178.485 [param $name cy]]
}
via via1 177.0 $bar
route m2 0.4 [list 177.0 $bar 181.5 $bar]
via via2 181.5 $bar
strap MNT 1 [param MNT cy]
route m2 0.4 [list [col MNT 1] [param MNT cy] 180.5 [param MNT cy]]
via via2 180.5 [param MNT cy]

# MPR and MSW: vin_ref to vin_f through the pseudo-resistor, or through the switch while pon is high
set bar [gatebar MPR n 0 1]
via via1 177.0 $bar
route m2 0.4 [list 177.0 $bar 179.5 $bar]
via via2 179.5 $bar
strap MPR 2 [param MPR cy]
route m2 0.4 [list [col MPR 2] [param MPR cy] 178.2 [param MPR cy]]
via via2 178.2 [param MPR cy]
strap MSW 1 [param MSW cy]
route m2 0.4 [list [col MSW 1] [param MSW cy] 178.2 [param MSW cy]]
via via2 178.2 [param MSW cy]
route m3 0.4 [list 178.2 [param MPR cy] 178.2 146.5]
via via2 178.2 146.5
route m2 0.4 [list 178.2 146.5 [pad MQA 0] 146.5 [pad MQA 0] [pady MQA n]]
via via1 [pad MQA 0] [pady MQA n]
via via1 [pad MSW 0] [pady MSW s]
route m2 0.4 [list [pad MSW 0] [pady MSW s] [pad MSW 0] 128.5 163.0 128.5]

# vin_f: quad gates, the filter capacitors, MPR and MSW
route m2 0.4 [list 77.0 $y_vin_f 109.5 $y_vin_f]
via via2 109.5 $y_vin_f
route m3 0.4 [list 109.5 [pady MF1 n] 109.5 132.2]
via via2 109.5 132.2
route m2 0.4 [list 109.5 132.2 [col MSW 0] 132.2 [col MSW 0] [param MSW cy]]
via via1 [col MSW 0] [param MSW cy]
via via2 138.0 132.2
route m3 0.4 [list 138.0 132.2 138.0 [param MPR cy]]
via via2 138.0 [param MPR cy]
route m2 0.4 [list [col MPR 0] [param MPR cy] 138.0 [param MPR cy]]
via via1 [col MPR 0] [param MPR cy]
foreach {a b} {MF1 MF2 MF3 MF4} {
    set y [pady $a n]
    via via2 109.5 $y
    route m2 0.4 [list 109.5 $y [pad $b 0] $y]
    via via1 [pad $a 0] $y
    via via1 [pad $b 0] $y
}

# vin_ref filter capacitors: plates, wells and rings on vss
foreach name {MF1 MF2 MF3 MF4 MCP MCL MCR} {
    set x1 [expr {[param $name x1] + 0.265}]
    set x2 [expr {[param $name x2] - 0.265}]
    route m1 0.3 [list $x1 [param $name cy] [col $name 0] [param $name cy]]
    route m1 0.3 [list [col $name 1] [param $name cy] $x2 [param $name cy]]
}
foreach x {111.265 132.695 133.225 154.655} {rect m1 [expr {$x - 0.115}] 76.7 [expr {$x + 0.115}] 77.5}
route m2 0.4 {111.265 60.0 154.655 60.0}
foreach x {111.265 132.695 133.225 154.655} {via via1 $x 60.0}
via via2 144.16 60.0

# vg_pr, vin_copy and vg_rt up the east edge
set x_vg_pr 179.5
set x_vin_copy 180.5
set x_vg_rt 181.5
rect m1 [expr {[col MRP 0] - 0.115}] [expr {[pady MRP n] - 0.4}] [pad MRP 0] [expr {[pady MRP n] + 0.115}]
via via1 [col MRP 0] 51.5
route m2 0.4 [list [col MRP 0] 51.5 $x_vg_pr 51.5]
via via2 $x_vg_pr 51.5
via via1 [col MRP 1] [param MRP cy]
route m2 0.4 [list [col MRP 1] [param MRP cy] $x_vin_copy [param MRP cy]]
via via2 $x_vin_copy [param MRP cy]
via via1 176.5 [pady MCP n]
route m2 0.4 [list 176.5 [pady MCP n] $x_vg_pr [pady MCP n]]
via via2 $x_vg_pr [pady MCP n]
via via1 179.0 [pady MCR n]
route m2 0.4 [list 179.0 [pady MCR n] $x_vg_rt [pady MCR n]]
via via2 $x_vg_rt [pady MCR n]
route m3 0.4 [list $x_vg_pr 51.5 $x_vg_pr [param MPG cy]]
route m3 0.4 [list $x_vin_copy [param MRP cy] $x_vin_copy 138.0]
route m3 0.4 [list $x_vg_rt [pady MCR n] $x_vg_rt 176.5]

# vin_ref copy: MQA and MQB share cp_s, MQB is the vin_copy diode
strap MQA 1 141.0
strap MQB 0 141.0
route m2 0.4 [list [col MQA 1] 141.0 174.3 141.0]
via via2 174.3 141.0
rect m1 175.1 144.9 175.565 [expr {[pady MQB n] + 0.115}]
via via1 [col MQB 1] 138.0
route m2 0.4 [list [col MQB 1] 138.0 $x_vin_copy 138.0]
via via2 $x_vin_copy 138.0

# replica and copy strips: vdd ends to the rings, inner nodes joined across the strips
foreach name {MPG MQT1 MPH1} {
    route m1 0.3 [list 134.225 [param $name cy] [col $name 0] [param $name cy]]
}
foreach name {MQT1 MPH1} {
    route m1 0.3 [list [col $name 2] [param $name cy] 175.945 [param $name cy]]
}
foreach {a b} {MQT1 MQT2 MPH1 MPH2} {
    via via1 [col $a 1] [param $a cy]
    via via1 [col $b 1] [param $b cy]
    route m2 0.4 [list [col $a 1] [param $a cy] [col $b 1] [param $b cy]]
}
# the outer columns of MQT2 and MPH2 are joined around the strips, clear of the links between their middles
strap MQT2 2 [param MQT2 cy]
route m2 0.4 [list [col MQT2 2] [param MQT2 cy] 174.3 [param MQT2 cy]]
via via2 174.3 [param MQT2 cy]
route m3 0.4 [list 174.3 141.0 174.3 177.3]
strap MQT2 0 [param MQT2 cy]
route m2 0.4 [list [col MQT2 0] [param MQT2 cy] 134.0 [param MQT2 cy]]
via via2 134.0 [param MQT2 cy]
route m3 0.4 [list 134.0 [param MQT2 cy] 134.0 177.3]
via via2 134.0 177.3
route m2 0.4 {134.0 177.3 174.3 177.3}
via via2 174.3 177.3
strap MPH2 2 [param MPH2 cy]
route m2 0.4 [list [col MPH2 2] [param MPH2 cy] $x_vg_rt [param MPH2 cy]]
via via2 $x_vg_rt [param MPH2 cy]
strap MPH2 0 [param MPH2 cy]
route m2 0.4 [list [col MPH2 0] [param MPH2 cy] [col MPH2 0] 176.5 $x_vg_rt 176.5]
via via2 $x_vg_rt 176.5
strap MPG 2 [param MPG cy]
route m2 0.4 [list [col MPG 2] [param MPG cy] $x_vg_pr [param MPG cy]]
via via2 $x_vg_pr [param MPG cy]

# tail_g to the filter capacitors and the strips
route m3 0.4 [list $x_tail_g2 [pady MCT1 s] $x_tail_g2 [pady MT3a n]]
via via2 $x_tail_g2 [pady MCT1 s]
route m2 0.4 [list $x_tail_g2 [pady MCT1 s] 88.0 [pady MCT1 s]]
via via1 88.0 [pady MCT1 s]
route m1 0.3 [list [param MCT1 cx] [pady MCT1 n] [param MCT1 cx] [pady MCT2 s]]
via via1 107.0 [pady MCT2 n]
route m2 0.4 [list 107.0 [pady MCT2 n] 145.0 [pady MCT2 n]]
via via2 145.0 [pady MCT2 n]
route m3 0.4 [list 145.0 [pady MPG n] 145.0 [pady MCT2 n]]
foreach name {MPG MQT1 MQT2 MPH1 MPH2} {
    set bar [gatebar $name n 0 1]
    stack 145.0 $bar 1 3
}

# M3, M4A, M4B and the bias legs: vdd to the ring, gates on one metal1 block
foreach name {unit_d3 unit_d4} x {112.0 168.1} k {0 1} {
    tie $name
    route m1 0.3 [list $x [param $name cy] [col $name $k] [param $name cy]]
}
strap M4A 1 136.5
strap M4B 0 136.5
route m2 0.4 [list [col M4A 1] 136.5 [col M4B 0] 136.5]
strap M3 0 139.0
foreach {name k} {M4A 0 M3 1 M4B 1} {via via1 [col $name $k] 142.5}
route m2 0.4 {112.0 142.5 168.1 142.5}
strap MLA 1 149.0
strap MLB 0 149.0
strap MLC 1 149.0
route m2 0.4 [list [col MLA 1] 149.0 [col MLC 1] 149.0]
foreach {name k} {MLA 0 MLB 1 MLC 0} {via via1 [col $name $k] 155.5}
route m2 0.4 {112.0 155.5 168.1 155.5}
foreach x {112.0 168.1} {foreach y {142.5 155.5} {via via1 $x $y}}
gatebar M4A n 0 0
rect m1 [expr {[pad M4A 0] - 4.98}] [expr {[pady M4A n] - 0.115}] [expr {[pad M4B 0] + 4.98}] [expr {[pady M4A n] + 0.115}]
rect m1 [expr {[pad MLA 0] - 4.98}] [expr {[pady MLA s] - 0.115}] [expr {[pad MLC 0] + 4.98}] [expr {[pady MLA s] + 0.115}]
rect m1 [expr {[pad M4A 0] - 4.98}] [expr {[pady M4A n] - 0.115}] [expr {[pad MLC 0] + 4.98}] [expr {[pady MLA s] + 0.115}]
rect m1 [expr {[col M3 0] - 0.115}] 144.9 [expr {[col M3 0] + 0.6}] [expr {[pady M3 n] + 0.115}]

# vgp: M2 drain, the block, MCG, MAL and the port
set y_vgp [pady M4A n]
strap M2 0 124.0
route m2 0.4 [list [col M2 0] 124.0 126.0 124.0]
via via2 126.0 124.0
route m3 0.4 [list 126.0 124.0 126.0 146.2]
stack 126.0 146.2 1 3
stack 130.0 146.2 1 3
route m3 0.4 [list 130.0 146.2 130.0 [pady MCG s]]
stack 130.0 [pady MCG s] 1 3
# MAL is reached from below, clear of vin_f
route m2 0.4 [list [col M2 0] 124.0 108.3 124.0]
via via2 108.3 124.0
route m3 0.4 [list 108.3 124.0 108.3 110.5]
via via2 108.3 110.5
route m2 0.4 [list 108.3 110.5 105.0 110.5 105.0 [pady MAL s]]
via via1 105.0 [pady MAL s]
foreach name {MCG MCT1 MCT2} {
    set x1 [expr {[param $name x1] + 0.265}]
    set x2 [expr {[param $name x2] - 0.265}]
    route m1 0.3 [list $x1 [param $name cy] [col $name 0] [param $name cy]]
    route m1 0.3 [list [col $name 1] [param $name cy] $x2 [param $name cy]]
}

foreach {net layer x y} [list iref m3 158.5 100.5 vbl m2 90.0 121.0 vin_ref m3 178.2 140.0 pon m2 162.0 128.5 \
        vgp m3 126.0 130.0 xrc_ncp m4 120.0 104.0 xrc_ncs m3 98.2 120.0 xrc_vcn m3 $x_vcn 145.0 \
        xrc_nd m3 [col MDC 1] 116.0 xrc_n1 m3 134.8 116.0 xpre_vg_pr m3 $x_vg_pr 100.0 \
        xpre_vin_copy m3 $x_vin_copy 100.0 xpre_vg_rt m3 $x_vg_rt 130.0 xpre_cp_s m3 174.3 150.0 \
        xrc_na m2 99.0 101.6 xrc_ng m3 106.0 100.0 xrc_nl m3 107.0 105.0 xrc_n8 m1 81.5 126.0 \
        xpre_pg_m m1 [col MPG 1] [param MPG cy] xpre_qt_m m2 [col MQT1 1] 165.8 \
        xpre_ph_m m2 [col MPH1 1] 172.2 xpre_tail_r1 m1 [col MRT12 1] [param MRT12 cy] \
        xpre_tail_r2 m2 43.6 [param MRT12 cy] xpre_tail_r3 m1 [col MRT34 1] [param MRT34 cy] \
        xrc_nlv m1 [col MN12 1] [param MN12 cy] xpre_vin_p1 m1 [col MPR 1] [param MPR cy]] {
    tag $net $layer $x $y
}

# supplies: vdd rail on metal4 along the top with spines down each pmos well, vss rail
# on metal4 along the bottom fed from the sink ring, the cp bottom plates and cc
set y_vdd 201.5
set y_vss -1.5
route m4 2.0 [list 0.5 $y_vdd 182.5 $y_vdd]
route m4 2.0 [list 0.5 $y_vss 182.5 $y_vss]
tag vdd m4 1.5 $y_vdd
tag vss m4 1.5 $y_vss

# bias mirror sources and well
foreach {name k y} {MP2 1 132.99 MP3 1 118.05 MPC 1 110.35} {
    via via1 [col $name $k] $y
    route m2 0.4 [list [col $name $k] $y 5.3 $y]
    stack 5.3 $y 2 4
}
stack [param MP2 cx] [expr {[param MP2 y2] - 0.265}] 1 4
route m4 0.6 [list 5.3 [expr {[param MP2 y2] - 0.265}] [param MP2 cx] [expr {[param MP2 y2] - 0.265}]]
route m4 1.0 [list 5.3 110.35 5.3 $y_vdd]
# the mirror column's well joins the tail source well, below the nwell spacing apart
rect nwell [param MP2 x1] [expr {[param MP2 y2] - 0.5}] [param MP2 x2] [expr {[lindex $tail_y 0] - 8.2}]

# load cascode well
stack 16.0 [expr {[param MLCA y2] - 0.265}] 1 4
route m4 0.6 [list 5.3 [expr {[param MLCA y2] - 0.265}] 16.0 [expr {[param MLCA y2] - 0.265}]]

# tail source, loads, quad and m5/m6 well
foreach y $tail_y {
    foreach x {41.55 67.5} {stack $x [expr {$y + 4}] 2 4}
}
foreach y [lrange $tail_y 0 1] {
    route m2 0.4 [list [expr {$tail_ring_x2 - 0.265}] [expr {$y + 4}] 86.615 [expr {$y + 4}]]
    via via1 86.615 [expr {$y + 4}]
}
stack 41.55 121.5 1 4
route m4 1.0 [list 41.55 121.5 41.55 $y_vdd]
stack 93.39 118.0 1 4
route m4 0.6 {67.5 118.0 93.39 118.0}
route m4 1.0 [list 67.5 118.0 67.5 $y_vdd]

# settling aid pmos
via via1 [col MAD 1] [param MAD cy]
route m2 0.4 [list [col MAD 1] [param MAD cy] [col MAD 1] 102.9 [col MAP 0] 102.9 [col MAP 0] 113.8]
via via1 [col MAP 0] [param MAP cy]
via via1 [col MAL 0] [param MAL cy]
stack [col MAL 0] [param MAL cy] 2 4
route m4 0.6 [list [col MAL 0] [param MAL cy] 103.0 [param MAL cy]]
via via1 103.5 [expr {[param MAL y2] - 0.265}]
route m2 0.4 [list 103.5 [expr {[param MAL y2] - 0.265}] 103.5 115.8]
stack 103.5 115.8 2 4
route m4 0.6 {103.0 115.8 103.5 115.8}
route m4 1.0 [list 103.0 [param MAL cy] 103.0 $y_vdd]

# resistance circuit and vin_ref copy well, start-up drain
stack 168.1 150.0 1 4
route m4 1.0 [list 168.1 129.9 168.1 $y_vdd]
strap MSU 1 [param MSU cy]
stack [col MSU 1] [param MSU cy] 2 4
route m4 0.6 [list [col MSU 1] [param MSU cy] 168.1 [param MSU cy]]

# filter gates on vdd
foreach name {MRT12 MRT34} {
    set bar [gatebar $name n 0 1]
    foreach k {0 1} {
        stack [pad $name $k] $bar 1 4
        route m4 0.6 [list [pad $name $k] $bar [pad $name $k] $y_vdd]
    }
}

# sink ring, resistor ring and the small nmos sources to vss
foreach x {12.0 35.0 80.0 98.9} {
    stack $x 1.0 1 4
    route m4 1.0 [list $x 1.0 $x $y_vss]
}
via via1 111.5 [expr {[param res y1] + 0.265}]
route m2 0.4 [list 111.5 [expr {[param res y1] + 0.265}] $sink_ring_x2 [expr {[param res y1] + 0.265}]]
via via1 $sink_ring_x2 [expr {[param res y1] + 0.265}]
foreach name {MN3 MNP} {via via1 [col $name 1] 71.0}
route m2 0.4 [list [col MN3 1] 71.0 15.6 71.0]
via via2 15.6 71.0
route m3 0.4 [list 15.6 71.0 15.6 $sink_ring_y2]
stack 15.6 $sink_ring_y2 1 3

# cp and cc bottom plates through their own metal4 contacts
rect m3 [param CP5 x1] [param CP3 y2] [param CP5 x2] [param CP5 y1]
foreach name {CP1 CP2} {
    rect m4 [expr {[param $name x2] - 0.5}] $y_vss [expr {[param $name x2] - 0.02}] [expr {[param $name y1] + 0.3}]
}
stack 43.6 $sink_ring_y2 1 4
route m4 0.48 [list 43.6 $sink_ring_y2 43.6 [expr {[param CC y1] + 0.3}]]

# MQA drain to the ring of MCR
stack 168.565 113.0 1 3
route m3 0.4 [list 168.565 113.0 168.565 137.0]
via via2 168.565 137.0
route m2 0.4 [list 168.565 137.0 [col MQA 0] 137.0]
via via1 [col MQA 0] 137.0

# vss on the east edge for the rings of the resistance circuit and the filter capacitors
set x_vss_east 182.5
route m3 0.4 [list $x_vss_east $y_vss $x_vss_east [param MN12 cy]]
stack $x_vss_east $y_vss 3 4
foreach {x y} [list 177.695 70.0 177.695 90.0 [expr {[param MCR x2] - 0.265}] 106.0 167.74 103.5 178.485 [param MN12 cy]] {
    via via1 $x $y
    route m2 0.4 [list $x $y $x_vss_east $y]
    via via2 $x_vss_east $y
}
# ring sides of stacked strips are joined into one metal1 line
foreach {a b} {MN12 MNH MNH MNT MNT MPR} {
    foreach x {136.765 178.485} {
        rect m1 [expr {$x - 0.115}] [expr {[param $a y2] - 0.4}] [expr {$x + 0.115}] [expr {[param $b y1] + 0.4}]
    }
}
foreach {a b} {MPG MQT1 MQT1 MQT2 MQT2 MPH1 MPH1 MPH2} {
    foreach x {134.225 175.945} {
        rect m1 [expr {$x - 0.115}] [expr {[param $a y2] - 0.4}] [expr {$x + 0.115}] [expr {[param $b y1] + 0.4}]
    }
}
route m1 0.3 [list 133.695 162.0 134.225 162.0]
stack 175.945 164.8 1 4
route m4 0.6 [list 175.945 164.8 168.1 164.8]

# vss spine on metal4 for the aid sink and M8, west of the ncp wiring
set x_vss_aid 98.9
route m4 1.0 [list $x_vss_aid $y_vss $x_vss_aid 124.0 [expr {[param M8 x2] - 0.265}] 124.0]
stack [expr {[param M8 x2] - 0.265}] 125.0 1 4
route m4 0.6 [list [expr {[param M8 x2] - 0.265}] 124.0 [expr {[param M8 x2] - 0.265}] 125.0]
stack [expr {[param MAK x1] + 0.265}] 94.0 1 4
route m4 0.6 [list [expr {[param MAK x1] + 0.265}] 94.0 $x_vss_aid 94.0]

gds write build/layout/core.gds
quit -noprompt
