# ----------------------------------------------------------------------
#  trim.tcl  trim step and range at the ends of the code, one slice
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
source [file join $bench_root scripts lib trim.tcl]

set resolution 0.05e-3
set nominal    1.6e-3
set tap_volts  {1 0.74 7 0.86}

# Lower edge of the band in which the comparator alternates, always
# entered from below in fine steps after low decisions: a probe votes on
# its second and third evaluations, and any high decision counts.
# A high decision kicks the filtered inputs up by up to 7 mV (tt, 0.74 V
# tap), which takes several cycles to decay, and at ss_cold on the 0.86 V
# tap it holds the comparator high about 1.5 mV below its threshold. Each
# search therefore starts 2 mV below its first probe, where it waits for
# two low decisions in a row, and then rises 0.6 mV or more in fine steps
# so that the slow input network has settled when the decision turns.
proc probe {v} {
    return [bench::decide_vote any 3 vin q $v]
}

proc preset {v} {
    for {set i 0} {$i < 6} {incr i} {
        if {![bench::decide_vote any 3 vin q [expr {$v - 2e-3}]]} {
            return 0
        }
    }
    return 1
}

proc edge {guess} {
    global resolution
    return [trim::rising_edge probe preset [expr {$guess - 0.6e-3}] $resolution 60]
}

# A threshold far from the last one is first bisected to 1 mV on the
# third evaluation, then found in 0.5 mV steps and then in fine ones
proc locate {low high} {
    set middle [measure::threshold {bench::decide_count 3 vin q} $low $high 1e-3 40]
    set coarse [trim::rising_edge probe preset [expr {$middle - 3e-3}] 0.5e-3 30]
    return [edge $coarse]
}

set figures {}
foreach {tap volts} $tap_volts {
    set deck [bench::write_deck trim_tap$tap {ladder tail_bias} [bench::slice_fixture $tap]]
    bench::start $deck 20u [list v(q) v(tap$tap)]
    bench::advance 20

    bench::set_code 0
    set found [dict create 0 [locate [expr {$volts - 0.012}] [expr {$volts + 0.012}]]]
    set level [ngspipe::last $bench::session v(tap$tap)]

    # Each sign: one step out, then code 30 in a window about the
    # straight line through the first step, then one step more
    foreach sign {1 -1} {
        bench::set_code $sign
        set first [edge [expr {[dict get $found 0] + $sign * $nominal}]]
        dict set found $sign $first
        set step [expr {$first - [dict get $found 0]}]
        if {$sign * $step <= 0} {
            error [format "tap %d: code %+d moved the threshold by %.3f mV" $tap $sign [expr {$step * 1e3}]]
        }
        set centre [expr {[dict get $found 0] + 30 * $step}]
        bench::set_code [expr {30 * $sign}]
        dict set found [expr {30 * $sign}] [locate [expr {$centre - 0.012}] [expr {$centre + 0.012}]]
        bench::set_code [expr {31 * $sign}]
        dict set found [expr {31 * $sign}] [edge [expr {[dict get $found [expr {30 * $sign}]] + $step}]]
    }
    bench::finish

    set one [trim::end_figures $found $level]
    lappend figures $one
    set line {}
    foreach code $trim::end_codes {
        lappend line [format "%+d %.4f" $code [dict get $found $code]]
    }
    puts "tap $tap at [format %.4f $level] V, thresholds (code V): [join $line {, }]"
    puts [format "tap %d: steps 0 to 1 %.3f, 30 to 31 %.3f, -1 to 0 %.3f, -31 to -30 %.3f mV" $tap \
        [dict get $one step_0_1] [dict get $one step_30_31] [dict get $one step_m1_0] [dict get $one step_m31_m30]]
    puts [format "tap %d: range +%.2f / -%.2f mV, span %.2f mV, untrimmed offset %+.3f mV" $tap \
        [dict get $one range_up] [dict get $one range_down] [dict get $one span] [dict get $one offset]]
}

set worst [trim::summary $figures]
bench::report step_min_mv [dict get $worst step_min]
bench::report step_max_mv [dict get $worst step_max]
bench::report range_mv    [dict get $worst range]
bench::report span_mv     [dict get $worst span]
bench::report offset_mv   [dict get $worst offset]
bench::report probes $bench::probes
bench::report_cpu
