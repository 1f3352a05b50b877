# ----------------------------------------------------------------------------
#  measure.test    Tests of the measurement library
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib measure.tcl]

# ============================================================================
#  Stand-ins and helpers
# ============================================================================

proc near {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return ok
    }
    return "$actual, expected $expected within $tolerance"
}

proc case {name} {
    return [file join $::here cases $name]
}

set probes 0

proc comparator {threshold v} {
    incr ::probes
    return [expr {$v >= $threshold}]
}

proc inverted {threshold v} {
    return [expr {$v < $threshold}]
}

proc garbage {v} {
    return yes
}

# Threshold th + h after a 0 and th - h after a 1, like an SR latch.
set previous 0

proc hysteresis {threshold offset v} {
    set shift [expr {$::previous ? -$offset : $offset}]
    set ::previous [expr {$v >= $threshold + $shift}]
    return $::previous
}

proc counted_hysteresis {threshold offset v} {
    incr ::probes
    return [hysteresis $threshold $offset $v]
}

proc hysteresis_after {threshold offset preset v} {
    hysteresis $threshold $offset $preset
    return [hysteresis $threshold $offset $v]
}

proc piecewise {points t} {
    foreach {t1 v1} [lrange $points 0 end-2] {t2 v2} [lrange $points 2 end] {
        if {$t >= $t1 && $t <= $t2} {
            return [expr {$v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1)}]
        }
    }
    error "time $t outside the waveform"
}

# Clock rising through 0.9 V at 1.0 ns and falling at 2.5 ns. The output
# falls through 0.9 V at 1.3 ns and rises at 2.8 ns.
set wave_time {}
set wave_clock {}
set wave_output {}
set wave_early {}
for {set step 0} {$step <= 300} {incr step} {
    set t [expr {$step * 1e-11}]
    lappend wave_time $t
    lappend wave_clock [piecewise {0 0 0.9e-9 0 1.1e-9 1.8 2.4e-9 1.8
        2.6e-9 0 3e-9 0} $t]
    lappend wave_output [piecewise {0 1.8 1.2e-9 1.8 1.4e-9 0 2.7e-9 0
        2.9e-9 1.8 3e-9 1.8} $t]
    lappend wave_early [piecewise {0 1.8 0.4e-9 1.8 0.6e-9 0 3e-9 0} $t]
}

# ============================================================================
#  Votes
# ============================================================================

test vote-1 {any, all and majority of an alternating run} -body {
    list [measure::vote any {0 1 0}] [measure::vote all {0 1 0}] \
        [measure::vote majority {0 1 0}] [measure::vote majority {1 0 1}]
} -result {1 0 0 1}

test vote-2 {all ones and all zeros} -body {
    list [measure::vote any {0 0 0 0}] [measure::vote all {1 1 1}] \
        [measure::vote any {1}] [measure::vote all {0}]
} -result {0 1 1 0}

test vote-3 {an even tie fails} -body {
    measure::vote majority {0 1 1 0}
} -returnCodes error -match glob -result {tie in 0110}

test vote-4 {a garbled decision fails} -body {
    measure::vote any {0 1 0.5}
} -returnCodes error -match glob -result {decision is not 0 or 1*}

test vote-5 {no decisions and an unknown rule fail} -body {
    list [catch {measure::vote any {}}] [catch {measure::vote most {1 1}}]
} -result {1 1}

test outcome-1 {a high reading fixes any, a low one fixes all} -body {
    list [measure::vote_outcome any {1} 2] [measure::vote_outcome any {0} 2] \
        [measure::vote_outcome all {0} 2] [measure::vote_outcome all {1} 2]
} -result {1 {} 0 {}}

test outcome-2 {a complete vote agrees with vote, in either order} -body {
    set differ {}
    foreach rule {any all majority} {
        foreach decisions {{0 0 0} {0 0 1} {1 0 0} {0 1 1} {1 1 0} {1 1 1}} {
            if {[measure::vote_outcome $rule $decisions 3]
                    != [measure::vote $rule $decisions]} {
                lappend differ "$rule $decisions"
            }
        }
    }
    set differ
} -result {}

test outcome-3 {a majority is fixed once more than half agree} -body {
    list [measure::vote_outcome majority {1 1} 3] [measure::vote_outcome majority {0 1} 3] \
        [measure::vote_outcome majority {0 0} 3] [measure::vote_outcome majority {} 3]
} -result {1 {} 0 {}}

test outcome-4 {garbled, surplus or tied decisions and a bad size fail} -body {
    list [catch {measure::vote_outcome any {0 x} 2}] \
        [catch {measure::vote_outcome any {0 0 0} 2}] \
        [catch {measure::vote_outcome majority {0 1} 2}] \
        [catch {measure::vote_outcome any {0} 0}] \
        [catch {measure::vote_outcome most {1} 2}]
} -result {1 1 1 1 1}

# ============================================================================
#  Threshold bisection
# ============================================================================

test bisect-1 {threshold inside the window} -body {
    near [measure::threshold {comparator 0.8123} 0.80 0.82 1e-4 40] \
        0.8123 0.5e-4
} -result ok

test bisect-2 {bracket holds the threshold and is narrower than resolution} \
    -body {
    lassign [measure::bracket {comparator 0.8123} 0.80 0.82 1e-4 40] lo hi
    expr {$lo < 0.8123 && $hi >= 0.8123 && $hi - $lo < 1e-4}
} -result 1

test bisect-3 {window widened below} -body {
    near [measure::threshold {comparator 0.8123} 0.83 0.84 1e-4 40] \
        0.8123 0.5e-4
} -result ok

test bisect-4 {window widened above} -body {
    near [measure::threshold {comparator 0.8123} 0.70 0.72 1e-4 40] \
        0.8123 0.5e-4
} -result ok

test bisect-5 {inverted comparator fails} -body {
    measure::threshold {inverted 0.8123} 0.80 0.82 1e-4 40
} -returnCodes error -match glob -result {decision falls*}

test bisect-6 {garbage decision fails} -body {
    measure::threshold garbage 0.80 0.82 1e-4 40
} -returnCodes error -match glob -result {*not 0 or 1*}

test bisect-7 {window that never brackets stops at the step limit} -body {
    set ::probes 0
    set code [catch {measure::threshold {comparator 1e9} 0.80 0.82 1e-4 12} \
        message]
    list $code $::probes [string match {*does not bracket*} $message]
} -result {1 12 1}

test bisect-8 {step limit too small for the resolution} -body {
    measure::threshold {comparator 0.8123} 0.80 0.82 1e-4 6
} -returnCodes error -match glob -result {*still wider*}

test lazy-1 {threshold inside the window, without probing its ends} -body {
    set ::probes 0
    lassign [measure::bisect {comparator 0.8123} 0.80 0.82 1e-4 40] lo hi
    list [expr {$lo < 0.8123 && $hi >= 0.8123 && $hi - $lo < 1e-4}] $::probes
} -result {1 8}

test lazy-2 {a threshold near the low end is the low end's, not the middle's} -body {
    set ::probes 0
    lassign [measure::bisect {comparator 0.80004} 0.80 0.82 1e-4 40] lo hi
    list [near [expr {($lo + $hi) / 2}] 0.80004 0.5e-4] $::probes
} -result {ok 9}

test lazy-3 {window widened below, by its width} -body {
    set ::probes 0
    lassign [measure::bisect {comparator 0.7912} 0.80 0.82 1e-4 40] lo hi
    list [near [expr {($lo + $hi) / 2}] 0.7912 0.5e-4] $::probes
} -result {ok 17}

test lazy-4 {window widened above, by its width} -body {
    lassign [measure::bisect {comparator 0.8312} 0.80 0.82 1e-4 40] lo hi
    near [expr {($lo + $hi) / 2}] 0.8312 0.5e-4
} -result ok

test lazy-5 {window wider than the resolution probes both ends} -body {
    set ::probes 0
    list [measure::bisect {comparator 0.805} 0.80 0.81 0.1 40] $::probes
} -result {{0.8 0.81} 2}

test lazy-6 {garbage decision, bad window and step limit fail} -body {
    list [catch {measure::bisect garbage 0.80 0.82 1e-4 40} m1] \
        [string match {*not 0 or 1*} $m1] \
        [catch {measure::bisect {comparator 0.81} 0.82 0.80 1e-4 40}] \
        [catch {measure::bisect {comparator 0.81} 0.80 0.82 0 40}] \
        [catch {measure::bisect {comparator 0.81} 0.80 zz 1e-4 40}] \
        [catch {measure::bisect {comparator 1e9} 0.80 0.82 1e-4 30} m2] \
        [string match {*after 30 steps*} $m2]
} -result {1 1 1 1 1 1 1}

test lazy-7 {an inverted comparator never brackets and fails} -body {
    measure::bisect {inverted 0.8123} 0.80 0.82 1e-4 40
} -returnCodes error -match glob -result {*after 40 steps*}

test track-1 {threshold above the guess} -body {
    set ::probes 0
    list [near [measure::track {comparator 0.81234} 0.8100 1e-4 40] 0.81234 0.5e-4] \
        $::probes
} -result {ok 25}

test track-2 {threshold below the guess} -body {
    near [measure::track {comparator 0.81234} 0.8150 1e-4 40] 0.81234 0.5e-4
} -result ok

test track-3 {the midpoint, not one end, of the last two probes} -body {
    near [measure::track {comparator 0.812349} 0.8100 1e-4 40] 0.81235 1e-5
} -result ok

test track-4 {a threshold out of reach fails at the step limit} -body {
    set ::probes 0
    set code [catch {measure::track {comparator 0.9} 0.80 1e-3 10} message]
    list $code $::probes [string match {*no change of decision*} $message]
} -result {1 10 1}

test track-5 {garbage decision fails} -body {
    measure::track garbage 0.80 1e-4 40
} -returnCodes error -match glob -result {*not 0 or 1*}

test track-6 {garbled guess fails} -body {
    measure::track {comparator 0.8} 0.8x 1e-4 40
} -returnCodes error -match glob -result {guess is not a number*}

test track-7 {hysteresis ends the search on its own side} -body {
    set ::previous 1
    set up [measure::track {hysteresis 0.8 0.002} 0.790 1e-4 400]
    set ::previous 0
    set down [measure::track {hysteresis 0.8 0.002} 0.810 1e-4 400]
    list [near $up 0.80205 0.6e-4] [near $down 0.79795 0.6e-4]
} -result {ok ok}

test track-8 {from below: a comparator with memory gives th + h from either side of the guess} -body {
    set ::previous 0
    set low [measure::track {hysteresis 0.8 0.002} 0.7950 1e-4 400 below]
    set ::previous 0
    set high [measure::track {hysteresis 0.8 0.002} 0.8100 1e-4 400 below]
    list [near $low 0.802 0.6e-4] [near $high 0.802 0.6e-4]
} -result {ok ok}

test track-9 {from below on a plain comparator above and below the guess} -body {
    list [near [measure::track {comparator 0.81234} 0.8100 1e-4 40 below] 0.81234 0.5e-4] \
        [near [measure::track {comparator 0.81234} 0.8150 1e-4 60 below] 0.81234 0.5e-4]
} -result {ok ok}

test track-10 {from below fails when it never decides low} -body {
    measure::track {comparator 0.0} 0.80 1e-3 10 below
} -returnCodes error -match glob -result {no low decision*}

test track-11 {an unknown approach fails} -body {
    measure::track {comparator 0.8} 0.80 1e-3 10 above
} -returnCodes error -match glob -result {approach must be*}

test track-12 {a drop crosses the band of a comparator with memory in fewer probes} -body {
    set counts {}
    set found {}
    foreach drop {1e-4 1e-3} {
        set ::previous 0
        set ::probes 0
        lappend found [near [measure::track {counted_hysteresis 0.8 0.002} \
            0.8100 1e-4 400 below $drop] 0.802 0.6e-4]
        lappend counts $::probes
    }
    list {*}$found [expr {[lindex $counts 1] < [lindex $counts 0] / 2}]
} -result {ok ok 1}

test track-13 {a drop above the threshold climbs back at the resolution} -body {
    set ::probes 0
    set found [measure::track {comparator 0.81234} 0.8150 1e-4 40 below 1e-3]
    list [near $found 0.81234 0.5e-4] $::probes
} -result {ok 8}

test track-14 {a drop finer than the resolution or garbled fails} -body {
    list [catch {measure::track {comparator 0.8} 0.80 1e-3 10 below 1e-4}] \
        [catch {measure::track {comparator 0.8} 0.80 1e-3 10 below 1e-3x}]
} -result {1 1}

# ============================================================================
#  Comparator with memory
# ============================================================================

test memory-1 {both sides give th + h and th - h} -body {
    lassign [measure::both_sides {hysteresis_after 0.8 0.002} 0.79 0.81 \
        1e-5 40 0.70 0.90] after_low after_high
    list [near $after_low 0.802 0.5e-5] [near $after_high 0.798 0.5e-5]
} -result {ok ok}

test memory-2 {farthest threshold from the target} -body {
    set found [measure::both_sides {hysteresis_after 0.8 0.002} 0.79 0.81 \
        1e-5 40 0.70 0.90]
    list [near [measure::farthest $found 0.8005] 0.798 1e-5] \
        [near [measure::farthest $found 0.7995] 0.802 1e-5]
} -result {ok ok}

test memory-3 {preset inside the window fails} -body {
    measure::both_sides {hysteresis_after 0.8 0.002} 0.79 0.81 1e-5 40 \
        0.795 0.90
} -returnCodes error -match glob -result {preset 0.795 is not below*}

# ============================================================================
#  Worst case picks
# ============================================================================

test worst-1 {largest magnitude in both orders} -body {
    list [measure::worst_magnitude {1 -3}] [measure::worst_magnitude {-3 1}]
} -result {-3.0 -3.0}

test worst-2 {largest value in both orders} -body {
    list [measure::largest {1 -3}] [measure::largest {-3 1}]
} -result {1.0 1.0}

test worst-3 {empty list fails} -body {
    measure::worst_magnitude {}
} -returnCodes error -result {no thresholds given}

test worst-4 {non-number fails} -body {
    measure::largest {1 nan}
} -returnCodes error -match glob -result {*not a number*}

# ============================================================================
#  Waveforms
# ============================================================================

test wrdata-1 {good file} -body {
    measure::read_wrdata [case measure_wave_good.txt]
} -result {{0.0 1e-9 2e-9} {0.0 0.9 1.8} {1.8 1.2 -0.005}}

test wrdata-2 {missing file} -body {
    measure::read_wrdata [case measure_wave_missing.txt]
} -returnCodes error -match glob -result {no waveform file*}

test wrdata-3 {empty file} -body {
    measure::read_wrdata [case measure_wave_empty.txt]
} -returnCodes error -match glob -result {*is empty}

test wrdata-4 {garbled token} -body {
    measure::read_wrdata [case measure_wave_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test wrdata-5 {ragged rows} -body {
    measure::read_wrdata [case measure_wave_ragged.txt]
} -returnCodes error -match glob -result {*row 2: 3 columns, expected 4}

test crossing-1 {rising and falling clock crossings} -body {
    list [near [measure::crossing $wave_time $wave_clock 0.9 rise 0] \
            1.0e-9 1e-15] \
        [near [measure::crossing $wave_time $wave_clock 0.45 rise 0] \
            0.95e-9 1e-15] \
        [near [measure::crossing $wave_time $wave_clock 0.9 fall 0] \
            2.5e-9 1e-15]
} -result {ok ok ok}

test crossing-2 {no crossing after t0 fails} -body {
    measure::crossing $wave_time $wave_clock 0.9 rise 1.5e-9
} -returnCodes error -match glob -result {signal does not rise*}

test delay-1 {clock to falling and rising output} -body {
    list [near [measure::clock_to_output $wave_time $wave_clock \
            $wave_output 1.8 fall 0] 0.3e-9 1e-15] \
        [near [measure::clock_to_output $wave_time $wave_clock \
            $wave_output 1.8 rise 0] 1.8e-9 1e-15]
} -result {ok ok}

test delay-2 {output moving before the clock edge fails} -body {
    measure::clock_to_output $wave_time $wave_clock $wave_early 1.8 fall 0
} -returnCodes error -match glob -result {output moved*}

test delay-3 {output that never crosses fails} -body {
    set flat [lrepeat [llength $wave_time] 1.8]
    measure::clock_to_output $wave_time $wave_clock $flat 1.8 fall 0
} -returnCodes error -match glob -result {signal does not fall*}

# ============================================================================
#  Several thresholds at once
# ============================================================================

set rounds 0

proc comparators {thresholds inputs} {
    incr ::rounds
    set answers {}
    foreach threshold $thresholds v $inputs {
        lappend answers [expr {$v >= $threshold}]
    }
    return $answers
}

proc one_decision {inputs} {
    return 1
}

proc garbage_decisions {inputs} {
    return [lrepeat [llength $inputs] yes]
}

proc falling_second {inputs} {
    lassign $inputs first second
    return [list [expr {$first >= 0}] [expr {$second < 0}]]
}

test brackets-1 {unequal thresholds, widened below and above, both orders} \
    -body {
    set found [measure::thresholds {comparators {0.3 -1.7 2.2}} \
        {-1 -1 -1} {1 1 1} 1e-3 40]
    set reversed [measure::thresholds {comparators {2.2 -1.7 0.3}} \
        {-1 -1 -1} {1 1 1} 1e-3 40]
    list [near [lindex $found 0] 0.3 0.5e-3] [near [lindex $found 1] -1.7 0.5e-3] \
        [near [lindex $found 2] 2.2 0.5e-3] [near [lindex $reversed 0] 2.2 0.5e-3] \
        [near [lindex $reversed 1] -1.7 0.5e-3] [near [lindex $reversed 2] 0.3 0.5e-3]
} -result {ok ok ok ok ok ok}

test brackets-2 {each bracket holds its threshold within the resolution} -body {
    set result {}
    foreach pair [measure::brackets {comparators {0.0123 -0.0031}} \
            {-0.004 -0.004} {0.004 0.004} 1e-4 30] threshold {0.0123 -0.0031} {
        lassign $pair lo hi
        lappend result [expr {$lo < $threshold && $hi >= $threshold
            && $hi - $lo < 1e-4}]
    }
    set result
} -result {1 1}

test brackets-3 {one call decides every channel} -body {
    set ::rounds 0
    measure::thresholds {comparators {0.5 0.25}} {0 0} {1 1} 0.1 20
    set ::rounds
} -result 6

test brackets-4 {falling decision names its channel} -body {
    measure::thresholds falling_second {-1 -1} {1 1} 1e-3 40
} -returnCodes error -match glob -result {decision of channel 1 falls*}

test brackets-5 {wrong number of decisions fails} -body {
    measure::thresholds one_decision {-1 -1} {1 1} 1e-3 40
} -returnCodes error -match glob -result {1 decisions for 2 inputs*}

test brackets-6 {garbage decision fails} -body {
    measure::thresholds garbage_decisions {-1 -1} {1 1} 1e-3 40
} -returnCodes error -match glob -result {*not 0 or 1*}

test brackets-7 {step limit names the open channels} -body {
    set ::rounds 0
    set code [catch {measure::thresholds {comparators {0.3 1e9}} {0 0} {1 1} \
        1e-3 12} message]
    list $code $::rounds [string match {channels 1 (*) not within*} $message]
} -result {1 12 1}

test brackets-8 {windows that do not pair up fail} -body {
    list [catch {measure::thresholds {comparators {0 0}} {-1 -1} {1} 1e-3 40}] \
        [catch {measure::thresholds {comparators {}} {} {} 1e-3 40}] \
        [catch {measure::thresholds {comparators {0}} {1} {1} 1e-3 40}] \
        [catch {measure::thresholds {comparators {0}} {-1} {x} 1e-3 40}]
} -result {1 1 1 1}

proc midpoints {pairs} {
    set found {}
    foreach pair $pairs {
        lassign $pair lo hi
        lappend found [expr {($lo + $hi) / 2.0}]
    }
    return $found
}

test lazies-1 {unequal thresholds, widened below and above, both orders} \
    -body {
    set found [midpoints [measure::bisections {comparators {0.3 -1.7 2.2}} \
        {-1 -1 -1} {1 1 1} 1e-3 60]]
    set reversed [midpoints [measure::bisections {comparators {2.2 -1.7 0.3}} \
        {-1 -1 -1} {1 1 1} 1e-3 60]]
    list [near [lindex $found 0] 0.3 0.5e-3] [near [lindex $found 1] -1.7 0.5e-3] \
        [near [lindex $found 2] 2.2 0.5e-3] [near [lindex $reversed 0] 2.2 0.5e-3] \
        [near [lindex $reversed 1] -1.7 0.5e-3] [near [lindex $reversed 2] 0.3 0.5e-3]
} -result {ok ok ok ok ok ok}

test lazies-2 {each bracket holds its threshold within the resolution} -body {
    set result {}
    foreach pair [measure::bisections {comparators {0.0123 -0.0031}} \
            {-0.004 -0.004} {0.004 0.004} 1e-4 30] threshold {0.0123 -0.0031} {
        lassign $pair lo hi
        lappend result [expr {$lo < $threshold && $hi >= $threshold
            && $hi - $lo < 1e-4}]
    }
    set result
} -result {1 1}

test lazies-3 {one call decides every channel, and no end is probed} -body {
    set ::rounds 0
    set pairs [measure::bisections {comparators {0.5 0.25}} {0 0} {1 1} 0.1 20]
    list $::rounds $pairs
} -result {4 {{0.4375 0.5} {0.1875 0.25}}}

test lazies-4 {a channel that runs into its low end probes it, once} -body {
    set ::rounds 0
    set pairs [measure::bisections {comparators {0.5 0.02}} {0 0} {1 1} 0.1 20]
    list $::rounds $pairs
} -result {5 {{0.4375 0.5} {0.0 0.0625}}}

test lazies-5 {wrong count, garbage and a falling decision fail} -body {
    list [catch {measure::bisections one_decision {-1 -1} {1 1} 1e-3 40} m1] \
        [string match {1 decisions for 2 inputs*} $m1] \
        [catch {measure::bisections garbage_decisions {-1 -1} {1 1} 1e-3 40} m2] \
        [string match {*not 0 or 1*} $m2] \
        [catch {measure::bisections falling_second {-1 -1} {1 1} 1e-3 40} m3] \
        [string match {channels 1 (*) not bracketed*after 40 steps} $m3]
} -result {1 1 1 1 1 1}

test lazies-6 {step limit names the open channels; windows must pair up} -body {
    set ::rounds 0
    set code [catch {measure::bisections {comparators {0.3 1e9}} {0 0} {1 1} \
        1e-3 12} message]
    list $code $::rounds [string match {channels 1 (*) not bracketed*} $message] \
        [catch {measure::bisections {comparators {0 0}} {-1 -1} {1} 1e-3 40}] \
        [catch {measure::bisections {comparators {}} {} {} 1e-3 40}] \
        [catch {measure::bisections {comparators {0}} {1} {1} 1e-3 40}] \
        [catch {measure::bisections {comparators {0}} {-1} {x} 1e-3 40}]
} -result {1 12 1 1 1 1 1}

# ============================================================================
#  Settling
# ============================================================================

# A step of size height at t0 that decays with tau, plus a 3 mV ripple at
# the 5 ns period, every 0.1 ns. The step lies within 1 mV from tau ln(100)
# after t0, so a sample placed there gives that time exactly.
proc settling {height tau t0 stop} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set i 0} {$i * 1e-10 <= $stop + 1e-15} {incr i} {
        set t [expr {$i * 1e-10}]
        set v [expr {0.85 + 3e-3 * sin(2 * $pi * $t / 5e-9)}]
        if {$t >= $t0} {
            set v [expr {$v + $height * exp(-($t - $t0) / $tau)}]
        } else {
            set v [expr {$v + $height}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

set crossing [expr {10e-9 + 7e-9 * log(100)}]

test settle-1 {step up and step down, sampled where the step crosses 1 mV} \
    -body {
    lassign [settling -0.1 7e-9 10e-9 113.3e-9] times rising
    lassign [settling 0.1 7e-9 10e-9 113.3e-9] times falling
    set expected [expr {7e-9 * log(100)}]
    list [near [measure::settle_time $times $rising 10e-9 1e-3 5e-9 \
            $crossing] $expected 0.01e-9] \
        [near [measure::settle_time $times $falling 10e-9 1e-3 5e-9 \
            $crossing] $expected 0.01e-9]
} -result {ok ok}

test settle-2 {other sampling phase, within one chord of the crossing} -body {
    lassign [settling 0.1 7e-9 10e-9 113.3e-9] times values
    set found [measure::settle_time $times $values 10e-9 1e-3 5e-9 11e-9]
    expr {$found >= 7e-9 * log(100) && $found < 7e-9 * log(100) + 0.6e-9}
} -result 1

test settle-3 {measured from the given start, earlier samples ignored} \
    -body {
    lassign [settling 0.1 7e-9 10e-9 113.3e-9] times values
    lset values 50 5.0
    lset values 150 5.0
    near [measure::settle_time $times $values 20e-9 1e-3 5e-9 $crossing] \
        [expr {7e-9 * log(100) - 10e-9}] 0.01e-9
} -result ok

test settle-4 {tolerance sets the band} -body {
    lassign [settling 0.1 7e-9 10e-9 113.3e-9] times values
    near [measure::settle_time $times $values 10e-9 2e-3 5e-9 \
        [expr {10e-9 + 7e-9 * log(50)}]] [expr {7e-9 * log(50)}] 0.01e-9
} -result ok

test settle-5 {ripple alone settles at the first sample} -body {
    lassign [settling 0 7e-9 10e-9 60e-9] times values
    near [measure::settle_time $times $values 10e-9 1e-3 5e-9 1e-9] \
        1e-9 1e-15
} -result ok

test settle-6 {signal still moving at the end fails} -body {
    lassign [settling 0.1 40e-9 10e-9 110e-9] times values
    measure::settle_time $times $values 10e-9 1e-3 5e-9 1e-9
} -returnCodes error -match glob -result {signal still moves*}

test settle-7 {record shorter than three periods after the start fails} \
    -body {
    lassign [settling 0.1 1e-9 10e-9 20e-9] times values
    measure::settle_time $times $values 10e-9 1e-3 5e-9 1e-9
} -returnCodes error -match glob -result {record holds under three periods*}

test settle-8 {missing or garbled input fails} -body {
    lassign [settling 0.1 7e-9 10e-9 60e-9] times values
    set garbled $values
    lset garbled 300 abc
    list [catch {measure::settle_time {} {} 0 1e-3 5e-9 1e-9}] \
        [catch {measure::settle_time $times [lrange $values 1 end] 10e-9 \
            1e-3 5e-9 1e-9}] \
        [catch {measure::settle_time $times $garbled 10e-9 1e-3 5e-9 1e-9}] \
        [catch {measure::settle_time [lreverse $times] $values 10e-9 1e-3 \
            5e-9 1e-9}] \
        [catch {measure::settle_time $times $values 70e-9 1e-3 5e-9 1e-9}] \
        [catch {measure::settle_time $times $values 10e-9 0 5e-9 1e-9}] \
        [catch {measure::settle_time $times $values 10e-9 1e-3 -5e-9 1e-9}] \
        [catch {measure::settle_time $times $values nan 1e-3 5e-9 1e-9}] \
        [catch {measure::settle_time $times $values 10e-9 1e-3 5e-9 x}]
} -result {1 1 1 1 1 1 1 1 1}

test decay-1 {time constant of a fall and of a rise} -body {
    set fall [lmap n {0 1 2} {expr {0.7 + 0.163 * exp(-$n * 5e-9 / 7e-9)}}]
    set rise [lmap n {0 1 2} {expr {0.9 - 0.04 * exp(-(2.4e-9 + $n * 5e-9) / 16e-9)}}]
    list [near [measure::decay_time $fall 5e-9] 7e-9 1e-15] \
        [near [measure::decay_time $rise 5e-9] 16e-9 1e-15]
} -result {ok ok}

test decay-2 {growing, ringing or flat samples fail} -body {
    list [catch {measure::decay_time {0.0 1.0 3.0} 5e-9}] \
        [catch {measure::decay_time {0.0 1.0 0.5} 5e-9}] \
        [catch {measure::decay_time {0.8 0.8 0.8} 5e-9}] \
        [catch {measure::decay_time {0.0 1.0 2.0} 5e-9}]
} -result {1 1 1 1}

test decay-3 {missing or garbled samples fail} -body {
    list [catch {measure::decay_time {0.0 1.0} 5e-9}] \
        [catch {measure::decay_time {0.0 x 1.5} 5e-9}] \
        [catch {measure::decay_time {0.0 1.0 1.5} 0}]
} -result {1 1 1}

test settle-count-1 {1 mV to 10 uV on 5.5 ns: six evaluations, either sign} -body {
    list [measure::settle_count 1e-3 10e-6 5.5e-9 5e-9 2.4e-9] \
        [measure::settle_count -1e-3 10e-6 5.5e-9 5e-9 2.4e-9]
} -result {6 6}

test settle-count-2 {the last evaluation is the first one settled} -body {
    set count [measure::settle_count 7e-3 25e-6 4.2e-9 5e-9 2.4e-9]
    set last [expr {7e-3 * exp(-(2.4e-9 + ($count - 1) * 5e-9) / 4.2e-9)}]
    set before [expr {7e-3 * exp(-(2.4e-9 + ($count - 2) * 5e-9) / 4.2e-9)}]
    list $count [expr {$last <= 25e-6}] [expr {$before > 25e-6}]
} -result {6 1 1}

test settle-count-3 {twice the time constant, half the tolerance margin, no lead} -body {
    list [measure::settle_count 1e-3 10e-6 11e-9 5e-9 2.4e-9] \
        [measure::settle_count 1e-3 20e-6 5.5e-9 5e-9 2.4e-9] \
        [measure::settle_count 1e-3 10e-6 5.5e-9 5e-9 0]
} -result {11 5 7}

test settle-count-4 {a move within the tolerance still takes two evaluations} -body {
    list [measure::settle_count 0 10e-6 5e-9 5e-9 2.4e-9] \
        [measure::settle_count 20e-6 10e-6 5e-9 5e-9 2.4e-9]
} -result {2 2}

test settle-count-5 {missing or garbled input fails} -body {
    list [catch {measure::settle_count {} 10e-6 5e-9 5e-9 2.4e-9}] \
        [catch {measure::settle_count 1e-3 x 5e-9 5e-9 2.4e-9}] \
        [catch {measure::settle_count 1e-3 10e-6 0 5e-9 2.4e-9}] \
        [catch {measure::settle_count 1e-3 10e-6 5e-9 -5e-9 2.4e-9}] \
        [catch {measure::settle_count 1e-3 0 5e-9 5e-9 2.4e-9}] \
        [catch {measure::settle_count 1e-3 10e-6 5e-9 5e-9 nan}]
} -result {1 1 1 1 1 1}

test gate-after-1 {half-way after ln 2 time constants, either direction} -body {
    set tau 8e-9
    set hold [expr {$tau * log(2)}]
    list [near [measure::gate_after 0.0 1.0 $hold $tau] 0.5 1e-12] \
        [near [measure::gate_after 0.80 0.74 $hold $tau] 0.77 1e-12] \
        [near [measure::gate_after 0.80 0.74 0 $tau] 0.80 1e-12]
} -result {ok ok ok}

test gate-after-2 {negative hold, zero time constant or garbled input fails} -body {
    list [catch {measure::gate_after 0.7 0.8 -1e-9 8e-9}] \
        [catch {measure::gate_after 0.7 0.8 5e-9 0}] \
        [catch {measure::gate_after 0.7 x 5e-9 8e-9}] \
        [catch {measure::gate_after 0.7 0.8 5e-9}]
} -result {1 1 1 1}

test boost-level-1 {overdrive doubles a move where half remains, either sign} -body {
    set tau [expr {5e-9 / log(2)}]
    list [near [measure::boost_level 0.74 0.75 5e-9 $tau] 0.76 1e-12] \
        [near [measure::boost_level 0.76 0.75 5e-9 $tau] 0.74 1e-12] \
        [near [measure::boost_level 0.75 0.75 5e-9 $tau] 0.75 1e-12]
} -result {ok ok ok}

test boost-level-2 {the boosted drive lands the gate on the target} -body {
    set tau 8.7e-9
    set level [measure::boost_level 0.7612 0.7370 5e-9 $tau]
    near [measure::gate_after 0.7612 $level 5e-9 $tau] 0.7370 1e-12
} -result ok

test boost-level-3 {zero hold, zero time constant or garbled input fails} -body {
    list [catch {measure::boost_level 0.7 0.8 0 8e-9}] \
        [catch {measure::boost_level 0.7 0.8 5e-9 -8e-9}] \
        [catch {measure::boost_level 0.7 nan 5e-9 8e-9}] \
        [catch {measure::boost_level 0.7 0.8}]
} -result {1 1 1 1}

test expected-1 {a reference scaled by the mean ratio of the recent steps} -body {
    near [measure::expected_step {{1.1e-3 1e-3} {1.3e-3 1e-3}} 2e-3 1e-4 1.6e-3] 2.4e-3 1e-12
} -result ok

test expected-2 {falling steps against falling references keep their sign} -body {
    near [measure::expected_step {{-1.65e-3 -1.5e-3} {-1.65e-3 -1.5e-3}} -2e-3 1e-4 -1.6e-3] -2.2e-3 1e-12
} -result ok

test expected-3 {without a reference the mean of the recent steps, in either order} -body {
    list [near [measure::expected_step {{1.4e-3 {}} {1.9e-3 {}}} {} 1e-4 1.6e-3] 1.65e-3 1e-12] \
        [near [measure::expected_step {{1.9e-3 {}} {1.4e-3 {}}} {} 1e-4 1.6e-3] 1.65e-3 1e-12]
} -result {ok ok}

test expected-4 {nothing known gives the fallback, small references are left out} -body {
    list [measure::expected_step {} {} 1e-4 1.6e-3] \
        [measure::expected_step {{1.2e-3 0} {1.3e-3 0.5e-4}} 2e-3 1e-4 1.6e-3] \
        [measure::expected_step {} 1.8e-3 1e-4 1.6e-3]
} -result {0.0016 0.002 0.0018}

test expected-5 {missing or garbled input fails} -body {
    list [catch {measure::expected_step {{1.2e-3}} {} 1e-4 1.6e-3}] \
        [catch {measure::expected_step {{1.2e-3 x}} {} 1e-4 1.6e-3}] \
        [catch {measure::expected_step {} 2e-3x 1e-4 1.6e-3}] \
        [catch {measure::expected_step {} {} 1e-4 {}}]
} -result {1 1 1 1}

# A 1 A spike 0.1 s wide each second, sampled densely on the spike
set spike_time {}
set spike_values {}
for {set k 0} {$k < 4} {incr k} {
    foreach {dt v} {0 0 0.45 0 0.5 1 0.55 0} {
        lappend spike_time [expr {$k + $dt}]
        lappend spike_values $v
    }
    for {set j 1} {$j <= 9} {incr j} {
        lappend spike_time [expr {$k + 0.55 + $j * 0.001}]
        lappend spike_values 0
    }
}
lappend spike_time 4.0
lappend spike_values 0

test average-1 {a spike sampled densely weighs by its width, not its samples} -body {
    list [near [measure::average $spike_time $spike_values 0 4] 0.05 1e-12] \
        [near [measure::average $spike_time $spike_values 0.2 3.2] 0.05 1e-12]
} -result {ok ok}

test average-2 {a ramp averages to its middle, ends interpolated} -body {
    near [measure::average {0 1 2} {0 2 4} 0.5 1.5] 2.0 1e-12
} -result ok

test average-3 {a repeated time is a step, whichever level comes first} -body {
    list [near [measure::average {0 1 1 2} {0 0 1 1} 0 2] 0.5 1e-12] \
        [near [measure::average {0 1 1 2} {1 1 0 0} 0 2] 0.5 1e-12]
} -result {ok ok}

test average-4 {a window outside the record or empty fails} -body {
    list [catch {measure::average {0 1 2} {0 1 2} -1 1}] \
        [catch {measure::average {0 1 2} {0 1 2} 1 3}] \
        [catch {measure::average {0 1 2} {0 1 2} 1 1}]
} -result {1 1 1}

test average-5 {missing, garbled or falling samples fail} -body {
    list [catch {measure::average {} {} 0 1}] \
        [catch {measure::average {0 1} {0} 0 1}] \
        [catch {measure::average {0 x 2} {0 1 2} 0 1}] \
        [catch {measure::average {0 2 1} {0 1 2} 0 1}]
} -result {1 1 1 1}

# ============================================================================
#  Simulator text output
# ============================================================================

test values-1 {named lines only} -body {
    measure::parse_values "Doing analysis at TEMP = 27.000000\n\
        vq                  =  3.934705e-01\ndelay = -1.5e-10\nNo. of Data Rows : 317"
} -result {vq 0.3934705 delay -1.5e-10}

test values-2 {named line with a garbled value fails} -body {
    measure::parse_values "vq = 3.9x-01"
} -returnCodes error -match glob -result {value of vq is not a number*}

cleanupTests
