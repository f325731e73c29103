source [file join [file dirname [info script]] strips.tcl]
set out [file normalize build/layout]
file mkdir $out

# sizes from spice/elkora_core.sp (um); narrow fingers are 0.175 by 1
set narrow_width 0.175
set narrow_length 1
set m3_fingers 16000
set m3_rows 64
set m8_fingers 8000
set m8_rows 32
set m6_fingers 100
set m7_fingers 800
set m67_rows 6
set m4_fingers 100
set m4_rows 2
set m8c_size {4 1}
set diode_size {1 20}
set wide_width 10
set wide_length 1
set m5a_fingers 84
set m5b_fingers 86
set trim_fingers {2 4 8 16 32}
set dummies 2
set companion_length 0.5
set companion_widths {1.3 2.6 2.6 2.6 2.6}
set companion_fingers {1 1 2 4 8}
set replica_size {1 20}
set mld_fingers 2
set mlb_fingers 4
set mlr_fingers 5
set leak_well_size {52 40}
set leak_cap_size 21
set vreg_kick_size 30
set vref_kick_size 9

# gate buses above the output stack
set buses {vbot vss trim_n0 trim_n1 trim_n2 trim_n3 trim_n4}

proc rows_of {fingers rows} {
    if {$fingers % $rows != 0 || ($fingers / $rows) % 2 != 0} {
        error "$fingers fingers do not fill $rows rows of an even finger count"
    }
    return [expr {$fingers / $rows}]
}

# count places out of total, spread evenly and symmetric about the centre
proc spread {count total} {
    set places {}
    for {set i 0} {$i < $count} {incr i} {
        lappend places [expr {int(($i + 0.5) * $total / $count)}]
    }
    return $places
}

# mirror-symmetric order of the groups {name count ...}; at most one odd group, which takes the centre
proc centroid_order {groups} {
    set total 0
    set centre ""
    set halves {}
    foreach {name count} $groups {
        incr total $count
        if {$count % 2} {
            if {$centre ne ""} {
                error "$centre and $name both have an odd count"
            }
            set centre $name
        }
        lappend halves $name [expr {$count / 2}]
    }
    set size [expr {$total / 2}]
    set half {}
    set placed [dict create]
    for {set p 0} {$p < $size} {incr p} {
        set best ""
        set deficit -1e9
        foreach {name count} $halves {
            set have [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
            if {$have >= $count} {
                continue
            }
            set want [expr {($p + 1.0) * $count / $size - $have}]
            if {$want > $deficit} {
                set deficit $want
                set best $name
            }
        }
        dict incr placed $best
        lappend half $best
    }
    set order $half
    if {$centre ne ""} {
        lappend order $centre
    }
    return [concat $order [lreverse $half]]
}

# pre-regulator and line regulator arrays, one row cell for both when the rows match
set m3_row [rows_of $m3_fingers $m3_rows]
set m8_row [rows_of $m8_fingers $m8_rows]
lassign [strips::narrow_row narrow_$m3_row $narrow_width $narrow_length $m3_row \
    [string repeat a [expr {$m3_row / 2 + 1}]] source] pitch m3_last
if {$m8_row != $m3_row} {
    strips::narrow_row narrow_$m8_row $narrow_width $narrow_length $m8_row \
        [string repeat a [expr {$m8_row / 2 + 1}]] source
}
set m8_last [strips::snap [expr {$m8_row * $pitch}]]
set m3 [strips::narrow_array m3_block [lrepeat $m3_rows narrow_$m3_row] $m3_last \
    {{a left 0} {source right 0}}]
set m8 [strips::narrow_array m8_block [lrepeat $m8_rows narrow_$m8_row] $m8_last \
    {{source left 0} {a right 0}}]

# m6 interdigitated with m7: m6 takes whole drain contacts, spread over the rows and along each row
set m67_row [rows_of [expr {$m6_fingers + $m7_fingers}] $m67_rows]
set contacts [expr {$m67_row / 2 + 1}]
set m6_contacts [expr {$m6_fingers / 2}]
set rows {}
set given 0
for {set r 0} {$r < $m67_rows} {incr r} {
    set share [expr {int(round(($r + 1.0) * $m6_contacts / $m67_rows)) - $given}]
    set given [expr {$given + $share}]
    set drains [lrepeat $contacts a]
    foreach place [spread $share [expr {$contacts - 2}]] {
        lset drains [expr {$place + 1}] b
    }
    strips::narrow_row m67_row$r $narrow_width $narrow_length $m67_row [join $drains ""] open
    lappend rows m67_row$r
}
set m67_last [strips::snap [expr {$m67_row * $pitch}]]
set m67 [strips::narrow_array m67_block $rows $m67_last \
    {{a left 0} {source left 1} {b right 0} {strap right 0}}]

set m4_row [rows_of $m4_fingers $m4_rows]
strips::narrow_row m4_row $narrow_width $narrow_length $m4_row [string repeat a [expr {$m4_row / 2 + 1}]] open
set m4_last [strips::snap [expr {$m4_row * $pitch}]]
set m4 [strips::narrow_array m4_block [lrepeat $m4_rows m4_row] $m4_last \
    {{source left 0} {strap left 1} {a right 0}}]

# single wide devices
set row [strips::wide_row m8c_row {*}$m8c_size 1 ab strap]
set m8c [strips::wide_block m8c_block $row {{b left 0} {tie left 0} {a right 0} {strap right 1}}]
set row [strips::wide_row diode_row {*}$diode_size 1 ab strap]
set md1 [strips::wide_block md1_block $row {{a left 0} {strap left 0} {b right 0} {tie right 0}}]
set md2 [strips::wide_block md2_block $row {{a left 0} {strap left 0} {b right 0} {tie right 0}}]

# output stack: m5a with its dummies, m5b and the trim units common-centroid in one well
# every dummy has drain, source and gate on one net, so that LVS drops it
set count [expr {$m5a_fingers + 2 * $dummies}]
set contacts ""
for {set k 0} {$k <= $count} {incr k} {
    if {$k <= $dummies || $k >= $count - $dummies || $k % 2 == 0} {
        append contacts a
    } else {
        append contacts b
    }
}
set m5a_row [strips::wide_row m5a_row $wide_width $wide_length $count $contacts strap]
set m5a [strips::wide_block m5a_block $m5a_row {{b left 0} {tie left 0} {a right 0} {strap right 0}}]

set groups [list vss $m5b_fingers]
foreach fingers $trim_fingers k {0 1 2 3 4} {
    lappend groups trim_n$k $fingers
}
set order [centroid_order $groups]
set active [llength $order]
set count [expr {$active + 2 * $dummies}]
# active fingers alternate from a source contact; each end's dummies take the net of the contact beside them
set right [expr {$active % 2 ? "a" : "b"}]
set contacts ""
for {set k 0} {$k <= $count} {incr k} {
    if {$k <= $dummies} {
        append contacts b
    } elseif {$k >= $count - $dummies} {
        append contacts $right
    } else {
        append contacts [expr {($k - $dummies) % 2 ? "a" : "b"}]
    }
}
set gates [lrepeat $dummies [lsearch $buses vbot]]
foreach name $order {
    lappend gates [lsearch $buses $name]
}
lappend gates {*}[lrepeat $dummies [lsearch $buses [expr {$right eq "a" ? "vss" : "vbot"}]]]
set m5b_row [strips::wide_row m5b_row $wide_width $wide_length $count $contacts $gates [llength $buses]]
set m5b [strips::wide_block m5b_block $m5b_row {{b left 0} {tie left 0} {0 left 0} {a right 0} {1 right 0}}]

# gidl companions in a well on vreg, their gate buses in line with those of m5b
set gates {}
foreach fingers [lrange $companion_fingers 1 end] k {1 2 3 4} {
    lappend gates {*}[lrepeat $fingers [lsearch $buses trim_n$k]]
}
set count [llength $gates]
set mq_row [strips::wide_row mq_row [lindex $companion_widths 1] $companion_length $count \
    [string repeat a [expr {$count + 1}]] $gates [llength $buses] [lsearch $buses vss]]
set mq [strips::wide_block mq_block $mq_row {{a left 0} {0 left 0} {tie right 0}}]
set mq0_row [strips::wide_row mq0_row [lindex $companion_widths 0] $companion_length 1 aa \
    [lsearch $buses trim_n0] [llength $buses] [lsearch $buses vss]]
set mq0 [strips::wide_block mq0_block $mq0_row {{a left 0} {0 left 0} {tie right 0}}]

# well leakage replica: mld between two parts of mlr, then mlb, all fingers 1 by 20 um
proc drain_letters {owners letters} {
    set contacts ""
    for {set k 0} {$k <= [llength $owners]} {incr k} {
        if {$k % 2} {
            append contacts b
            continue
        }
        set left [lindex $owners [expr {max($k - 1, 0)}]]
        set right [lindex $owners [expr {min($k, [llength $owners] - 1)}]]
        if {$left ne $right} {
            error "drain $k is shared by $left and $right"
        }
        append contacts [dict get $letters $left]
    }
    return $contacts
}
# mld must start on a source contact, so the part of mlr on its left has an odd finger count
set mlr_left [expr {($mlr_fingers + 1) / 2}]
if {$mlr_left % 2 == 0} {
    incr mlr_left -1
}
set owners [concat [lrepeat $mlr_left mlr] [lrepeat $mld_fingers mld] [lrepeat [expr {$mlr_fingers - $mlr_left}] mlr]]
set mlr_row [strips::wide_row mlr_row {*}$replica_size [llength $owners] [drain_letters $owners {mlr c mld g}] strap 1]
set mlr [strips::wide_block mlr_block $mlr_row {{0 left 0} {b right 0} {tie right 0} {strap right 1}}]
set owners [lrepeat $mlb_fingers mlb]
set mlb_row [strips::wide_row mlb_row {*}$replica_size $mlb_fingers [drain_letters $owners {mlb a}] strap]
set mlb [strips::wide_block mlb_block $mlb_row {{strap left 0} {a right 0} {b right 1} {tie right 1}}]

# dummy well on node leak, with its tie ring inside and the substrate ring outside
proc leak_well {cell width height} {
    strips::start $cell
    set inset [expr {$strips::well_margin + 0.16}]
    strips::rect nwell 0 0 $width $height
    strips::tie_ring hvnsd hvnsc $inset $inset [expr {$width - $inset}] [expr {$height - $inset}]
    set space [expr {$strips::ring_space + 0.5}]
    set ring [list -$space -$space [expr {$width + $space}] [expr {$height + $space}]]
    strips::substrate_ring {*}$ring
    return [dict create ring $ring tie $inset columns {}]
}
set leak [leak_well leak_block {*}$leak_well_size]

# places a block so that its ring's lower left corner lands at (left, bottom); returns its origin
proc put {cell block left bottom} {
    lassign [dict get $block ring] x1 y1
    set origin [list [strips::snap [expr {$left - $x1}]] [strips::snap [expr {$bottom - $y1}]]]
    strips::place $cell 0 0 {*}$origin
    return $origin
}

proc ring {block origin} {
    lassign [dict get $block ring] x1 y1 x2 y2
    lassign $origin x y
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

proc column {block origin side index} {
    return [strips::snap [expr {[dict get $block columns $side $index] + [lindex $origin 0]}]]
}

# metal1 over the facing sides of two rings, which are a gap apart, along their common length
proc bridge {first second} {
    lassign $first a1 b1 c1 d1
    lassign $second a2 b2 c2 d2
    if {abs($a2 - $c1) < 1.0} {
        strips::rect m1 [expr {$c1 - 0.12}] [expr {max($b1, $b2)}] [expr {$a2 + 0.12}] [expr {min($d1, $d2)}]
    } else {
        strips::rect m1 [expr {max($a1, $a2)}] [expr {$d1 - 0.12}] [expr {min($c1, $c2)}] [expr {$b2 + 0.12}]
    }
}

proc wire {layer x1 y1 x2 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    strips::rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# metal4 between two metal3 columns at height y
proc strap {y x1 x2} {
    wire m4 $x1 $y $x2 $y
    strips::via via3 $x1 $y
    strips::via via3 $x2 $y
}

proc top_via {x y} {
    strips::rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    strips::rect m6 [expr {$x - 0.63}] [expr {$y - 0.63}] [expr {$x + 0.63}] [expr {$y + 0.63}]
}

proc capacitor {cell size} {
    strips::start $cell
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $size l $size]]
    select top cell
    erase labels
}

capacitor leak_cap $leak_cap_size
capacitor vreg_kick_cap $vreg_kick_size
capacitor vref_kick_cap $vref_kick_size

strips::start elkora_core
set gap 0.6

# places blocks left to right from x = 0 with their ring bottoms at the given heights
proc row_of_blocks {names bottoms} {
    global gap origin box
    set left 0
    foreach name $names bottom $bottoms {
        upvar #0 $name block
        set origin($name) [put ${name}_block $block $left $bottom]
        set box($name) [ring $block $origin($name)]
        set left [expr {[lindex $box($name) 2] + $gap}]
    }
}

proc band_top {names} {
    global box
    set top -1e9
    foreach name $names {
        set top [expr {max($top, [lindex $box($name) 3])}]
    }
    return $top
}

# replica band at the bottom
row_of_blocks {mlr mlb} {0 0}
set replica_top [band_top {mlr mlb}]

# output stack band, fingers aligned at their upper edge so that the gate buses line up
set names {m5a m5b mq mq0}
set halves [list [expr {$wide_width / 2.0}] [expr {$wide_width / 2.0}] \
    [expr {[lindex $companion_widths 1] / 2.0}] [expr {[lindex $companion_widths 0] / 2.0}]]
set finger_top 0
foreach name $names half $halves {
    set finger_top [expr {max($finger_top, $half - [lindex [dict get [set $name] ring] 1])}]
}
set bottoms {}
foreach name $names half $halves {
    lappend bottoms [expr {$replica_top + $gap + $finger_top - $half + [lindex [dict get [set $name] ring] 1]}]
}
row_of_blocks $names $bottoms
set stack_top [band_top $names]

# bias band
set bias_bottom [expr {$stack_top + $gap}]
row_of_blocks {m67 m4 m8c md2 md1} [lrepeat 5 $bias_bottom]
set bias_top [band_top {m67 m4 m8c md2 md1}]

# line regulator, then the pre-regulator on top
row_of_blocks m8 [expr {$bias_top + $gap}]
row_of_blocks m3 [expr {[lindex $box(m8) 3] + $gap}]

# substrate rings joined into one vss net
foreach {first second} {mlr mlb m5a m5b m5b mq mq mq0 m67 m4 m4 m8c m8c md2 md2 md1 \
    m8 m3 m67 m8 mlr m5a m5b m67} {
    bridge $box($first) $box($second)
}

# vreg down the left side of both arrays
set x [column $m8 $origin(m8) left 0]
if {$x != [column $m3 $origin(m3) left 0]} {
    error "the vreg columns of m3 and m8 are not in line"
}
wire m3 $x [lindex $box(m8) 3] $x [lindex $box(m3) 1] 0.5

# bias band: vref, nodea, gate, vd1 and vcas8
set y [expr {$bias_bottom + 0.7}]
set x1 [column $m67 $origin(m67) left 0]
set x2 [column $m8c $origin(m8c) right 1]
wire m4 $x1 $y $x2 $y
foreach x [list $x1 [column $m4 $origin(m4) left 1] $x2] {
    strips::via via3 $x $y
}
set vref_pin [list $x1 $y]

# vref down to m5a and the replica's mlr, one column in line through both bands
set y [expr {[lindex $box(m5a) 3] - 1.0}]
set x0 [column $m5a $origin(m5a) left 0]
if {$x0 != [column $mlr $origin(mlr) left 0]} {
    error "the vref columns of m5a and mlr are not in line"
}
wire m3 $x0 [lindex $box(mlr) 3] $x0 [lindex $box(m5a) 1] 0.5
wire m3 $x1 $bias_bottom $x1 [expr {$y - 0.2}] 0.5
strap $y $x0 $x1

set y [expr {$bias_bottom + 1.7}]
set x1 [column $m67 $origin(m67) left 1]
set x2 [column $m8c $origin(m8c) right 0]
strap $y $x1 $x2

set y [expr {$bias_bottom + 3.7}]
set x1 [column $m67 $origin(m67) right 0]
set x2 [column $m4 $origin(m4) left 0]
strap $y $x1 $x2

set y [expr {$bias_bottom + 3.0}]
set x1 [column $md2 $origin(md2) right 0]
set x2 [column $md1 $origin(md1) left 0]
strap $y $x1 $x2

set y [expr {[lindex $box(m8c) 3] - 0.8}]
set x1 [column $m8c $origin(m8c) left 0]
set x2 [column $m8 $origin(m8) right 0]
wire m3 $x2 [lindex $box(m8) 1] $x2 [expr {$y - 0.2}] 0.5
strap $y $x1 $x2

# gate buses carried from m5b through the companions and out to the trim pins
set ends {}
foreach {name row} [list m5b $m5b_row mq $mq_row mq0 $mq0_row] {
    set x [lindex $origin($name) 0]
    lappend ends [expr {$x - $strips::bus_end}] [expr {$x + [dict get $row last] + $strips::bus_end}]
}
set pin_x [expr {[lindex $box(mq0) 2] + 1.5}]
lappend ends $pin_x
set y0 [lindex $origin(m5b) 1]
foreach index {0 2 3 4 5 6} {
    set y [expr {$y0 + [lindex [dict get $m5b_row buses] $index]}]
    set last [expr {$index == 0 ? 4 : 6}]
    for {set k 1} {$k < $last} {incr k 2} {
        strips::rect m2 [lindex $ends $k] [expr {$y - 0.15}] [lindex $ends [expr {$k + 1}]] [expr {$y + 0.15}]
    }
    set bus_y([lindex $buses $index]) $y
}

# vreg from the left column across the line regulator, down the right side to the diode,
# the companions and the replica
set spine [expr {$pin_x + 1.5}]
set y [expr {[lindex $box(m8) 1] + 1.4}]
set x1 [column $m8 $origin(m8) left 0]
wire m4 $x1 $y $spine $y
strips::via via3 $x1 $y
foreach name {md1 mq mq0} {
    set x [column [set $name] $origin($name) right 0]
    wire m3 $x [lindex $box($name) 3] $x [expr {$y + 0.2}] 0.5
    strips::via via3 $x $y
}
set y_spine $y
set y [expr {[lindex $box(mlr) 1] + 2.0}]
wire m3 $spine $y $spine $y_spine 0.5
strips::via via3 $spine $y_spine
strips::via via3 $spine $y
set x1 [column $mlr $origin(mlr) right 0]
wire m4 $x1 $y $spine $y
strips::via via3 $x1 $y
strips::via via3 [column $mlb $origin(mlb) right 1] $y

# vbot: m5a to m5b, and down to mlb
set y [expr {[lindex $box(m5a) 1] + 3.0}]
set x1 [column $m5a $origin(m5a) right 0]
set x2 [column $m5b $origin(m5b) left 0]
strap $y $x1 $x2
set y [expr {[lindex $box(mlb) 1] + 3.0}]
set x2 [column $mlb $origin(mlb) right 0]
wire m3 $x1 [lindex $box(m5a) 1] $x1 [expr {$y - 0.2}] 0.5
strap $y $x1 $x2

# dummy well beside the line regulator, clear of the vreg trunk below it
set leak_spine [expr {$spine + 1.5}]
set left [expr {$leak_spine + 1.0 - [lindex [dict get $leak ring] 0]}]
set bottom [expr {$y_spine + 1.0}]
set origin(leak) [list [strips::snap $left] [strips::snap $bottom]]
strips::place leak_block 0 0 {*}$origin(leak)
set box(leak) [ring $leak $origin(leak)]

# leak: the replica's gates, the dummy well's tie and the cap's bottom plate
set y [expr {[lindex $box(mlr) 1] + 4.0}]
set x1 [column $mlr $origin(mlr) right 1]
wire m4 $x1 $y $leak_spine $y
strips::via via3 $x1 $y
strips::via via3 [column $mlb $origin(mlb) left 0] $y
strips::via via3 $leak_spine $y
lassign $origin(leak) x0 y0
set tie [dict get $leak tie]
set y1 [expr {$y0 + $tie + 2.0}]
wire m3 $leak_spine $y $leak_spine $y1 0.5
strips::via via3 $leak_spine $y1
set x2 [expr {$x0 + $tie}]
wire m4 $leak_spine $y1 $x2 $y1
strips::stack $x2 $y1 1 4

# leak cap over the dummy well: bottom plate on leak, top plate to vdda
set x [strips::snap [expr {$x0 + [lindex $leak_well_size 0] / 2.0}]]
set y [strips::snap [expr {$y0 + [lindex $leak_well_size 1] / 2.0}]]
strips::place leak_cap 0 0 $x $y
wire m4 $x2 $y1 $x $y1
wire m4 $x $y1 $x $y
strips::via via4 $x $y
set x2 [column $m3 $origin(m3) right 0]
set y2 [expr {[lindex $box(m3) 3] - 3.0}]
wire m6 $x $y $x $y2 2
wire m6 $x $y2 $x2 $y2 2
top_via $x2 $y2
strips::stack $x2 $y2 3 5
set vdda_x $x2
set vdda_y $y2

# kick caps from vdda, bottom plates on vreg over the pre-regulator and on vref over the bias band
set x1 [column $m3 $origin(m3) left 0]
set half [expr {$vreg_kick_size / 2.0 + 0.6}]
set x [strips::snap [expr {$x1 + $half + 4.0}]]
set y [strips::snap [expr {[lindex $box(m3) 1] + $half + 4.0}]]
strips::place vreg_kick_cap 0 0 $x $y
wire m4 $x1 $y $x $y
strips::via via3 $x1 $y
strips::via via4 $x $y
wire m6 $x $y $x $vdda_y 2

set x1 [column $m67 $origin(m67) left 0]
set half [expr {$vref_kick_size / 2.0 + 0.6}]
set x [strips::snap [expr {$x1 + $half + 1.0}]]
set y [strips::snap [expr {$bias_bottom + $half}]]
strips::place vref_kick_cap 0 0 $x $y
strips::via via4 $x [expr {$bias_bottom + 0.7}]
wire m6 $x $y $x $vdda_y 2
wire m6 $x $vdda_y $vdda_x $vdda_y 2

# vss columns down to their rings
foreach {name block} [list m4 $m4 md2 $md2 m5b $m5b] {
    set side [expr {$name eq "md2" ? "left" : "right"}]
    strips::stack [column $block $origin($name) $side 0] [lindex $box($name) 1] 1 3
}

# ports, in the order of the schematic
set x [column $m3 $origin(m3) right 0]
set y [lindex $box(m3) 3]
strips::pin vdda m3 [expr {$x - 0.25}] [expr {$y - 1.0}] [expr {$x + 0.25}] $y
lassign $box(mlr) x y
strips::pin vss m1 [expr {$x - 0.12}] [expr {$y - 0.12}] [expr {$x + 1.0}] [expr {$y + 0.12}]
lassign $vref_pin x y
strips::pin vref m4 $x [expr {$y - 0.2}] [expr {$x + 1.0}] [expr {$y + 0.2}]
foreach k {4 3 2 1 0} {
    set y $bus_y(trim_n$k)
    strips::pin trim_n$k m2 [expr {$pin_x - 1.0}] [expr {$y - 0.15}] $pin_x [expr {$y + 0.15}]
}

# inner nets named as in the schematic, on their columns
foreach {net block name side index} [list vreg $m8 m8 left 0 vcas8 $m8 m8 right 0 nodea $m67 m67 left 1 \
    gate $m67 m67 right 0 vd1 $md1 md1 left 0 vbot $m5b m5b left 0 leak $mlb mlb left 0] {
    set x [column $block $origin($name) $side $index]
    set y [expr {([lindex $box($name) 1] + [lindex $box($name) 3]) / 2.0}]
    strips::pin $net m3 [expr {$x - 0.25}] [expr {$y - 0.5}] [expr {$x + 0.25}] [expr {$y + 0.5}] 0
}

# write out
set root [pwd]
cd $out
foreach cell [cellname list allcells] {
    if {$cell ne "(UNNAMED)"} {
        load $cell
        save $cell
    }
}
load elkora_core
gds write elkora_core.gds
cd $root
quit -noprompt
