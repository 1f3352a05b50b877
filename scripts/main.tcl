#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
#  main.tcl  whole macro at typical: trim words, CAL_DONE, codes
# ----------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {[catch {exec tclsh [file join scripts sim.tcl] signoff/ravtrimflash.toml macro tt \
        >@stdout 2>@stderr}]} {
    exit 1
}
