# ----------------------------------------------------------------------------
#  logic.test    Calibration logic co-simulated in ngspice
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts lib measure.tcl]

# The stand-in comparators trim by 1.6 mV a unit. The SAR keeps the largest
# magnitude that does not overcorrect, so each word is the offset divided by
# the step, rounded towards zero and held to 31.
set expected_words {12 -5 31 -31 0 -1 20}

proc run_cosim {} {
    global root
    set vvp [file join $root build rtl calibration_cosim.vvp]
    if {![file isfile $vvp]} {
        error "no $vvp; build the logic first"
    }
    set deck [file join $root tests cases logic_cosim.sp]
    set log [exec -ignorestderr sh -c "cd [list $root] && ngspice -b [list $deck] 2>&1"]
    if {[regexp -line {^.*(Error|error:).*$} $log line]} {
        error "ngspice reported: $line"
    }

    # the deck's echo lines, each printed once
    set kept {}
    foreach line [split $log \n] {
        if {[regexp {^(cal_fall_cycles|code_enable_cycles|cal_done_cycles|trim_word_\d|trim_moves_after_cal) = } $line]} {
            lappend kept $line
        }
    }
    return [measure::parse_values [join $kept \n]]
}

set values [run_cosim]

test logic-1 {CAL falls before CODE is enabled, and CAL_DONE comes last} -body {
    set cal [dict get $values cal_fall_cycles]
    set code [dict get $values code_enable_cycles]
    set done [dict get $values cal_done_cycles]
    expr {$cal < $code && $code < $done}
} -result 1

test logic-2 {CAL_DONE rises within 64 cycles of RESETN} -body {
    expr {[dict get $values cal_done_cycles] <= 64}
} -result 1

test logic-3 {each channel keeps the largest word that does not overcorrect} -body {
    set words {}
    for {set channel 0} {$channel < 7} {incr channel} {
        lappend words [expr {int([dict get $values trim_word_$channel])}]
    }
    set words
} -result $expected_words

test logic-4 {no trim word moves after CAL falls} -body {
    expr {int([dict get $values trim_moves_after_cal])}
} -result 0

cleanupTests
