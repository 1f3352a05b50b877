#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# build_rtl.tcl
# Compile the calibration logic for d_cosim
# -----------------------------------------------------------------------------

set root    [file normalize [file join [file dirname [info script]] ..]]
set out_dir [file join $root build rtl]
set target  [file join $out_dir calibration_cosim.vvp]
set sources [list \
    [file join $root rtl calibration_cosim.sv] \
    [file join $root rtl calibration.sv]]

foreach source $sources {
    if {![file readable $source]} {
        puts stderr "build_rtl: missing source $source"
        exit 1
    }
}

file mkdir $out_dir
file delete -force $target

# The vvp is a plain Icarus image. ivlng.so loads it with its own VPI module at
# run time, so no -m option is given here.
set command [list iverilog -g2012 -Wall -s calibration_cosim -o $target {*}$sources]
if {[catch {exec {*}$command 2>@1} message options]} {
    puts stderr $message
    puts stderr "build_rtl: iverilog failed"
    exit 1
}
if {$message ne ""} {
    puts $message
}

if {![file exists $target]} {
    puts stderr "build_rtl: $target was not written"
    exit 1
}
puts "build_rtl: wrote [file join build rtl calibration_cosim.vvp]"
