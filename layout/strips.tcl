namespace eval strips {
    # narrow-finger rows, offsets from the contact row (um)
    variable strap_center 0.345
    variable tie_center 0.74
    variable drain_axis -0.56
    variable pair_pitch 2.6

    # wide-finger rows, offsets from the finger edge or centre (um)
    variable wide_strap 0.22
    variable wide_tie 0.65
    variable gate_bus_start 1.3
    variable gate_bus_pitch 0.6

    # bus ends and the columns beside a block
    variable bus_end 0.3
    variable column_pitch 1.5
    variable column_width 0.5
    variable well_margin 0.62
    variable ring_space 1.2
}

proc strips::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc strips::rect {layer x1 y1 x2 y2} {
    set x1 [snap $x1]
    set y1 [snap $y1]
    set x2 [snap $x2]
    set y2 [snap $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one cut centred at x y; the lower metal is widened along x and the upper one along y
proc strips::via {layer x y} {
    set below [dict get {via1 m1 via2 m2 via3 m3 via4 m4} $layer]
    set above [dict get {via1 m2 via2 m3 via3 m4 via4 m5} $layer]
    rect $below [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect $above [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vias from metal "from" up to metal "to" (numbers), with pads of minimum area on the metals between
proc strips::stack {x y from to} {
    for {set k $from} {$k < $to} {incr k} {
        via via$k $x $y
        if {$k > $from} {
            rect m$k [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
    if {$from == 1} {
        rect m1 [expr {$x - 0.23}] [expr {$y - 0.105}] [expr {$x + 0.23}] [expr {$y + 0.105}]
    }
}

proc strips::pin {name layer x1 y1 x2 y2 {port 1}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port} {
        port make
    }
}

proc strips::start {cell} {
    cellname create $cell
    edit $cell
    load $cell
    box values 0 0 0 0
}

# places a cell so that its point (x y) lands at (px py), upside down if asked
proc strips::place {cell x y px py {flip 0}} {
    set px [snap $px]
    set py [snap $py]
    box values ${px}um ${py}um ${px}um ${py}um
    if {$flip} {
        getcell $cell v child ${x}um ${y}um parent ${px}um ${py}um
    } else {
        getcell $cell child ${x}um ${y}um parent ${px}um ${py}um
    }
}

# device from the kit generator in a cell of its own; returns the contact pitch and the place of contact 0
proc strips::device {cell width length fingers options} {
    start $cell
    set parameters [dict merge [sg13g2::sg13_hv_pmos_defaults] \
        [list w $width l $length nf $fingers guard 0 doports 1] $options]
    sg13g2::sg13_hv_pmos_draw $parameters
    if {$fingers == 1} {
        findlabel D
        lassign [box values] x0 y0
        findlabel S
    } else {
        findlabel D0
        lassign [box values] x0 y0
        findlabel S1
    }
    set x1 [lindex [box values] 0]
    select top cell
    erase labels
    return [list [expr {$x1 - $x0}] $x0 $y0]
}

# row of narrow fingers with the contact row at y = 0 and contact k at x = k * pitch
# drains: a letter for each even contact, "a" to the metal1 bus below, "b" to the metal2 bus over it
# gate: "source" ties the gate strap to the well tie, "open" leaves it for the columns
# narrow_array draws the buses and ties, shared between mirrored rows
proc strips::narrow_row {cell width length fingers drains gate} {
    variable strap_center
    variable tie_center
    variable drain_axis

    # the generator rounds half the width to the 5 nm grid, so an odd width is drawn 5 nm
    # narrower and widened on its upper edge to keep the extracted width exact
    set drawn $width
    if {abs([snap [expr {$width / 2.0}]] - $width / 2.0) > 1e-6} {
        set drawn [expr {$width - 0.005}]
    }
    set device ${cell}_device
    lassign [device $device $drawn $length $fingers [list topc 1 botc 0 conn_gates 1 \
        viagate 0 viadrn 0 viasrc 0 gate_to_polycont [expr {$strap_center - $drawn / 2.0}]]] pitch x0 y0
    if {[string length $drains] != $fingers / 2 + 1} {
        error "$cell needs [expr {$fingers / 2 + 1}] drain letters"
    }

    start $cell
    place $device $x0 $y0 0 0
    set last [snap [expr {$fingers * $pitch}]]
    if {$drawn != $width} {
        rect hvpdiff 0 [expr {$drawn / 2.0}] $last [expr {$width / 2.0}]
    }

    for {set k 0} {$k <= $fingers} {incr k} {
        set x [snap [expr {$k * $pitch}]]
        if {$k % 2 == 0} {
            set kind [string index $drains [expr {$k / 2}]]
            if {$kind eq "a"} {
                rect m1 [expr {$x - 0.13}] $drain_axis [expr {$x + 0.13}] 0.08
                continue
            } elseif {$kind ne "b"} {
                error "drain $k of $cell has no bus"
            }
            set bottom $drain_axis
            set top 0.075
        } else {
            set bottom -0.135
            set top $tie_center
        }
        rect m1 [expr {$x - 0.15}] -0.23 [expr {$x + 0.15}] 0.08
        rect via1 [expr {$x - 0.1}] -0.13 [expr {$x + 0.1}] 0.07
        rect m2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
    }
    if {$gate eq "source"} {
        rect m1 0 [expr {$strap_center - 0.08}] $last $tie_center
    }
    return [list $pitch $last]
}

# well tie stripe on the line y, metal1 only or with a metal2 bus strapped on top
proc strips::tie_stripe {left right y {bus 1}} {
    rect hvnsd $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    rect hvnsc [expr {$left + 0.07}] [expr {$y - 0.08}] [expr {$right - 0.07}] [expr {$y + 0.08}]
    rect m1 $left [expr {$y - 0.12}] $right [expr {$y + 0.12}]
    if {$bus} {
        rect m2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
        rect via1 [expr {$left + 0.1}] [expr {$y - 0.1}] [expr {$right - 0.1}] [expr {$y + 0.1}]
    }
}

# tie ring on the centre line of the given box, wide enough for the thick-oxide marker's width rule
proc strips::tie_ring {diffusion contact x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $diffusion [expr {$a - 0.16}] [expr {$b - 0.16}] [expr {$c + 0.16}] [expr {$d + 0.16}]
        rect m1 [expr {$a - 0.12}] [expr {$b - 0.12}] [expr {$c + 0.12}] [expr {$d + 0.12}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect $contact [expr {$a + 0.2}] [expr {$b - 0.08}] [expr {$c - 0.2}] [expr {$d + 0.08}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $contact [expr {$a - 0.08}] [expr {$b + 0.2}] [expr {$c + 0.08}] [expr {$d - 0.2}]
    }
}

proc strips::substrate_ring {x1 y1 x2 y2} {
    tie_ring hvpsd hvpsc $x1 $y1 $x2 $y2
}

proc strips::column_x {side index last} {
    variable column_pitch
    if {$side eq "left"} {
        return [expr {-$column_pitch * ($index + 1)}]
    }
    return [expr {$last + $column_pitch * ($index + 1)}]
}

# taps a bus (layer m1 or m2, running to x = end) into the column at x, line y
proc strips::tap {layer end x y half} {
    if {$x < $end} {
        rect $layer [expr {$x - 0.15}] [expr {$y - $half}] $end [expr {$y + $half}]
    } else {
        rect $layer $end [expr {$y - $half}] [expr {$x + 0.15}] [expr {$y + $half}]
    }
    stack $x $y [string index $layer 1] 3
}

# well, metal3 columns and the substrate ring around a block
# taps: {side index layer end y half} for every bus end that meets a column
proc strips::close_block {last well_bottom well_top bottom top taps} {
    variable well_margin
    variable column_width
    variable column_pitch
    variable ring_space
    variable bus_end

    rect nwell [expr {-$bus_end - $well_margin}] $well_bottom [expr {$last + $bus_end + $well_margin}] $well_top
    set columns [dict create]
    set left [expr {-$bus_end - $well_margin}]
    set right [expr {$last + $bus_end + $well_margin}]
    foreach tap $taps {
        lassign $tap side index layer end y half
        set x [column_x $side $index $last]
        tap $layer $end $x $y $half
        dict set columns $side $index $x
        set left [expr {min($left, $x - $column_width)}]
        set right [expr {max($right, $x + $column_width)}]
    }
    set ring [list [expr {$left - $ring_space}] [expr {min($bottom, $well_bottom) - $ring_space}] \
        [expr {$right + $ring_space}] [expr {max($top, $well_top) + $ring_space}]]
    dict for {side entries} $columns {
        dict for {index x} $entries {
            rect m3 [expr {$x - $column_width / 2.0}] [lindex $ring 1] [expr {$x + $column_width / 2.0}] [lindex $ring 3]
        }
    }
    substrate_ring {*}$ring
    return [dict create columns $columns ring $ring]
}

# stack of narrow rows, mirrored in pairs so that rows share their ties and drain buses
# columns: {kind side index} with kind a, b (drain buses), source (ties) or strap (gates)
proc strips::narrow_array {cell rows last columns} {
    variable strap_center
    variable tie_center
    variable drain_axis
    variable pair_pitch
    variable bus_end
    variable well_margin

    start $cell
    set ties {}
    set drains {}
    set straps {}
    set index 0
    foreach row $rows {
        set pair [expr {$index / 2}]
        if {$index % 2 == 0} {
            set y [expr {$pair * $pair_pitch + $tie_center}]
            place $row 0 0 0 $y 1
            lappend ties [snap [expr {$y - $tie_center}]]
            lappend drains [snap [expr {$y - $drain_axis}]]
            lappend straps [snap [expr {$y - $strap_center}]]
        } else {
            set y [expr {$pair * $pair_pitch + $pair_pitch - $tie_center}]
            place $row 0 0 0 $y
            lappend ties [snap [expr {$y + $tie_center}]]
            lappend drains [snap [expr {$y + $drain_axis}]]
            lappend straps [snap [expr {$y + $strap_center}]]
        }
        incr index
    }
    set ties [lsort -real -unique $ties]
    set drains [lsort -real -unique $drains]

    set left [expr {-$bus_end}]
    set right [expr {$last + $bus_end}]
    foreach y $ties {
        tie_stripe $left $right $y
    }
    set second 0
    foreach column $columns {
        if {[lindex $column 0] eq "b"} {
            set second 1
        }
    }
    foreach y $drains {
        rect m1 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
        if {$second} {
            rect m2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
        }
    }

    set taps {}
    foreach column $columns {
        lassign $column kind side index
        set end [expr {$side eq "left" ? $left : $right}]
        switch $kind {
            a {set lines $drains; set layer m1; set half 0.15}
            b {set lines $drains; set layer m2; set half 0.15}
            source {set lines $ties; set layer m2; set half 0.15}
            strap {
                set lines $straps
                set layer m1
                set half 0.08
                set end [expr {$side eq "left" ? 0.5 : $last - 0.5}]
            }
        }
        foreach y $lines {
            lappend taps [list $side $index $layer $end $y $half]
        }
    }
    set bottom [expr {min([lindex $ties 0], [lindex $drains 0]) - 0.15 - $well_margin}]
    set top [expr {max([lindex $ties end], [lindex $drains end]) + 0.15 + $well_margin}]
    set block [close_block $last $bottom $top $bottom $top $taps]
    dict set block ties $ties
    dict set block drains $drains
    return $block
}

# row of wide fingers with the finger centres on y = 0 and contact k at x = k * pitch, its buses
# below, the well tie above the gates and the gate buses above the tie
# contacts: a letter for each contact, "a" to the metal1 bus and "b" to the metal2 bus below,
# "g" up to the gate strap, "c" up to the first gate bus
# gates: "strap" for one gate strap, else the bus index of each finger
# skip: gate bus indices left undrawn; a bus with no contact is left out too, so no metal floats
proc strips::wide_row {cell width length fingers contacts gates {buses 0} {skip {}}} {
    variable wide_strap
    variable wide_tie
    variable gate_bus_start
    variable gate_bus_pitch
    variable bus_end

    set strap [expr {$gates eq "strap"}]
    set device ${cell}_device
    lassign [device $device $width $length $fingers [list topc 1 botc 0 conn_gates $strap \
        viagate 0 viadrn 0 viasrc 0 gate_to_polycont $wide_strap]] pitch x0 y0
    if {[string length $contacts] != $fingers + 1} {
        error "$cell needs [expr {$fingers + 1}] contact letters"
    }

    start $cell
    set half [expr {$width / 2.0}]
    place $device $x0 $y0 0 0
    set last [snap [expr {$fingers * $pitch}]]
    set left [expr {-$bus_end}]
    set right [expr {$last + $bus_end}]
    set edge [expr {$half - 0.07}]
    set drain_bus [expr {-$half - 0.5}]
    set source_bus [expr {-$half - 1.1}]
    set gate_line [expr {$half + $wide_strap}]
    set tie_line [expr {$half + $wide_tie}]

    for {set k 0} {$k <= $fingers} {incr k} {
        set x [snap [expr {$k * $pitch}]]
        set kind [string index $contacts $k]
        if {$kind eq "a"} {
            rect m1 [expr {$x - 0.13}] $drain_bus [expr {$x + 0.13}] [expr {-$edge}]
        } elseif {$kind eq "b" || $kind eq "c"} {
            rect via1 [expr {$x - 0.1}] [expr {0.05 - $edge}] [expr {$x + 0.1}] [expr {$edge - 0.05}]
            if {$kind eq "b"} {
                rect m2 [expr {$x - 0.15}] $source_bus [expr {$x + 0.15}] $edge
            } else {
                set top [expr {$half + $gate_bus_start + 0.15}]
                rect m2 [expr {$x - 0.15}] [expr {-$edge}] [expr {$x + 0.15}] $top
            }
        } elseif {$kind eq "g" && $strap} {
            rect m1 [expr {$x - 0.13}] $edge [expr {$x + 0.13}] $gate_line
        } else {
            error "contact $k of $cell has no bus"
        }
    }
    if {[string first a $contacts] >= 0} {
        rect m1 $left [expr {$drain_bus - 0.15}] $right [expr {$drain_bus + 0.15}]
    }
    if {[string first b $contacts] >= 0} {
        rect m2 $left [expr {$source_bus - 0.15}] $right [expr {$source_bus + 0.15}]
    }
    tie_stripe $left $right $tie_line 0

    set lines {}
    for {set j 0} {$j < $buses} {incr j} {
        set y [expr {$tie_line + $gate_bus_start - $wide_tie + $j * $gate_bus_pitch}]
        if {$j ni $skip} {
            rect m2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
        }
        lappend lines $y
    }
    if {!$strap} {
        for {set k 0} {$k < $fingers} {incr k} {
            set x [snap [expr {($k + 0.5) * $pitch}]]
            set y [lindex $lines [lindex $gates $k]]
            stack $x $gate_line 1 3
            rect m3 [expr {$x - 0.15}] $gate_line [expr {$x + 0.15}] [expr {$y + 0.15}]
            via via2 $x $y
        }
    }
    return [dict create cell $cell pitch $pitch last $last drain $drain_bus source $source_bus \
        gate $gate_line tie $tie_line buses $lines \
        bottom [expr {-$half}] top [expr {$tie_line + 0.15}]]
}

# block of one wide row
# columns: {kind side index} with kind a, b, tie, strap or a gate bus index
proc strips::wide_block {cell row columns} {
    variable bus_end
    variable well_margin

    set last [dict get $row last]
    start $cell
    place [dict get $row cell] 0 0 0 0
    set taps {}
    foreach column $columns {
        lassign $column kind side index
        set end [expr {$side eq "left" ? -$bus_end : $last + $bus_end}]
        switch $kind {
            a {set layer m1; set y [dict get $row drain]; set half 0.15}
            b {set layer m2; set y [dict get $row source]; set half 0.15}
            tie {set layer m1; set y [dict get $row tie]; set half 0.12}
            strap {
                set layer m1
                set y [dict get $row gate]
                set half 0.08
                set end [expr {$side eq "left" ? 0.3 : $last - 0.3}]
            }
            default {set layer m2; set y [lindex [dict get $row buses] $kind]; set half 0.15}
        }
        lappend taps [list $side $index $layer $end $y $half]
    }
    set well_bottom [expr {[dict get $row bottom] - $well_margin}]
    set well_top [expr {[dict get $row top] + $well_margin}]
    set bottom [expr {[dict get $row source] - 0.15}]
    set top $well_top
    if {[llength [dict get $row buses]] > 0} {
        set top [expr {max($top, [lindex [dict get $row buses] end] + 0.15)}]
    }
    return [close_block $last $well_bottom $well_top $bottom $top $taps]
}
