#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
#  cpu_table.tcl  CPU time per bench from a sign-off run's logs
# ----------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
set spec [file join $root build signoff ravtrimflash spec]
if {[llength $argv] > 0} {
    set spec [lindex $argv 0]
}
if {![file isdirectory $spec]} {
    puts stderr "no run folder $spec"
    exit 1
}

# Each Tcl bench prints its own CPU seconds and those of its ngspice
# children. A run without that line is counted as missing, not as zero.
puts "| Bench | Runs | Largest run (min) | Total (min) | Runs without a figure |"
puts "|---|---|---|---|---|"
set grand 0.0
foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
    set runs 0
    set missing 0
    set total 0.0
    set largest 0.0
    foreach run [glob -nocomplain -type d -directory $bench *] {
        incr runs
        set log [file join $run command.log]
        set seconds {}
        if {[file isfile $log]} {
            set channel [open $log]
            regexp -line {^cpu_s = ([0-9.eE+-]+)$} [read $channel] -> seconds
            close $channel
        }
        if {$seconds eq ""} {
            incr missing
            continue
        }
        set total [expr {$total + $seconds}]
        if {$seconds > $largest} {
            set largest $seconds
        }
    }
    set grand [expr {$grand + $total}]
    puts [format "| %s | %d | %.1f | %.1f | %d |" [file tail $bench] $runs \
        [expr {$largest / 60}] [expr {$total / 60}] $missing]
}
puts [format "| all | | | %.1f | |" [expr {$grand / 60}]]
