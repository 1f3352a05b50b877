# ----------------------------------------------------------------------------
#  trim.tcl    Step and range figures at the ends of the trim code
# ----------------------------------------------------------------------------

namespace eval trim {
    namespace export end_codes end_figures summary rising_edge
    variable end_codes {0 1 30 31 -1 -30 -31}
}

proc trim::number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$what is not a number: \"$text\""
    }
    return [expr {double($text)}]
}

# Figures in mV of one slice from its thresholds in V, keyed by signed
# code, and its tap in V. A step is the threshold at the higher code minus
# the one at the lower, so it is positive where the trim works as meant.
# The range is the smaller shift of the two signs from code 0 to full
# code, and the span runs from code -31 to +31.
proc trim::end_figures {found tap} {
    variable end_codes
    foreach code $end_codes {
        if {![dict exists $found $code]} {
            error "no threshold at code $code"
        }
        set t($code) [number [dict get $found $code] "threshold at code $code"]
    }
    set tap [number $tap tap]
    set mv 1e3
    return [dict create \
        step_0_1     [expr {($t(1) - $t(0)) * $mv}] \
        step_30_31   [expr {($t(31) - $t(30)) * $mv}] \
        step_m1_0    [expr {($t(0) - $t(-1)) * $mv}] \
        step_m31_m30 [expr {($t(-30) - $t(-31)) * $mv}] \
        range_up     [expr {($t(31) - $t(0)) * $mv}] \
        range_down   [expr {($t(0) - $t(-31)) * $mv}] \
        span         [expr {($t(31) - $t(-31)) * $mv}] \
        offset       [expr {($t(0) - $tap) * $mv}]]
}

# Worst figures over several slices' end_figures: smallest and largest
# step, smallest range and span, and the untrimmed offset farthest from 0
# with its sign
proc trim::summary {figures} {
    if {[llength $figures] == 0} {
        error "no figures to sum up"
    }
    set steps {}
    set ranges {}
    set spans {}
    set offset {}
    foreach one $figures {
        foreach key {step_0_1 step_30_31 step_m1_0 step_m31_m30 range_up range_down span offset} {
            if {![dict exists $one $key]} {
                error "figures lack $key"
            }
            set value($key) [number [dict get $one $key] $key]
        }
        lappend steps $value(step_0_1) $value(step_30_31) $value(step_m1_0) $value(step_m31_m30)
        lappend ranges $value(range_up) $value(range_down)
        lappend spans $value(span)
        if {$offset eq {} || abs($value(offset)) > abs($offset)} {
            set offset $value(offset)
        }
    }
    return [dict create \
        step_min [tcl::mathfunc::min {*}$steps] \
        step_max [tcl::mathfunc::max {*}$steps] \
        range    [tcl::mathfunc::min {*}$ranges] \
        span     [tcl::mathfunc::min {*}$spans] \
        offset   $offset]
}

# ============================================================================
#  Threshold from below
# ============================================================================

# Input at which the decision turns high as the input rises from start in
# steps, each run begun by preset, a command that must leave a low
# decision below its input. A comparator whose last decision was high
# holds it well below its threshold, so a start that already decides
# high is moved down by ten steps and tried again, three times at most.
# Returns the midpoint of the last low and the first high input.
proc trim::rising_edge {decide preset start step steps} {
    set v [number $start start]
    set step [number $step step]
    if {$step <= 0} {
        error "step must be positive: $step"
    }
    if {![string is integer -strict $steps] || $steps < 1} {
        error "step limit must be a positive integer: \"$steps\""
    }
    for {set attempt 0} {1} {incr attempt} {
        if {[decision $preset $v] != 0} {
            error "preset below $v left a high decision"
        }
        if {[decision $decide $v] == 0} {
            break
        }
        if {$attempt == 2} {
            error "high decision at every start down to $v"
        }
        set v [expr {$v - 10 * $step}]
    }
    for {set used 0} {$used < $steps} {incr used} {
        set next [expr {$v + $step}]
        if {[decision $decide $next]} {
            return [expr {($v + $next) / 2.0}]
        }
        set v $next
    }
    error "no high decision within $steps steps of $step above $start"
}

proc trim::decision {command v} {
    set answer [{*}$command $v]
    if {$answer ne "0" && $answer ne "1"} {
        error "decision at $v is not 0 or 1: \"$answer\""
    }
    return $answer
}
