#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
#  clean.tcl  remove build output
# ----------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
file delete -force [file join $root build]
