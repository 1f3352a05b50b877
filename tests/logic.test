# ----------------------------------------------------------------------------
#  logic.test    Calibration logic co-simulated in ngspice
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts lib measure.tcl]

# ============================================================================
#  Expected results
# ============================================================================

# The stand-in comparators trim by 1.6 mV a unit, and the centring unit
# holds half a step against the trim during the search. Each word is the
# offset over the step rounded to nearest and held to 31: 12.8, -5.2, 37.5,
# -32.5, 0, -1.9 and 19.4 steps.
set expected_words {13 -5 31 -31 0 -2 19}

# Falling edges from the RESETN rise: synchroniser 2, settling 1, sign 8,
# five SAR bits of 8, freeze 1 and handover 12
set search_cycle      11
set cal_fall_cycle    52
set code_enable_cycle 63
set cal_done_cycle    64

# ============================================================================
#  Co-simulation
# ============================================================================

proc cosim_names {} {
    set names {cal_fall_cycles code_enable_cycles cal_done_cycles
        reset_errors pulse_reset_errors trim_moves_after_cal centre_on_after_cal}
    for {set channel 0} {$channel < 7} {incr channel} {
        foreach name {trim_word search_cycles centre_on_cycles centre_off_cycles
                centre_stray} {
            lappend names ${name}_$channel
        }
    }
    return $names
}

# Every check of the deck must print exactly one number. A measure that
# could not run leaves its line empty or missing, and the log is refused.
proc read_cosim_log {log} {
    if {[regexp -line {^.*(Error|error:).*$} $log line]} {
        error "ngspice reported: $line"
    }
    set names [cosim_names]
    set kept {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s*=} $line -> name] && $name in $names} {
            lappend kept $line
        }
    }
    set values [measure::parse_values [join $kept \n]]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "the co-simulation printed no $name"
        }
    }
    return $values
}

proc run_cosim {deck vvp} {
    global root
    if {![file isfile $deck]} {
        error "no deck $deck"
    }
    if {![file isfile $vvp]} {
        error "no $vvp; build the logic first (make rtl)"
    }
    set command "cd [list $root] && ngspice -b [list $deck] 2>&1"
    if {[catch {exec -ignorestderr sh -c $command} log]} {
        error "ngspice failed on [file tail $deck]: [lindex [split $log \n] 0]"
    }
    return [read_cosim_log $log]
}

set deck [file join $root tests cases logic_cosim.sp]
set vvp  [file join $root build rtl calibration_cosim.vvp]
if {[catch {run_cosim $deck $vvp} values]} {
    set run_error $values
    set values {}
} else {
    set run_error ""
}

# A failed run fails every check that reads it
proc value {name} {
    if {$::run_error ne ""} {
        error $::run_error
    }
    return [dict get $::values $name]
}

# Whole numbers print bare, so a word with a mid-level bit cannot pass
proc whole {number} {
    if {$number == round($number)} {
        return [expr {int(round($number))}]
    }
    return $number
}

proc per_channel {name} {
    set list {}
    for {set channel 0} {$channel < 7} {incr channel} {
        lappend list [whole [value ${name}_$channel]]
    }
    return $list
}

proc repeated {value} {
    return [lrepeat 7 $value]
}

# ============================================================================
#  Sequence
# ============================================================================

test logic-1 {CAL falls before CODE is enabled, and CAL_DONE comes last} -body {
    set cal [value cal_fall_cycles]
    set code [value code_enable_cycles]
    set done [value cal_done_cycles]
    expr {$cal < $code && $code < $done}
} -result 1

test logic-2 {CAL_DONE rises within 64 cycles of RESETN} -body {
    expr {[value cal_done_cycles] <= 64}
} -result 1

test logic-3 {search, CAL, CODE enable and CAL_DONE fall on the planned cycles} -body {
    list [per_channel search_cycles] [whole [value cal_fall_cycles]] \
        [whole [value code_enable_cycles]] [whole [value cal_done_cycles]]
} -result [list [repeated $search_cycle] $cal_fall_cycle $code_enable_cycle \
    $cal_done_cycle]

test logic-4 {every output is at its reset level in reset and in a RESETN pulse} -body {
    list [whole [value reset_errors]] [whole [value pulse_reset_errors]]
} -result {0 0}

# ============================================================================
#  Words and centring
# ============================================================================

test logic-5 {each channel ends with its offset rounded to whole steps} -body {
    per_channel trim_word
} -result $expected_words

test logic-6 {no trim word moves after CAL falls} -body {
    whole [value trim_moves_after_cal]
} -result 0

test logic-7 {the centring unit rises with the search and falls with CAL} -body {
    list [per_channel centre_on_cycles] [per_channel centre_off_cycles]
} -result [list [repeated $search_cycle] [repeated $cal_fall_cycle]]

test logic-8 {centring is off outside the search and never on the bank's own node} -body {
    per_channel centre_stray
} -result [repeated 0]

test logic-9 {no centring bit is on or moves after CAL falls} -body {
    whole [value centre_on_after_cal]
} -result 0

# ============================================================================
#  Refused input
# ============================================================================

# A well-formed log with every check at 0
proc good_log {} {
    set lines {}
    foreach name [cosim_names] {
        lappend lines "$name = 0"
    }
    return [join $lines \n]
}

test logic-10 {a well-formed log passes the reader} -body {
    dict size [read_cosim_log [good_log]]
} -result [llength [cosim_names]]

test logic-11 {a log without one of its checks is refused} -body {
    read_cosim_log [regsub -line {^cal_done_cycles = 0$} [good_log] {}]
} -returnCodes error -result "the co-simulation printed no cal_done_cycles"

test logic-12 {a check that printed no number is refused} -body {
    read_cosim_log [regsub -line {^trim_word_3 = 0$} [good_log] {trim_word_3 = }]
} -returnCodes error -match glob -result {value of trim_word_3 is not a number*}

test logic-13 {a check printed twice is refused} -body {
    read_cosim_log "[good_log]\ncentre_stray_2 = 0"
} -returnCodes error -match glob -result {*centre_stray_2*twice*}

test logic-14 {a failed measure in the log is refused} -body {
    read_cosim_log "Error: measure  t_on  when(WHEN) : out of interval\n[good_log]"
} -returnCodes error -match glob -result {ngspice reported: Error: measure*}

test logic-15 {a missing deck is refused before ngspice runs} -body {
    run_cosim [file join $here cases no_such_deck.sp] $vvp
} -returnCodes error -match glob -result {no deck *no_such_deck.sp}

cleanupTests
