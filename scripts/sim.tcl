#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
#  sim.tcl  one bench at one corner, with its log
# ----------------------------------------------------------------------

if {[llength $argv] < 3} {
    puts stderr "usage: sim.tcl CONFIG BENCH CORNER ?signoff options?"
    exit 2
}
lassign $argv config bench corner
set extra [lrange $argv 3 end]
set name [file rootname [file tail $config]]

set status 0
if {[catch {exec signoff sim $config $bench --corner $corner {*}$extra >@stdout 2>@stderr}]} {
    set status 1
}

# the bench's own lines, from every run folder of this corner
set folders [glob -nocomplain -type d \
    [file join build signoff $name.sim.$bench spec $bench $corner*]]
foreach folder [lsort $folders] {
    set log [file join $folder command.log]
    if {[file isfile $log]} {
        puts "---- [file tail $folder]"
        set channel [open $log]
        foreach line [split [read $channel] \n] {
            if {![string match "Warning: *conductance reset*" $line] && $line ne ""} {
                puts $line
            }
        }
        close $channel
    }
}
exit $status
