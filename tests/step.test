# ----------------------------------------------------------------------------
#  step.test    Tests of the trim-step walk against a stand-in comparator
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches step.tcl]

# ============================================================================
#  Stand-in slice
# ============================================================================

# Binary groups of 1.6 mV a unit with a carry error at bit 4, an input that
# settles on 5.5 ns, and a band that reaches 0.15 mV lower after a high
# decision. A broken group steps back from +15 to +16.
namespace eval standin {
    variable code 0
    variable target 0.8
    variable input 0.8
    variable last 0
    variable offset -0.6e-3
    variable broken 0
    variable garbled 0
    variable cycles 0
}

proc standin::threshold {volts code} {
    variable offset
    variable broken
    set magnitude [expr {abs($code)}]
    set shift 0.0
    for {set bit 0} {$bit < 5} {incr bit} {
        if {($magnitude >> $bit) & 1} {
            set weight [expr {(1 << $bit) * 1.6e-3 + ($bit == 4 ? 0.3e-3 : 0)}]
            if {$broken && $bit == 4 && $code > 0} {
                set weight [expr {-$weight}]
            }
            set shift [expr {$shift + $weight}]
        }
    }
    return [expr {$volts + $offset + ($code < 0 ? -$shift : $shift)}]
}

proc bench::write_deck {name parents body} { return $name }
proc bench::slice_fixture {tap args} { set ::standin::volts [expr {0.72 + 0.02 * $tap}] }
proc bench::start {args} { set bench::session standin }
proc bench::finish {} {}
proc bench::gate_mode {vector} { return 5.5e-9 }
proc bench::set_code {code} { set ::standin::code $code }
proc ngspipe::command {session text} {}
proc ngspipe::alter {session source v} { set ::standin::target $v }

proc bench::advance {count} {
    namespace upvar ::standin input input target target last last cycles cycles \
        code code volts volts
    for {set i 0} {$i < $count} {incr i} {
        incr cycles
        set input [expr {$target + ($input - $target) * exp(-5.0 / 5.5)}]
        set edge [standin::threshold $volts $code]
        if {$last} {
            set edge [expr {$edge - 0.15e-3}]
        }
        set last [expr {$input >= $edge}]
    }
}

proc bench::level {vector} {
    if {$::standin::garbled} {
        return 0.5
    }
    return $::standin::last
}

proc fresh {} {
    array unset ::measured_step
    set ::standin::broken 0
    set ::standin::garbled 0
    set ::standin::input 0.8
    set ::standin::last 0
}

# ============================================================================
#  Tests
# ============================================================================

test walk-1 {every threshold within the resolution of the stand-in's, both taps} -body {
    fresh
    set misses {}
    foreach {tap volts} {1 0.74 7 0.86} {
        set found [walk $tap $volts]
        for {set code -31} {$code <= 31} {incr code} {
            set expected [standin::threshold $volts $code]
            set error [expr {[lindex $found [expr {$code + 31}]] - $expected}]
            if {abs($error) > 0.1e-3} {
                lappend misses "tap $tap code $code: [format %.3f [expr {$error * 1e3}]] mV"
            }
        }
    }
    set misses
} -result {}

test walk-2 {the carry is the largest step and the ranges are the stand-in's} -body {
    fresh
    lassign [summary [walk 1 0.74]] steps falls up down
    set largest [lsearch -exact $steps [tcl::mathfunc::max {*}$steps]]
    list $largest $falls [expr {abs($up - 49.9) < 0.2}] [expr {abs($down - 49.9) < 0.2}]
} -result {46 0 1 1}

test walk-3 {a group that steps back is found and counted, not a crash} -body {
    fresh
    set ::standin::broken 1
    lassign [summary [walk 1 0.74]] steps falls up down
    list $falls [expr {[lindex $steps 46] < -20}]
} -result {1 1}

test walk-4 {a garbled decision fails} -body {
    fresh
    set ::standin::garbled 1
    walk 1 0.74
} -returnCodes error -match glob -result {*not 0 or 1*}

test summary-1 {steps, falls and ranges, a swapped pair counted once} -body {
    set thresholds {}
    for {set code -31} {$code <= 31} {incr code} {
        lappend thresholds [expr {0.74 + $code * 1.5e-3}]
    }
    lset thresholds 40 [expr {[lindex $thresholds 41] + 0.1e-3}]
    lassign [summary $thresholds] steps falls up down
    list [llength $steps] $falls [format %.2f [lindex $steps 0]] \
        [format %.1f $up] [format %.1f $down]
} -result {62 1 1.50 46.5 46.5}

test summary-2 {a short or garbled list fails} -body {
    list [catch {summary {0.74 0.75}}] \
        [catch {summary [lreplace [lrepeat 63 0.74] 5 5 x]}]
} -result {1 1}

cleanupTests
