# ----------------------------------------------------------------------------
#  trim.test    Tests of the trim end figures
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib trim.tcl]

proc near {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return ok
    }
    return "$actual, expected $expected within $tolerance"
}

# Thresholds in V on a 0.74 V tap: 2 mV offset, steps of 1.6 mV at the
# first code and 1.2 mV at the last on the positive side, 1.5 and
# 1.9 mV on the negative side
set thresholds [dict create \
      0 0.742 \
      1 0.7436 \
     30 0.7875 \
     31 0.7887 \
     -1 0.7405 \
    -30 0.6980 \
    -31 0.6961]

proc figure {name} {
    return [dict get [trim::end_figures $::thresholds 0.74] $name]
}

# ============================================================================
#  One slice
# ============================================================================

test ends-1 {steps at both ends of both signs, in mV} -body {
    list [near [figure step_0_1] 1.6 1e-9] [near [figure step_30_31] 1.2 1e-9] \
        [near [figure step_m1_0] 1.5 1e-9] [near [figure step_m31_m30] 1.9 1e-9]
} -result {ok ok ok ok}

test ends-2 {ranges of each sign, span and signed offset} -body {
    list [near [figure range_up] 46.7 1e-9] [near [figure range_down] 45.9 1e-9] \
        [near [figure span] 92.6 1e-9] [near [figure offset] 2.0 1e-9]
} -result {ok ok ok ok}

test ends-3 {a trim that works backwards gives negative steps} -body {
    set reversed [dict create]
    dict for {code value} $thresholds {
        dict set reversed [expr {-$code}] $value
    }
    set one [trim::end_figures $reversed 0.74]
    list [near [dict get $one step_0_1] -1.5 1e-9] [near [dict get $one range_up] -45.9 1e-9]
} -result {ok ok}

test ends-4 {an offset below the tap keeps its sign} -body {
    near [dict get [trim::end_figures $thresholds 0.745] offset] -3.0 1e-9
} -result ok

test ends-5 {a missing code fails} -body {
    trim::end_figures [dict remove $thresholds 30] 0.74
} -returnCodes error -result {no threshold at code 30}

test ends-6 {a garbled threshold or tap fails} -body {
    list [catch {trim::end_figures [dict replace $thresholds -31 nan] 0.74} message] $message \
        [catch {trim::end_figures $thresholds {}} message] $message
} -result {1 {threshold at code -31 is not a number: "nan"} 1 {tap is not a number: ""}}

# ============================================================================
#  Worst over slices
# ============================================================================

set low [dict create step_0_1 1.3 step_30_31 1.25 step_m1_0 1.4 step_m31_m30 1.5 \
    range_up 40 range_down 41 span 81 offset -4.5]
set high [dict create step_0_1 1.8 step_30_31 1.7 step_m1_0 1.95 step_m31_m30 1.6 \
    range_up 55 range_down 52 span 107 offset 3.0]

test summary-1 {worst figures in one order} -body {
    trim::summary [list $low $high]
} -result {step_min 1.25 step_max 1.95 range 40.0 span 81.0 offset -4.5}

test summary-2 {worst figures in the other order} -body {
    trim::summary [list $high $low]
} -result {step_min 1.25 step_max 1.95 range 40.0 span 81.0 offset -4.5}

test summary-3 {the larger positive offset wins over a smaller negative one} -body {
    dict get [trim::summary [list [dict replace $low offset -1.0] $high]] offset
} -result 3.0

test summary-4 {no slices, a missing figure or a garbled one fails} -body {
    list [catch {trim::summary {}}] \
        [catch {trim::summary [list [dict remove $low span]]} message] $message \
        [catch {trim::summary [list [dict replace $high step_0_1 fast]]} message] $message
} -result {1 1 {figures lack span} 1 {step_0_1 is not a number: "fast"}}

# ============================================================================
#  Threshold from below
# ============================================================================

# Comparator that decides high at or above its threshold after a low
# decision, and holds a high decision down to threshold - memory
set last 0
set probes 0

proc holding {threshold memory v} {
    incr ::probes
    set edge [expr {$::last ? $threshold - $memory : $threshold}]
    set ::last [expr {$v >= $edge}]
    return $::last
}

proc preset_low {threshold memory v} {
    return [holding $threshold $memory [expr {$v - 5e-3}]]
}

proc edge_of {threshold memory start} {
    set ::last 0
    trim::rising_edge [list holding $threshold $memory] [list preset_low $threshold $memory] \
        $start 0.05e-3 40
}

test edge-1 {threshold from a start below it, within half a step} -body {
    near [edge_of 0.8123 0 0.8110] 0.8123 0.025e-3
} -result ok

test edge-2 {held decisions give the threshold after a low one, from either start} -body {
    list [near [edge_of 0.8123 1.5e-3 0.8110] 0.8123 0.025e-3] \
        [near [edge_of 0.8123 1.5e-3 0.8127] 0.8123 0.025e-3]
} -result {ok ok}

test edge-3 {a start above the threshold is moved down and still counts steps} -body {
    set ::probes 0
    set found [edge_of 0.8000 0 0.8007]
    list [near $found 0.8000 0.025e-3] [expr {$::probes < 30}]
} -result {ok 1}

test edge-4 {no high decision within the steps fails} -body {
    edge_of 0.9000 0 0.8000
} -returnCodes error -match glob -result {no high decision within 40 steps*}

test edge-5 {a preset that leaves a high decision, or a garbled decision, fails} -body {
    list [catch {trim::rising_edge {holding 0.8 0} {holding 0.7 0} 0.79 1e-4 10} message] $message \
        [catch {trim::rising_edge {apply {v {return maybe}}} {apply {v {return 0}}} 0.79 1e-4 10} message] $message
} -result {1 {preset below 0.79 left a high decision} 1 {decision at 0.79 is not 0 or 1: "maybe"}}

test edge-6 {a start far above the threshold fails after three moves} -body {
    edge_of 0.7970 0 0.8000
} -returnCodes error -match glob -result {high decision at every start down to *}

cleanupTests
