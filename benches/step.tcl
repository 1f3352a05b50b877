# ----------------------------------------------------------------------
#  step.tcl  trim step, range and monotonicity of one slice
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set resolution 0.1e-3
set nominal    1.6e-3
set tap_volts  {1 0.74 7 0.86}

# Threshold at the running code, tracked from a prediction one step on
# from the last code: the lower edge of the band in which the comparator
# alternates, always entered from below. The band keeps its width from
# code to code, so the edge steps as the threshold does. A probe votes on
# its second and third evaluations, so the one-step move of the first
# probe of a code has settled.
proc search {center} {
    global resolution
    return [measure::track {bench::decide_vote any 3 vin q} $center $resolution 30 below]
}

set steps {}
set ranges {}
set monotonic_errors 0

foreach {tap volts} $tap_volts {
    set deck [bench::write_deck step_tap$tap {} [bench::slice_fixture $tap]]
    bench::start $deck 20u {v(q)}
    bench::advance 20

    # untrimmed threshold, found in a wide window
    bench::set_code 0
    set found(0) [search [measure::threshold {bench::decide_count 3 vin q} \
        [expr {$volts - 0.01}] [expr {$volts + 0.01}] 1e-3 40]]

    # walk out along each sign, predicting from the last step
    foreach direction {1 -1} {
        set last_step [expr {$direction * $nominal}]
        for {set code $direction} {abs($code) <= 31} {incr code $direction} {
            set previous [expr {$code - $direction}]
            bench::set_code $code
            set found($code) [search [expr {$found($previous) + $last_step}]]
            set last_step [expr {$found($code) - $found($previous)}]
        }
    }
    bench::finish

    set tap_steps {}
    for {set code -31} {$code < 31} {incr code} {
        set step [expr {$found([expr {$code + 1}]) - $found($code)}]
        if {$step <= 0} {
            incr monotonic_errors
        }
        lappend tap_steps [expr {$step * 1e3}]
    }
    lappend steps {*}$tap_steps
    set line {}
    foreach step $tap_steps {
        lappend line [format %.2f $step]
    }
    puts "tap $tap: steps from code -31 to +31 (mV): [join $line]"
    set up   [expr {($found(31) - $found(0)) * 1e3}]
    set down [expr {($found(0) - $found(-31)) * 1e3}]
    lappend ranges $up $down
    puts [format "tap %d: untrimmed %.3f mV from tap, range +%.2f / -%.2f mV" \
        $tap [expr {($found(0) - $volts) * 1e3}] $up $down]
}

bench::report min_mv [tcl::mathfunc::min {*}$steps]
bench::report max_mv [tcl::mathfunc::max {*}$steps]
bench::report range_mv [tcl::mathfunc::min {*}$ranges]
bench::report monotonic_errors $monotonic_errors
bench::report probes $bench::probes
bench::report_cpu
