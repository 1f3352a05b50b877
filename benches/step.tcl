# ----------------------------------------------------------------------
#  step.tcl  trim step, range and monotonicity of one slice
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set resolution 0.1e-3
set drop       0.3e-3
set nominal    1.6e-3
set period     $bench::period
set lead       [expr {$period / 2 - 0.1e-9}]

# ======================================================================
#  Decisions
# ======================================================================

# vin reaches the gates on a slow mode of 5 to 7 ns, longer than a cycle,
# so a probe first holds its input until the move has settled to twice the
# resolution on the measured mode, and the vote's second reading to under
# the resolution. That is one evaluation after a step of the resolution
# and two or three after a move to the next code.
proc hold {v tolerance} {
    global input tau period lead
    set count [measure::settle_count [expr {$v - $input}] $tolerance $tau $period $lead]
    ngspipe::alter $bench::session vin $v
    set input $v
    incr bench::probes
    bench::advance [expr {$count - 1}]
}

# Near its threshold the comparator alternates, because each decision's
# kick on the input filters favours the other one next time. A vote of
# any of two settled evaluations finds the lower edge of that band, and
# stops at the first high reading.
proc vote {v} {
    global resolution
    hold $v [expr {2 * $resolution}]
    set decisions {}
    set outcome {}
    while {$outcome eq {}} {
        bench::advance 1
        lappend decisions [bench::level q]
        set outcome [measure::vote_outcome any $decisions 2]
    }
    return $outcome
}

# One settled evaluation, for a coarse bracket
proc decide {v} {
    hold $v 0.1e-3
    bench::advance 1
    return [bench::level q]
}

# Threshold at the running code: the lower edge of the band, always
# entered from below. From above the band reaches lower than from below,
# so codes are walked upwards from -31 to +31, where every code's first
# probe rises from the last one, and a probe that decides high is left by
# drops of three resolution steps. A threshold out of the tracking range,
# such as a carry that steps back, is bracketed in a wide window first.
proc search {guess} {
    global resolution drop
    if {![catch {measure::track ::vote $guess $resolution 10 below $drop} found]} {
        return $found
    }
    if {![string match "no * within *" $found]} {
        error $found $::errorInfo
    }
    puts [format "no threshold near %.4f V, bracketed in a wide window" $guess]
    lassign [measure::bracket ::decide [expr {$guess - 8e-3}] [expr {$guess + 8e-3}] \
        0.4e-3 40] low high
    return [measure::track ::vote $high $resolution 30 below $drop]
}

# ======================================================================
#  Guesses
# ======================================================================

# Step expected at a code, from code - 1. Positive codes follow the
# negative codes of the same magnitude, which switch the same groups on
# the other node.
proc reference_step {tap code} {
    global measured_step
    if {$code > 0 && [info exists measured_step($tap,[expr {1 - $code}])]} {
        return $measured_step($tap,[expr {1 - $code}])
    }
    return {}
}

proc expected_step {tap code} {
    global measured_step nominal resolution
    set recent {}
    foreach earlier [list [expr {$code - 1}] [expr {$code - 2}]] {
        if {[info exists measured_step($tap,$earlier)]} {
            lappend recent [list $measured_step($tap,$earlier) [reference_step $tap $earlier]]
        }
    }
    return [measure::expected_step $recent [reference_step $tap $code] $resolution $nominal]
}

# ======================================================================
#  Walk over the codes
# ======================================================================

# Thresholds of codes -31 to +31 of the slice on tap k, in one transient
proc walk {tap volts} {
    global input tau measured_step resolution nominal
    set deck [bench::write_deck step_tap$tap {} [bench::slice_fixture $tap]]
    bench::start $deck 20u {v(q) v(xdut.inp)}
    ngspipe::command $bench::session "option klu"
    set input 0.8
    bench::set_code 0
    bench::advance 20

    # input time constant from a 40 mV move that keeps every decision
    set away [expr {$volts + ($input > $volts ? 0.02 : -0.02)}]
    ngspipe::alter $bench::session vin $away
    set input $away
    bench::advance 4
    set tau [bench::gate_mode v(xdut.inp)]

    # full negative code, bracketed in a wide window
    bench::set_code -31
    set center [expr {$volts - 31 * $nominal}]
    lassign [measure::bracket ::decide [expr {$center - 0.015}] [expr {$center + 0.015}] \
        0.4e-3 40] low high
    set found(-31) [search $high]

    for {set code -30} {$code <= 31} {incr code} {
        set previous [expr {$code - 1}]
        set guess [expr {$found($previous) + [expected_step $tap $code]}]
        bench::set_code $code
        set found($code) [search [expr {$guess - $resolution}]]
        set measured_step($tap,$code) [expr {$found($code) - $found($previous)}]
    }
    bench::finish

    set thresholds {}
    for {set code -31} {$code <= 31} {incr code} {
        lappend thresholds $found($code)
    }
    return $thresholds
}

# Steps in mV, falling steps, and the range up and down from code 0, of
# the 63 thresholds from code -31 on
proc summary {thresholds} {
    if {[llength $thresholds] != 63} {
        error "[llength $thresholds] thresholds, not 63"
    }
    set steps {}
    set falls 0
    foreach low [lrange $thresholds 0 end-1] high [lrange $thresholds 1 end] {
        set difference [expr {[measure::number $high threshold] - [measure::number $low threshold]}]
        if {$difference <= 0} {
            incr falls
        }
        lappend steps [expr {$difference * 1e3}]
    }
    set up [expr {([lindex $thresholds end] - [lindex $thresholds 31]) * 1e3}]
    set down [expr {([lindex $thresholds 31] - [lindex $thresholds 0]) * 1e3}]
    return [list $steps $falls $up $down]
}

# ======================================================================
#  Bench
# ======================================================================

if {[info script] ne $::argv0} {
    return
}

# The two end taps are two benches, step on tap 1 and step_tap7 on tap 7
set taps {1 0.74 7 0.86}
if {[llength $argv] != 1 || ![dict exists $taps [lindex $argv 0]]} {
    error "usage: tclsh benches/step.tcl TAP, with TAP 1 or 7"
}
set tap [lindex $argv 0]
set volts [dict get $taps $tap]

set thresholds [walk $tap $volts]
lassign [summary $thresholds] steps falls up down
set line {}
foreach difference $steps {
    lappend line [format %.2f $difference]
}
puts "tap $tap: steps from code -31 to +31 (mV): [join $line]"
puts [format "tap %d: input time constant %.2f ns, untrimmed %.3f mV from tap,\
    range +%.2f / -%.2f mV" $tap [expr {$tau * 1e9}] \
    [expr {([lindex $thresholds 31] - $volts) * 1e3}] $up $down]

bench::report min_mv [tcl::mathfunc::min {*}$steps]
bench::report max_mv [tcl::mathfunc::max {*}$steps]
bench::report range_mv [expr {min($up, $down)}]
bench::report monotonic_errors $falls
bench::report probes $bench::probes
bench::report_cpu
