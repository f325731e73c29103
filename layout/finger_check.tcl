source [file join [file dirname [info script]] strips.tcl]
set out [file normalize build/layout/finger]
file mkdir $out

# name, finger width and length (um), finger count
set cases {
    finger_w200 0.2 2 1
    strip_w200 0.2 2 16
    finger_w175 0.175 1 1
    strip_w175 0.175 1 16
}

foreach {name width length fingers} $cases {
    set drains [string repeat a [expr {$fingers / 2 + 1}]]
    lassign [strips::narrow_row ${name}_row $width $length $fingers $drains source] pitch last
    set block [strips::narrow_array $name [list ${name}_row] $last {{a left 0} {source right 0}}]

    lassign [dict get $block ring] left bottom right top
    set drain [dict get $block columns left 0]
    set source [dict get $block columns right 0]
    strips::pin d m3 [expr {$drain - 0.25}] [expr {$top - 1.0}] [expr {$drain + 0.25}] $top
    strips::pin s m3 [expr {$source - 0.25}] [expr {$top - 1.0}] [expr {$source + 0.25}] $top
    strips::pin vss m1 [expr {$left - 0.12}] [expr {$bottom - 0.12}] [expr {$left + 1.0}] [expr {$bottom + 0.12}]

    set root [pwd]
    cd $out
    foreach cell [list ${name}_row_device ${name}_row $name] {
        load $cell
        save $cell
    }
    gds write $name.gds
    cd $root
}
quit -noprompt
