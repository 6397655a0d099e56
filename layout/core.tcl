# run from the project root by make layout, with the kit's magicrc

# device sizes in um, as in xschem/core.sch (total width, length, fingers)
set size(M1S)  {25.2   3   4}
set size(M1SM) {2.8    3   1}
set size(M2S)  {21.36  3   4}
set size(M2SM) {2.8    3   1}
set size(M2S0) {0.465  5   1}
set size(M2S1) {0.75   4   1}
set size(M2S2) {1.81   5   1}
set size(M2S3) {4.105  6   1}
set size(M1C)  {4.5    0.5 1}
set size(M1CM) {0.6    0.5 1}
set size(M2C)  {8.3    1   1}
set size(M2CM) {1      1   1}
set size(M2C0) {1      1   1}
set size(M2C1) {1      1   1}
set size(M2C2) {1      1   1}
set size(M2C3) {1      1   1}
set unit 12.9

set out build/layout/core.gds

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# a cut of the given via centred on (x, y) with metal pads on both sides
proc via {kind x y} {
    switch $kind {
        via1 {set below m1; set above m2; set half 0.1; set pad 0.16}
        via2 {set below m2; set above m3; set half 0.1; set pad 0.16}
        via3 {set below m3; set above m4; set half 0.1; set pad 0.16}
        via4 {set below m4; set above m5; set half 0.1; set pad 0.16}
        via5 {set below m5; set above m6; set half 0.31; set pad 0.85}
    }
    rect $below [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $above [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x1 y1 x2 y2 {port 1}} {
    global port_index
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $layer
    if {$port} {
        port make $port_index
        incr port_index
    }
}

# one hv nmos finger: active from x0 (left) and y0 (bottom), drain on the left
# the gate contact sits below the active ("bottom") or above it ("top")
proc finger {x0 y0 w l contact} {
    set x1 [expr {$x0 + 0.34}]
    set x2 [expr {$x1 + $l}]
    set x3 [expr {$x2 + 0.34}]
    set y1 [expr {$y0 + $w}]
    rect hvndiff $x0 $y0 $x3 $y1
    rect hvnfet $x1 $y0 $x2 $y1
    if {$contact eq "bottom"} {
        rect poly $x1 [expr {$y0 - 0.37}] $x2 $y0
        rect poly $x1 $y1 $x2 [expr {$y1 + 0.18}]
        set gy0 [expr {$y0 - 0.30}]
    } else {
        rect poly $x1 $y1 $x2 [expr {$y1 + 0.37}]
        rect poly $x1 [expr {$y0 - 0.18}] $x2 $y0
        set gy0 [expr {$y1 + 0.14}]
    }
    set gy1 [expr {$gy0 + 0.16}]
    rect pc [expr {$x1 + 0.07}] $gy0 [expr {$x2 - 0.07}] $gy1
    rect m1 [expr {$x1 + 0.02}] $gy0 [expr {$x2 - 0.02}] $gy1
    # m1 on a narrow finger's contacts is stretched to the minimum metal1 area (M1.d)
    set ym [expr {($y0 + $y1) / 2.0}]
    set half [expr {max(($w - 0.14) / 2.0, 0.175)}]
    foreach xc [list [expr {$x0 + 0.15}] [expr {$x2 + 0.19}]] {
        rect hvndc [expr {$xc - 0.08}] [expr {$y0 + 0.07}] [expr {$xc + 0.08}] [expr {$y1 - 0.07}]
        rect m1 [expr {$xc - 0.13}] [expr {$ym - $half}] [expr {$xc + 0.13}] [expr {$ym + $half}]
    }
    return [dict create d [expr {$x0 + 0.15}] s [expr {$x2 + 0.19}] g [expr {($x1 + $x2) / 2.0}] \
        gl [expr {$x1 + 0.02}] gr [expr {$x2 - 0.02}] gy0 $gy0 gy1 $gy1 \
        bottom $y0 top $y1 right $x3]
}

# via1 on a source or drain column, near its top or its bottom
proc column_via {x f end} {
    set bottom [dict get $f bottom]
    set top [dict get $f top]
    if {$end eq "top"} {
        set y [expr {max($top - 0.25, ($top + $bottom) / 2.0)}]
    } else {
        set y [expr {min($bottom + 0.25, ($top + $bottom) / 2.0)}]
    }
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    return $y
}

proc vwire {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc hwire {layer y x1 x2 {half 0.2}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

drc off
snap internal
load core -silent
set port_index 1

# source row: dummy, A B B A, trim units around the minor pair, A B B A, dummy
lassign $size(M1S) w1 l1 n1
lassign $size(M2S) w2 l2 n2
set wa [on_grid [expr {$w1 / $n1}]]
set wb [on_grid [expr {$w2 / $n2}]]
set row {}
lappend row [list dummy $wa $l1]
foreach kind {a b b a} {lappend row [list $kind [expr {$kind eq "a" ? $wa : $wb}] $l1]}
foreach name {M2S3 M2S1 M1SM M2SM M2S0 M2S2} {
    lassign $size($name) w l
    lappend row [list $name $w $l]
}
foreach kind {a b b a} {lappend row [list $kind [expr {$kind eq "a" ? $wa : $wb}] $l1]}
lappend row [list dummy $wa $l1]

set gap 1.0
set ring_left 0.0
set ring_bottom 0.0
set row_bottom 2.5
set x [expr {$ring_left + 2.2}]
set fingers {}
foreach item $row {
    lassign $item kind w l
    set f [finger $x $row_bottom $w $l bottom]
    dict set f kind $kind
    lappend fingers $f
    set x [expr {[dict get $f right] + $gap}]
}
set row_right [expr {$x - $gap}]
set ring_right [expr {$row_right + 2.2}]

# drain tracks of the two sinks, above the tallest finger
set track_x1 [expr {$row_bottom + max($wa, $wb) + 1.0}]
set track_x2 [expr {$track_x1 + 0.8}]

# cascode row, top-aligned, each above the drain it takes
set tallest 0
foreach name {M1C M1CM M2C M2CM M2C0 M2C1 M2C2 M2C3} {
    set tallest [expr {max($tallest, [lindex $size($name) 0])}]
}
set cascode_top [expr {$track_x2 + 1.4 + $tallest}]
set avss_bus [expr {$ring_bottom + 0.3}]
set vbn_bus [expr {$row_bottom - 0.62}]

# gate bus of the source row and avss ties
set gates {}
foreach f $fingers {
    set xs [dict get $f s]
    set xd [dict get $f d]
    if {[dict get $f kind] ne "dummy"} {
        column_via $xd $f top
    }
    set ys [column_via $xs $f bottom]
    vwire m2 $xs $ys $avss_bus
    if {[dict get $f kind] eq "dummy"} {
        vwire m2 $xd [column_via $xd $f bottom] $avss_bus
        rect m1 [expr {[dict get $f gr] - 0.3}] [dict get $f gy0] [expr {$xs + 0.13}] [expr {[dict get $f bottom] + 0.3}]
    } else {
        lappend gates [dict get $f gl] [dict get $f gr]
    }
}
set gate_left [tcl::mathfunc::min {*}$gates]
set gate_right [tcl::mathfunc::max {*}$gates]
rect m1 $gate_left [expr {$vbn_bus - 0.3}] $gate_right [expr {$row_bottom - 0.14}]
pin vbn metal1 $gate_left [expr {$vbn_bus - 0.3}] [expr {$gate_left + 0.5}] [expr {$vbn_bus + 0.1}]

# cascodes: name, the source finger below it, its gate net
set cascodes {
    M1C 1 cg
    M2C 3 cg
    M2C3 5 cg3
    M2C1 6 cg1
    M1CM 7 cgm
    M2CM 8 cgm
    M2C0 9 cg0
    M2C2 10 cg2
}
set placed {}
foreach {name index gate} $cascodes {
    lassign $size($name) w l
    set below [lindex $fingers $index]
    set xd [dict get $below d]
    set x0 [expr {$xd - $l - 0.53}]
    set f [finger $x0 [expr {$cascode_top - $w}] $w $l top]
    dict set f name $name
    dict set f gate $gate
    dict set f below $below
    lappend placed $f
}

# gate and drain tracks above the cascodes
set tracks {y1 sum cg cgm cg0 cg1 cg2 cg3}
set track_y {}
set y [expr {$cascode_top + 1.4}]
foreach net $tracks {
    dict set track_y $net $y
    set y [expr {$y + 0.8}]
}
set ring_top [expr {$y + 0.6}]

# drains of the source row to their tracks
set x1_ends {}
set x2_ends {}
foreach f $fingers {
    set kind [dict get $f kind]
    set xd [dict get $f d]
    set yd [expr {max([dict get $f top] - 0.25, ([dict get $f top] + [dict get $f bottom]) / 2.0)}]
    if {$kind eq "a"} {
        vwire m2 $xd $yd $track_x1
        via via2 $xd $track_x1
        lappend x1_ends $xd
    } elseif {$kind eq "b"} {
        vwire m2 $xd $yd $track_x2
        via via2 $xd $track_x2
        lappend x2_ends $xd
    }
}
hwire m3 $track_x1 [expr {[tcl::mathfunc::min {*}$x1_ends] - 0.2}] [expr {[tcl::mathfunc::max {*}$x1_ends] + 0.2}]
hwire m3 $track_x2 [expr {[tcl::mathfunc::min {*}$x2_ends] - 0.2}] [expr {[tcl::mathfunc::max {*}$x2_ends] + 0.2}]
set x1_left [expr {[tcl::mathfunc::min {*}$x1_ends] - 0.2}]
pin x1 metal3 $x1_left [expr {$track_x1 - 0.2}] [expr {$x1_left + 0.4}] [expr {$track_x1 + 0.2}] 0

# cascode terminals to the tracks
set track_left [expr {$ring_left + 1.0}]
set track_right [expr {$ring_right - 1.0}]
foreach f $placed {
    set name [dict get $f name]
    set xd [dict get $f d]
    set xs [dict get $f s]
    set yd [column_via $xd $f top]
    set drain [expr {$name in {M1C M1CM} ? "y1" : "sum"}]
    vwire m2 $xd $yd [dict get $track_y $drain]
    via via2 $xd [dict get $track_y $drain]
    set ys [column_via $xs $f bottom]
    set below [dict get [dict get $f below] top]
    set yb [expr {max($below - 0.25, ($below + [dict get [dict get $f below] bottom]) / 2.0)}]
    vwire m2 $xs $ys $yb

    # gate: m1 from the contact over the source column, then up in m2
    set xg [expr {$xs + 0.75}]
    set gy0 [dict get $f gy0]
    rect m1 [dict get $f gl] $gy0 [expr {$xg + 0.15}] [expr {$gy0 + 0.3}]
    via via1 $xg [expr {$gy0 + 0.15}]
    set net [dict get $f gate]
    vwire m2 $xg [expr {$gy0 + 0.15}] [dict get $track_y $net]
    via via2 $xg [dict get $track_y $net]
}
foreach net $tracks {
    hwire m3 [dict get $track_y $net] $track_left $track_right
    if {$net ne "sum"} {
        pin $net metal3 $track_left [expr {[dict get $track_y $net] - 0.2}] [expr {$track_left + 0.4}] [expr {[dict get $track_y $net] + 0.2}]
    }
}

# substrate ring and avss bus
proc ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect hvpsd $a $b $c $d
        rect hvpsc [expr {$a + 0.22}] [expr {$b + 0.22}] [expr {$c - 0.22}] [expr {$d - 0.22}]
        rect m1 [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
}
ring $ring_left $ring_bottom $ring_right $ring_top
hwire m2 $avss_bus [expr {$ring_left + 0.12}] [expr {$ring_right - 0.12}] 0.18
for {set x [expr {$ring_left + 0.5}]} {$x < $ring_right - 0.4} {set x [expr {$x + 2.0}]} {
    rect via1 $x [expr {$avss_bus - 0.1}] [expr {$x + 0.2}] [expr {$avss_bus + 0.1}]
}
pin avss metal1 [expr {$ring_left + 0.12}] [expr {$ring_bottom + 0.12}] [expr {$ring_left + 0.48}] [expr {$ring_bottom + 0.48}]

# capacitor array: A is c_f (in over csp_out), B is c_lpf (sum over lpf_end), d a dummy on avss
set plan {
    {d d d d d d}
    {d A B B A d}
    {d B A A B d}
    {d d d d d d}
}
set half [expr {$unit / 2.0 + 0.6}]
set pitch_x 16.0
set pitch_y [expr {2 * $half + 5.5}]
set array_left [expr {$ring_left - 12.0}]
set array_bottom [expr {$ring_top + 6.0}]
set columns 6
set rows 4

proc centre {column row} {
    global array_left array_bottom pitch_x pitch_y half rows
    return [list [expr {$array_left + 8.0 + $half + $column * $pitch_x}] \
                 [expr {$array_bottom + 3.0 + $half + ($rows - 1 - $row) * $pitch_y}]]
}

set n 0
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        lassign [centre $column $row] cx cy
        box values [on_grid [expr {$cx - $half}]]um [on_grid [expr {$cy - $half}]]um [on_grid [expr {$cx - $half}]]um [on_grid [expr {$cy - $half}]]um
        magic::gencell sg13g2::cap_cmim unit[incr n] w $unit l $unit
    }
}

lassign [centre 0 0] left top
lassign [centre [expr {$columns - 1}] [expr {$rows - 1}]] right bottom
set edge_left [expr {$left - $half}]
set edge_right [expr {$right + $half}]
set edge_top [expr {$top + $half}]
set edge_bottom [expr {$bottom - $half}]

# channels between rows: y of the lower edge of the gap above the given row
proc channel {row} {
    global half
    lassign [centre 0 $row] cx cy
    return [expr {$cy + $half}]
}
set ch_top [channel 1]
set ch_mid [channel 2]
set ch_bot [channel 3]

# buses: top and bottom channels carry in (m6) and csp_out (m4), the middle one sum and lpf_end
set in_strap [expr {$edge_left - 5.8}]
set csp_strap [expr {$edge_left - 8.0}]
rect m6 $in_strap [expr {$ch_top + 2.6}] [expr {$edge_right - $pitch_x}] [expr {$ch_top + 4.3}]
rect m4 $csp_strap [expr {$ch_top + 0.8}] [expr {$edge_right - $pitch_x}] [expr {$ch_top + 1.8}]
rect m6 $in_strap [expr {$ch_bot + 1.2}] [expr {$edge_right - $pitch_x}] [expr {$ch_bot + 2.9}]
rect m4 $csp_strap [expr {$ch_bot + 3.7}] [expr {$edge_right - $pitch_x}] [expr {$ch_bot + 4.7}]
rect m6 $in_strap [expr {$ch_bot + 1.2}] [expr {$in_strap + 1.9}] [expr {$ch_top + 4.3}]
rect m4 $csp_strap [expr {$ch_bot + 3.7}] [expr {$csp_strap + 1.2}] [expr {$ch_top + 1.8}]
pin in metal6 $in_strap [expr {$ch_bot + 1.2}] [expr {$in_strap + 1.9}] [expr {$ch_bot + 2.9}]
pin csp_out metal4 $csp_strap [expr {$ch_bot + 3.7}] [expr {$csp_strap + 1.2}] [expr {$ch_bot + 4.7}]
set sum_drop [expr {$edge_right + 5.0}]
rect m6 [expr {$edge_left + $pitch_x}] [expr {$ch_mid + 1.9}] [expr {$sum_drop + 1.0}] [expr {$ch_mid + 3.6}]
rect m4 [expr {$edge_left + $pitch_x}] [expr {$ch_mid + 2.2}] [expr {$edge_right + 3.4}] [expr {$ch_mid + 3.3}]
pin lpf_end metal4 [expr {$edge_right + 2.4}] [expr {$ch_mid + 2.2}] [expr {$edge_right + 3.4}] [expr {$ch_mid + 3.3}]

# each unit's plates to the buses of its channel
for {set row 1} {$row <= 2} {incr row} {
    for {set column 1} {$column <= 4} {incr column} {
        lassign [centre $column $row] cx cy
        set kind [lindex $plan $row $column]
        set up [expr {($row == 1) == ($kind eq "A")}]
        if {$up} {
            set ch [expr {$kind eq "A" ? $ch_top : $ch_mid}]
            set y_plate [expr {$cy + $half}]
        } else {
            set ch [expr {$kind eq "A" ? $ch_bot : $ch_mid}]
            set y_plate [expr {$cy - $half}]
        }
        if {$kind eq "A" && $up} {
            set m4y [expr {$ch + 1.3}]; set m6y [expr {$ch + 3.45}]
        } elseif {$kind eq "A"} {
            set m4y [expr {$ch + 4.2}]; set m6y [expr {$ch + 2.05}]
        } else {
            set m4y [expr {$ch + 2.75}]; set m6y [expr {$ch + 2.75}]
        }
        if {$up} {
            rect m5 [expr {$cx - 1.0}] [expr {$y_plate - 0.3}] [expr {$cx + 1.0}] [expr {$m4y + 0.5}]
        } else {
            rect m5 [expr {$cx - 1.0}] [expr {$m4y - 0.5}] [expr {$cx + 1.0}] [expr {$y_plate + 0.3}]
        }
        via via4 [expr {$cx - 0.4}] $m4y
        via via4 [expr {$cx + 0.4}] $m4y
        set plate [expr {$up ? $cy + $half - 0.8 : $cy - $half + 0.8}]
        rect m6 [expr {$cx - 1.5}] [expr {min($plate, $m6y) - 0.85}] [expr {$cx + 1.5}] [expr {max($plate, $m6y) + 0.85}]
    }
}

# dummy ring: every dummy's plates tied together and to an m5 ring on avss
set ring5_left [expr {$edge_left - 2.4}]
set ring5_right [expr {$edge_right + 2.4}]
set ring5_top [expr {$edge_top + 2.4}]
set ring5_bottom [expr {$edge_bottom - 2.4}]
foreach {a b c d} [list $ring5_left $ring5_bottom $ring5_right [expr {$ring5_bottom + 0.8}] \
                        $ring5_left [expr {$ring5_top - 0.8}] $ring5_right $ring5_top \
                        $ring5_left $ring5_bottom [expr {$ring5_left + 0.8}] $ring5_top \
                        [expr {$ring5_right - 0.8}] $ring5_bottom $ring5_right $ring5_top] {
    rect m5 $a $b $c $d
}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {[lindex $plan $row $column] ne "d"} continue
        lassign [centre $column $row] cx cy
        if {$row == 0} {
            rect m5 [expr {$cx - 1.0}] [expr {$cy + $half - 0.01}] [expr {$cx + 1.0}] $ring5_top
            via via5 $cx [expr {$cy + $half + 1.2}]
            rect m6 [expr {$cx - 0.85}] [expr {$cy + $half - 1.0}] [expr {$cx + 0.85}] [expr {$cy + $half + 2.05}]
        } elseif {$row == $rows - 1} {
            rect m5 [expr {$cx - 1.0}] $ring5_bottom [expr {$cx + 1.0}] [expr {$cy - $half + 0.01}]
            via via5 $cx [expr {$cy - $half - 1.2}]
            rect m6 [expr {$cx - 0.85}] [expr {$cy - $half - 2.05}] [expr {$cx + 0.85}] [expr {$cy - $half + 1.0}]
        } else {
            set side [expr {$column == 0 ? -1 : 1}]
            set edge [expr {$cx + $side * $half}]
            set ring5 [expr {$column == 0 ? $ring5_left : $ring5_right}]
            rect m5 [expr {min($edge, $ring5)}] [expr {$cy - 1.0}] [expr {max($edge, $ring5)}] [expr {$cy + 1.0}]
            via via5 [expr {$edge + $side * 1.2}] $cy
            rect m6 [expr {min($edge - $side * 1.0, $edge + $side * 2.05)}] [expr {$cy - 0.85}] \
                    [expr {max($edge - $side * 1.0, $edge + $side * 2.05)}] [expr {$cy + 0.85}]
        }
    }
}

# m5 ring down to the substrate ring of the transistors
set tie [expr {$ring_left + 3.0}]
vwire m4 $tie [expr {$ring_top - 0.3}] [expr {$ring5_bottom + 0.4}] 0.3
via via4 $tie [expr {$ring5_bottom + 0.4}]
via via3 $tie [expr {$ring_top - 0.3}]
via via2 [expr {$tie - 0.6}] [expr {$ring_top - 0.3}]
rect m3 [expr {$tie - 0.76}] [expr {$ring_top - 0.46}] [expr {$tie + 0.16}] [expr {$ring_top - 0.14}]
via via1 [expr {$tie - 1.2}] [expr {$ring_top - 0.3}]
rect m2 [expr {$tie - 1.36}] [expr {$ring_top - 0.46}] [expr {$tie - 0.44}] [expr {$ring_top - 0.14}]

# sum from the m6 bus down to its track
set sum_y [dict get $track_y sum]
via via5 [expr {$sum_drop + 0.2}] [expr {$ch_mid + 2.75}]
rect m5 [expr {$sum_drop - 0.65}] [expr {$ch_mid + 0.6}] [expr {$sum_drop + 1.05}] [expr {$ch_mid + 3.6}]
via via4 [expr {$sum_drop + 0.2}] [expr {$ch_mid + 1.0}]
vwire m4 [expr {$sum_drop + 0.2}] [expr {$ch_mid + 1.0}] $sum_y 0.3
via via3 [expr {$sum_drop + 0.2}] $sum_y
hwire m3 $sum_y $track_right [expr {$sum_drop + 0.5}]
pin sum metal3 [expr {$sum_drop - 0.2}] [expr {$sum_y - 0.2}] [expr {$sum_drop + 0.5}] [expr {$sum_y + 0.2}]

select top cell
puts "core: bounding box [box values] um"
drc on
drc check
drc catchup
drc count total
file mkdir [file dirname $out]
gds write $out
quit -noprompt
