#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
#  line_driver.tcl  writes spice/line_inv_N and line_buf_N.spice
# ----------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. ..]]
set folder [file join $root spice]
if {[info exists ::env(NETLIST_DIR)]} {
    set folder $::env(NETLIST_DIR)
}
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "line_driver: PDK_ROOT is not set"
    exit 1
}
set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
if {![file readable $library]} {
    puts stderr "line_driver: no cell netlist $library"
    exit 1
}
set channel [open $library]
set text [read $channel]
close $channel

set cells {inv_1 inv_2 inv_4 inv_8 buf_1 buf_2 buf_4 buf_8}

# Parallel fingers of one kit cell, merged into one instance each: the
# devices and nodes are the cell's own, so only the device count changes.
# A finger drawn drain-first and one drawn source-first are the same device.
proc merged {body} {
    set order {}
    foreach line [split $body \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8 || ![string match X* [lindex $fields 0]]} {
            continue
        }
        lassign $fields name d g s b model w l
        if {![regexp {^w=([0-9.e+]+)u$} $w -> wu] || ![regexp {^l=([0-9.e+]+)u$} $l -> lu]} {
            error "unread finger: $line"
        }
        set ends [lsort [list $d $s]]
        set key [list {*}$ends $g $b $model $wu $lu]
        if {![info exists count($key)]} {
            lappend order $key
            set count($key) 0
        }
        incr count($key)
    }
    if {[llength $order] == 0} {
        error "no fingers read"
    }
    set lines {}
    set index 0
    foreach key $order {
        lassign $key d s g b model wu lu
        set line [format "X%-2d %-8s %-8s %-8s %-4s %-28s w=%g l=%g" $index $d $g $s $b $model \
            [expr {$wu / 1e6}] [expr {$lu / 1e6}]]
        if {$count($key) > 1} {
            append line " m=$count($key) mult=$count($key)"
        }
        lappend lines $line
        incr index
    }
    return [join $lines \n]
}

# Tcl takes the whole expression's preference from its first quantifier,
# so that one is lazy too, or the body runs on to the last .ends
foreach cell $cells {
    set pattern "(?i)\\n\\.subckt sky130_fd_sc_hd__$cell (\[^\\n\]*?)\\n(.*?)\\n\\.ends"
    if {![regexp $pattern $text -> ports body]} {
        puts stderr "line_driver: no cell sky130_fd_sc_hd__$cell in $library"
        exit 1
    }
    set out [open [file join $folder line_$cell.spice] w]
    puts $out "* ----------------------------------------------------------------------
* line_$cell.spice  trim line driver, kit $cell with merged fingers
* ----------------------------------------------------------------------
* Written by scripts/gen/line_driver.tcl from the kit's sky130_fd_sc_hd
* netlist. The layout places the kit cell itself, and LVS merges its
* parallel fingers into these instances. Ports are in the kit cell's order.
.subckt line_$cell $ports
[merged $body]
.ends line_$cell"
    close $out
}
