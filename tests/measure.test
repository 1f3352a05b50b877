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
