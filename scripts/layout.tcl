#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
#  layout.tcl  draws the comparator slice in Magic
# ----------------------------------------------------------------------

set root    [file normalize [file join [file dirname [info script]] ..]]
set out_dir [file join $root build layout]
set script  [file join $root layout slice.tcl]
set target  [file join $out_dir slice.gds]

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "layout: PDK_ROOT is not set"
    exit 1
}
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
foreach needed [list $script $rcfile] {
    if {![file readable $needed]} {
        puts stderr "layout: missing $needed"
        exit 1
    }
}

file mkdir $out_dir
foreach old [glob -nocomplain -directory $out_dir *] {
    file delete -force $old
}

# Magic exits 0 after most script errors, so the script prints a last
# line of its own and the log is searched for it and for Tcl errors.
set log [file join $out_dir magic.log]
set command [list magic -dnull -noconsole -rcfile $rcfile $script]
cd $out_dir
set status [catch {exec {*}$command < /dev/null >& $log} message]
set channel [open $log]
set text [read $channel]
close $channel

set failed [regexp -line {^(Error|.*[Ee]rror while reading|.*invalid command name).*$} $text problem]
if {$status || $failed || ![string match "*SLICE WRITTEN*" $text]} {
    puts stderr [join [lrange [split $text \n] end-30 end] \n]
    if {$failed} {
        puts stderr "layout: $problem"
    }
    puts stderr "layout: Magic failed on [file join layout slice.tcl]; see [file join build layout magic.log]"
    exit 1
}
if {![file exists $target] || [file size $target] == 0} {
    puts stderr "layout: $target was not written"
    exit 1
}
puts "layout: wrote [file join build layout slice.gds]"
