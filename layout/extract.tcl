crashbackups stop
drc off
set gds [file normalize build/layout/elkora_core.gds]
set out [file normalize build/layout/extract]
file mkdir $out
cd $out

# Magic merges parallel fingers only within one cell, so the core is flattened first.
if {[catch {
    gds read $gds
    load elkora_core
    flatten elkora_core_flat
    load elkora_core_flat
    select top cell

    extract do local
    extract no resistance
    extract all

    ext2spice lvs
    ext2spice cthresh 0
    ext2spice merge conservative
    ext2spice -o elkora_core_flat.spice
} problem]} {
    puts "Error: $problem"
}
quit -noprompt
