# ----------------------------------------------------------------------
#  startup.tcl  tail bias and replica level from a dead supply
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set period $bench::period
set ramps  {20e-9 10e-6}
set record 300e-9

# Levels are seen at each rising clock edge, so the kick of the tail's
# drain onto the replica level looks the same at every sample.
set edge [expr {$bench::first_edge + 25e-12}]

# Below these final levels the loop has not started
set least_level 0.2
set least_drive 0.2

# One replica on the 0.74 V tap feeds one clocked comparator. The clock
# buffer sits on the ramping supply, so the clock grows with it.
proc startup_deck {name ramp} {
    global record period
    set stop [expr {$ramp + $record}]
    set wave [file join [bench::setting SIGNOFF_DIR] $name.txt]
    set body [string map [list @RAMP@ $ramp @STOP@ $stop @FROM@ [expr {$ramp - 1e-9}] \
        @LAST@ [expr {$stop - $period}] @WAVE@ $wave @EDGE@ $bench::first_edge \
        @HIGH@ [expr {$period / 2 - 50e-12}] @PERIOD@ $period] {
* supply
Vdd vdd 0 pwl(0 0 @RAMP@ {vdd})

* references, bias and replica
Vrefh vrefh 0 0.88
Vrefl vrefl 0 0.72
Xlad vrefh vrefl tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder
Xbias pbias vdd 0 tail_bias
Xrep tap1 pbias level vdd 0 tail_replica

* clock
Vclk clkin 0 pulse(0 {vdd} @EDGE@ 50p 50p @HIGH@ @PERIOD@)
Xclk clkin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* load
Xsa tap1 tap1 clk level x y vdd 0 strongarm

.control
set num_threads=1
option interp
save v(level) v(pbias) v(vdd)
tran 0.1n @STOP@ @FROM@
let drive = v(vdd) - v(pbias)
wrdata @WAVE@ v(level) drive
meas tran level_final avg v(level) from=@LAST@ to=@STOP@
meas tran vdd_final avg v(vdd) from=@LAST@ to=@STOP@
meas tran pbias_final avg v(pbias) from=@LAST@ to=@STOP@
.endc
}]
    return [list [bench::write_deck $name {} $body] $wave]
}

set settle {}
foreach ramp $ramps {
    set name [format "startup_%gns" [expr {$ramp * 1e9}]]
    lassign [startup_deck $name $ramp] deck wave
    set values [bench::run_batch $deck {level_final vdd_final pbias_final}]
    set finals(level) [dict get $values level_final]
    set finals(drive) [expr {[dict get $values vdd_final] - [dict get $values pbias_final]}]
    if {$finals(level) < $least_level || $finals(drive) < $least_drive} {
        error [format "bias did not start on the %g ns ramp: level %.3f V, vdd - pbias %.3f V" \
            [expr {$ramp * 1e9}] $finals(level) $finals(drive)]
    }

    lassign [measure::read_wrdata $wave] time level drive
    foreach signal {level drive} label {"replica level" "vdd - pbias"} {
        set seconds [measure::settle_time $time [set $signal] $ramp \
            [expr {0.01 * $finals($signal)}] $period $edge]
        puts [format "%g ns ramp: %s %.4f V, within 1 %% %.2f ns after the ramp" \
            [expr {$ramp * 1e9}] $label $finals($signal) [expr {$seconds * 1e9}]]
        lappend settle [expr {$seconds * 1e9}]
    }
}

bench::report settle_ns [measure::largest $settle]
bench::report_cpu
