#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
#  pending.tcl  print the open items
# ----------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
set path [file join $root signoff pending]
if {![file isfile $path]} {
    puts stderr "no signoff/pending"
    exit 1
}
set channel [open $path]
puts -nonewline [read $channel]
close $channel
