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

cleanupTests
