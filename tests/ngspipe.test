# ----------------------------------------------------------------------------
#  ngspipe.test    Tests of the ngspice pipe-mode driver
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib ngspipe.tcl]

proc near {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return ok
    }
    return "$actual, expected $expected within $tolerance"
}

# RC of 1 kOhm and 1 nF charged from 1 V, tau of 1 us
set deck [file join $here cases ngspipe_rc.cir]
set tau 1e-6

proc charge {start target elapsed} {
    return [expr {$target + ($start - $target) * exp(-$elapsed / $::tau)}]
}

# ============================================================================
#  Continued transient
# ============================================================================

test ngspipe-1 {run, alter the source and continue the same transient} -setup {
    set session [ngspipe::open $deck {1n 3u uic}]
} -body {
    ngspipe::command $session "save v(out)"
    set first [ngspipe::run_to $session 1e-6]
    set charged [ngspipe::last $session v(out)]
    ngspipe::alter $session vsupply 0.25
    set second [ngspipe::run_to $session 2e-6]
    set settled [ngspipe::last $session v(out)]

    set expected_first [charge 0 1 $first]
    list [expr {$first >= 1e-6 && $first < 1.01e-6}] \
        [expr {$second >= 2e-6 && $second < 2.01e-6}] \
        [near $charged $expected_first 1e-4] \
        [near $settled [charge $expected_first 0.25 [expr {$second - $first}]] \
            1e-4] \
        [near [ngspipe::value_at $session v(out) 0.5e-6] [charge 0 1 0.5e-6] \
            1e-4] \
        [near [ngspipe::value_at $session v(out) 1.5e-6] \
            [charge $expected_first 0.25 [expr {1.5e-6 - $first}]] 1e-4]
} -cleanup {
    ngspipe::close $session
} -result {1 1 ok ok ok ok}

test ngspipe-2 {only saved vectors are kept} -setup {
    set session [ngspipe::open $deck {1n 3u uic}]
} -body {
    ngspipe::command $session "save v(out)"
    ngspipe::run_to $session 0.2e-6
    ngspipe::last $session v(in)
} -cleanup {
    ngspipe::close $session
} -returnCodes error -match glob -result {unexpected reply*not available*}

test ngspipe-3 {stop times must move forward and stay inside the run} -setup {
    set session [ngspipe::open $deck {1n 3u uic}]
} -body {
    ngspipe::run_to $session 1e-6
    list [catch {ngspipe::run_to $session 0.5e-6}] \
        [catch {ngspipe::value_at $session v(out) 2e-6}] \
        [catch {ngspipe::run_to $session 4e-6}]
} -cleanup {
    ngspipe::close $session
} -result {1 1 1}

# ============================================================================
#  Failures
# ============================================================================

test ngspipe-4 {deck with an error} -body {
    ngspipe::open [file join $here cases ngspipe_error.cir] {1n 3u uic}
} -returnCodes error -match glob -result {ngspice did not load*unknown subckt*}

test ngspipe-5 {missing deck} -body {
    ngspipe::open [file join $here cases ngspipe_missing.cir] {1n 3u uic}
} -returnCodes error -match glob -result {no deck*}

test ngspipe-6 {unknown source} -setup {
    set session [ngspipe::open $deck {1n 3u uic}]
} -body {
    ngspipe::run_to $session 0.1e-6
    ngspipe::alter $session vnone 0.5
} -cleanup {
    ngspipe::close $session
} -returnCodes error -match glob -result {ngspice failed*no such device*}

cleanupTests
