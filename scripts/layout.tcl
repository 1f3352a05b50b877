#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
#  layout.tcl  draws and extracts the comparator slice in Magic
# ----------------------------------------------------------------------

set root    [file normalize [file join [file dirname [info script]] ..]]
set out_dir [file join $root build layout]
set script  [file join $root layout slice.tcl]
set extract [file join $root layout extract.tcl]
set target  [file join $out_dir slice.gds]
set netlist_file [file join $out_dir slice_extracted.spice]
set schematic    [file join $root spice slice.spice]

source [file join $root scripts lib netlist.tcl]

# Nets that benches probe or search by name, besides the ports
set inner_nets {inp inn inps inns x y level xsa_p xsa_q xsa_s xsa_t
    bx0 bx1 bx2 bx3 bx4 by0 by1 by2 by3 by4 kx0 kx1 kx2 kx3 kx4 ky0 ky1 ky2 ky3 ky4 ux uy}

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "layout: PDK_ROOT is not set"
    exit 1
}
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
foreach needed [list $script $extract $schematic $rcfile] {
    if {![file readable $needed]} {
        puts stderr "layout: missing $needed"
        exit 1
    }
}

file mkdir $out_dir
foreach old [glob -nocomplain -directory $out_dir *] {
    file delete -force $old
}

# Magic exits 0 after most script errors, so each script prints a last
# line of its own and the log is searched for it and for Tcl errors.
proc magic_run {folder script marker} {
    global rcfile root
    set log [file join $folder magic.log]
    set command [list magic -dnull -noconsole -rcfile $rcfile $script]
    cd $folder
    set status [catch {exec {*}$command < /dev/null >& $log} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    set name [file join {*}[lrange [file split $script] [llength [file split $root]] end]]
    set failed [regexp -line {^(Error|.*[Ee]rror while reading|.*invalid command name).*$} $text problem]
    if {$status || $failed || ![string match "*$marker*" $text]} {
        puts stderr [join [lrange [split $text \n] end-30 end] \n]
        if {$failed} {
            puts stderr "layout: $problem"
        }
        puts stderr "layout: Magic failed on $name; see $log"
        exit 1
    }
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ======================================================================
#  Drawing
# ======================================================================

magic_run $out_dir $script "SLICE WRITTEN"
if {![file exists $target] || [file size $target] == 0} {
    puts stderr "layout: $target was not written"
    exit 1
}
puts "layout: wrote [file join build layout slice.gds]"

# ======================================================================
#  Extraction for simulation
# ======================================================================

set folder [file join $out_dir extract]
file mkdir $folder
magic_run $folder $extract "SLICE EXTRACTED"
set raw [file join $folder slice_raw.spice]
if {![file exists $raw]} {
    puts stderr "layout: Magic wrote no [file join build layout extract slice_raw.spice]"
    exit 1
}

if {[catch {
    set extracted [netlist::subckt [read_file $raw]]
    if {[dict get $extracted name] ne "slice"} {
        error "the extracted subcircuit is [dict get $extracted name], not slice"
    }
    set found {}
    foreach line [netlist::lines [read_file $schematic]] {
        if {[regexp -nocase {^\.subckt\s+slice\s+(.*)$} $line -> ports]} {
            set found [regexp -all -inline {\S+} $ports]
        }
    }
    if {[llength $found] == 0} {
        error "no .subckt slice in $schematic"
    }
    set ports $found

    set merged [netlist::merge [dict get $extracted body]]
    set nets [netlist::nets $merged]
    foreach net [concat $ports $inner_nets] {
        if {$net ni $nets} {
            error "net $net has no label in the extracted slice"
        }
    }
    set raw_count [llength [lsearch -all -regexp [dict get $extracted body] {^[Xx]}]]
    set count [netlist::device_count $merged]
    if {$count != $raw_count} {
        error "merging turned $raw_count devices into $count"
    }
    set title [list "slice, extracted by Magic from build/layout/slice.gds (capacitance only)" \
        "Written by scripts/layout.tcl: parallel transistors merged, m = mult = count"]
    set out [open $netlist_file w]
    puts -nonewline $out [netlist::write slice $ports $merged $title]
    close $out
} message]} {
    puts stderr "layout: $message"
    exit 1
}
puts [format "layout: wrote %s, %d devices in %d instances, %d capacitors" \
    [file join build layout slice_extracted.spice] $count \
    [expr {[llength [dict get $merged devices]] + [llength [dict get $merged others]]}] \
    [llength [dict get $merged capacitors]]]
