# ----------------------------------------------------------------------
#  extract.tcl  flat extraction of the slice for simulation
# ----------------------------------------------------------------------
# Run by scripts/layout.tcl in build/layout/extract. Every device is kept
# apart here and merged afterwards, because ext2spice's own merge keeps
# the first device's junction areas and then multiplies them.

crashbackups stop
drc off

if {[catch {
    gds read ../slice.gds
    load slice
    select top cell
    expand

    extract do local
    extract no resistance
    extract all

    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice merge none
    ext2spice cthresh 0
    ext2spice -o slice_raw.spice
} message]} {
    puts "Error: $message"
    quit -noprompt
}
puts "SLICE EXTRACTED"
quit -noprompt
