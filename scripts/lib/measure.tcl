# ----------------------------------------------------------------------------
#  measure.tcl    Threshold search, waveform and delay measurement
# ----------------------------------------------------------------------------

namespace eval measure {
    namespace export number decision vote bracket threshold track both_sides farthest \
        worst_magnitude largest read_wrdata crossing clock_to_output \
        parse_values settle_count vote_outcome expected_step average \
        gate_after boost_level bisect bisections
}

# ============================================================================
#  Checked values
# ============================================================================

# Tcl's own "string is double" accepts nan, inf, hex and padding, so a plain
# decimal pattern is used instead.
proc measure::number {text {what value}} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$what is not a number: \"$text\""
    }
    return [expr {double($text)}]
}

proc measure::decision {decide args} {
    set answer [{*}$decide {*}$args]
    if {$answer ne "0" && $answer ne "1"} {
        error "decision for [join $args] is not 0 or 1: \"$answer\""
    }
    return $answer
}

# One decision from several: any (a single 1 is enough), all (every one
# must be 1) or majority (more 1s than 0s; an even tie fails).
proc measure::vote {rule decisions} {
    if {[llength $decisions] == 0} {
        error "no decisions to vote on"
    }
    set ones 0
    foreach decision $decisions {
        if {$decision ne "0" && $decision ne "1"} {
            error "decision is not 0 or 1: \"$decision\""
        }
        incr ones $decision
    }
    set count [llength $decisions]
    switch -- $rule {
        any      { return [expr {$ones > 0}] }
        all      { return [expr {$ones == $count}] }
        majority {
            if {2 * $ones == $count} {
                error "tie in [join $decisions {}]"
            }
            return [expr {2 * $ones > $count}]
        }
        default  { error "rule must be any, all or majority: \"$rule\"" }
    }
}

# The outcome of a vote of count decisions once the decisions read so far
# fix it, or an empty string while the rest could still change it.
proc measure::vote_outcome {rule decisions count} {
    positive_count $count "vote size"
    if {[llength $decisions] > $count} {
        error "[llength $decisions] decisions for a vote of $count"
    }
    set ones 0
    foreach decision $decisions {
        if {$decision ne "0" && $decision ne "1"} {
            error "decision is not 0 or 1: \"$decision\""
        }
        incr ones $decision
    }
    set zeros [expr {[llength $decisions] - $ones}]
    set complete [expr {[llength $decisions] == $count}]
    switch -- $rule {
        any {
            if {$ones > 0} { return 1 }
            if {$complete} { return 0 }
        }
        all {
            if {$zeros > 0} { return 0 }
            if {$complete} { return 1 }
        }
        majority {
            if {2 * $ones > $count} { return 1 }
            if {2 * $zeros > $count} { return 0 }
            if {$complete} { error "tie in [join $decisions {}]" }
        }
        default { error "rule must be any, all or majority: \"$rule\"" }
    }
    return {}
}

proc measure::positive_count {count what} {
    if {![string is integer -strict $count] || $count < 1} {
        error "$what must be a positive integer: \"$count\""
    }
}

# ============================================================================
#  Threshold bisection
# ============================================================================

# Returns {lo hi} with decide(lo) = 0, decide(hi) = 1 and hi - lo below the
# resolution. Every call of decide counts against the step limit.
proc measure::bracket {decide lo hi resolution steps} {
    set lo [number $lo "window low end"]
    set hi [number $hi "window high end"]
    set resolution [number $resolution resolution]
    positive_count $steps "step limit"
    if {$hi <= $lo} {
        error "empty window $lo..$hi"
    }
    if {$resolution <= 0} {
        error "resolution must be positive: $resolution"
    }

    # bracket the threshold
    set used 2
    set low_answer [decision $decide $lo]
    set high_answer [decision $decide $hi]
    while {$low_answer != 0 || $high_answer != 1} {
        if {$low_answer == 1 && $high_answer == 0} {
            error "decision falls with input between $lo and $hi"
        }
        if {$used >= $steps} {
            error "window $lo..$hi does not bracket the threshold\
                after $used steps"
        }
        set width [expr {$hi - $lo}]
        incr used
        if {$low_answer == 1} {
            set lo [expr {$lo - $width}]
            set low_answer [decision $decide $lo]
        } else {
            set hi [expr {$hi + $width}]
            set high_answer [decision $decide $hi]
        }
    }

    # bisect
    while {$hi - $lo >= $resolution} {
        if {$used >= $steps} {
            error "bracket $lo..$hi still wider than $resolution\
                after $used steps"
        }
        incr used
        set middle [expr {($lo + $hi) / 2.0}]
        if {[decision $decide $middle]} {
            set hi $middle
        } else {
            set lo $middle
        }
    }
    return [list $lo $hi]
}

proc measure::threshold {decide lo hi resolution steps} {
    lassign [bracket $decide $lo $hi $resolution $steps] low high
    return [expr {($low + $high) / 2.0}]
}

# Bisection that probes an end of the window only when the search has run
# into it, for a threshold that usually lies inside the window: a window of
# width w then takes log2(w / resolution) probes, two fewer than bracket.
# Returns {lo hi} with decide(lo) = 0 and decide(hi) = 1 from probes, hi -
# lo below the resolution. An end that decides like the inside widens the
# window by its first width on that side. Every call of decide counts
# against the step limit.
proc measure::bisect {decide lo hi resolution steps} {
    set one [list apply {{decide inputs} {
        list [measure::decision $decide [lindex $inputs 0]]
    }} $decide]
    return [lindex [bisections $one [list $lo] [list $hi] $resolution $steps] 0]
}

# The same for several channels at once, as brackets is to bracket: every
# call of decide takes an input for each channel and decides them all, and
# counts one step. A channel that is done is probed at its midpoint, whose
# answer is not used. Returns one {lo hi} a channel.
proc measure::bisections {decide lows highs resolution steps} {
    lassign [windows $lows $highs $resolution $steps] low high resolution
    set count [llength $low]
    set width [lmap lo $low hi $high {expr {$hi - $lo}}]
    set low_seen [lrepeat $count 0]
    set high_seen [lrepeat $count 0]
    set used 0
    while {1} {
        set inputs {}
        set moves {}
        for {set k 0} {$k < $count} {incr k} {
            set lo [lindex $low $k]
            set hi [lindex $high $k]
            if {$hi - $lo >= $resolution} {
                lappend moves bisect
                lappend inputs [expr {($lo + $hi) / 2.0}]
            } elseif {[lindex $low_seen $k] && [lindex $high_seen $k]} {
                lappend moves done
                lappend inputs [expr {($lo + $hi) / 2.0}]
            } elseif {![lindex $low_seen $k]} {
                lappend moves low_end
                lappend inputs $lo
            } else {
                lappend moves high_end
                lappend inputs $hi
            }
        }
        set open [lsearch -all -not -exact $moves done]
        if {[llength $open] == 0} {
            break
        }
        if {$used >= $steps} {
            set channels {}
            foreach k $open {
                lappend channels "$k ([lindex $low $k]..[lindex $high $k])"
            }
            error "channels [join $channels {, }] not bracketed within\
                $resolution after $used steps"
        }
        incr used

        set answers [decisions $decide $inputs]
        foreach k $open {
            set input [lindex $inputs $k]
            set answer [lindex $answers $k]
            switch [lindex $moves $k] {
                bisect {
                    if {$answer} {
                        lset high $k $input
                        lset high_seen $k 1
                    } else {
                        lset low $k $input
                        lset low_seen $k 1
                    }
                }
                low_end {
                    if {$answer} {
                        # the threshold lies below the window
                        lset high $k $input
                        lset low $k [expr {$input - [lindex $width $k]}]
                        lset high_seen $k 1
                    } else {
                        lset low_seen $k 1
                    }
                }
                high_end {
                    if {!$answer} {
                        # the threshold lies above the window
                        lset low $k $input
                        lset high $k [expr {$input + [lindex $width $k]}]
                        lset low_seen $k 1
                    } else {
                        lset high_seen $k 1
                    }
                }
            }
        }
    }

    set found {}
    foreach lo $low hi $high {
        lappend found [list $lo $hi]
    }
    return $found
}

# Threshold near a good guess: probes step by the resolution from the guess
# towards the threshold until the decision changes, and the midpoint of
# the last two probes is returned. With from = below the change is always
# taken from a low decision to a high one, stepping down first where the
# guess decides high, so a comparator with memory is met from the same
# side at every call. A drop larger than the resolution steps down that
# far at a time, which crosses the band of a comparator with memory in
# fewer probes. Every call of decide counts against the step limit.
proc measure::track {decide guess resolution steps {from either} {drop {}}} {
    set guess [number $guess guess]
    set resolution [number $resolution resolution]
    positive_count $steps "step limit"
    if {$resolution <= 0} {
        error "resolution must be positive: $resolution"
    }
    if {$from ni {either below}} {
        error "approach must be either or below: \"$from\""
    }
    if {$drop eq {}} {
        set drop $resolution
    }
    set drop [number $drop drop]
    if {$drop < $resolution} {
        error "drop $drop is finer than the resolution $resolution"
    }

    set v $guess
    set answer [decision $decide $v]
    set used 1
    if {$from eq "below"} {
        while {$answer} {
            if {$used >= $steps} {
                error "no low decision within $steps steps of $drop below $guess"
            }
            set v [expr {$v - $drop}]
            set answer [decision $decide $v]
            incr used
        }
    }
    set direction [expr {$answer ? -1 : 1}]
    for {} {$used < $steps} {incr used} {
        set next [expr {$v + $direction * $resolution}]
        if {[decision $decide $next] != $answer} {
            return [expr {($v + $next) / 2.0}]
        }
        set v $next
    }
    error "no change of decision within $steps steps of $resolution from $guess"
}

# ============================================================================
#  Comparator with memory
# ============================================================================

# Each probe is called as {*}$decide $preset $v. The preset input must lie on
# its own side of every probe, or it would not force the previous decision.
proc measure::preset_probe {decide preset side value} {
    if {($side eq "below" && $preset >= $value)
            || ($side eq "above" && $preset <= $value)} {
        error "preset $preset is not $side probe $value"
    }
    return [decision $decide $preset $value]
}

# Returns {after_low after_high}, the thresholds found with the previous
# decision forced to 0 and to 1.
proc measure::both_sides {decide lo hi resolution steps below above} {
    set below [number $below "low preset"]
    set above [number $above "high preset"]
    set after_low [threshold [list [namespace current]::preset_probe \
        $decide $below below] $lo $hi $resolution $steps]
    set after_high [threshold [list [namespace current]::preset_probe \
        $decide $above above] $lo $hi $resolution $steps]
    return [list $after_low $after_high]
}

proc measure::farthest {thresholds target} {
    set target [number $target target]
    if {[llength $thresholds] == 0} {
        error "no thresholds given"
    }
    set pick {}
    foreach value $thresholds {
        set value [number $value threshold]
        set distance [expr {abs($value - $target)}]
        if {$pick eq {} || $distance > $best} {
            set pick $value
            set best $distance
        }
    }
    return $pick
}

# ============================================================================
#  Worst case picks
# ============================================================================

proc measure::worst_magnitude {values} {
    return [farthest $values 0]
}

proc measure::largest {values} {
    if {[llength $values] == 0} {
        error "no values given"
    }
    set pick {}
    foreach value $values {
        set value [number $value]
        if {$pick eq {} || $value > $pick} {
            set pick $value
        }
    }
    return $pick
}

# ============================================================================
#  Waveforms
# ============================================================================

# Returns {time values ...}, one list per vector written. Every pair of
# columns in a wrdata file repeats the time, which must agree row by row.
proc measure::read_wrdata {path} {
    if {![file isfile $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set columns {}
    set row 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {$columns eq {}} {
            set columns [llength $fields]
            if {$columns % 2 != 0} {
                error "$path row $row: odd column count $columns"
            }
            set vectors [lrepeat [expr {$columns / 2 + 1}] {}]
        } elseif {[llength $fields] != $columns} {
            error "$path row $row: [llength $fields] columns, expected $columns"
        }
        set numbers {}
        foreach field $fields {
            lappend numbers [number $field "$path row $row field"]
        }
        set time [lindex $numbers 0]
        for {set column 0} {$column < $columns} {incr column 2} {
            if {[lindex $numbers $column] != $time} {
                error "$path row $row: time columns differ"
            }
            lset vectors [expr {$column / 2 + 1}] end+1 \
                [lindex $numbers $column+1]
        }
        lset vectors 0 end+1 $time
    }
    if {$row == 0} {
        error "waveform file $path is empty"
    }
    return $vectors
}

# First time at or after t0 where the signal crosses level in the given
# direction, interpolated between samples.
proc measure::crossing {time values level direction t0} {
    set level [number $level level]
    set t0 [number $t0 "start time"]
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall: \"$direction\""
    }
    if {[llength $time] != [llength $values]} {
        error "time and values differ in length"
    }
    for {set i 1} {$i < [llength $time]} {incr i} {
        set t1 [lindex $time $i-1]
        set t2 [lindex $time $i]
        set v1 [lindex $values $i-1]
        set v2 [lindex $values $i]
        if {$t2 < $t0} {
            continue
        }
        if {$direction eq "rise"} {
            set crosses [expr {$v1 < $level && $v2 >= $level}]
        } else {
            set crosses [expr {$v1 > $level && $v2 <= $level}]
        }
        if {!$crosses} {
            continue
        }
        set when [expr {$t1 + ($level - $v1) / ($v2 - $v1) * ($t2 - $t1)}]
        if {$when >= $t0} {
            return $when
        }
    }
    error "signal does not $direction through $level after $t0"
}

# Time from the clock rising through vdd/2 at or after t0 to the output
# crossing vdd/2 in the given direction.
proc measure::clock_to_output {time clock output vdd direction t0} {
    set half [expr {[number $vdd vdd] / 2.0}]
    set edge [crossing $time $clock $half rise $t0]
    foreach sense {rise fall} {
        if {![catch {crossing $time $output $half $sense $t0} early]
                && $early < $edge} {
            error "output moved at $early, before the clock edge at $edge"
        }
    }
    set change [crossing $time $output $half $direction $edge]
    return [expr {$change - $edge}]
}

# Time average over from..to of a sampled signal, by the trapezoid rule on
# the samples as they lie, with the ends interpolated. Simulator time steps
# crowd around fast edges, so a plain mean of the samples would weigh the
# edges too much. Samples at a repeated time are taken in their order.
proc measure::average {time values from to} {
    set from [number $from "window start"]
    set to [number $to "window end"]
    if {$to <= $from} {
        error "empty window $from..$to"
    }
    if {[llength $time] != [llength $values]} {
        error "time and values differ in length"
    }
    if {[llength $time] < 2} {
        error "record holds fewer than two samples"
    }
    set area 0.0
    set previous_t {}
    foreach t $time v $values {
        set t [number $t "sample time"]
        set v [number $v "sample value"]
        if {$previous_t ne {}} {
            if {$t < $previous_t} {
                error "sample times fall at $t"
            }
            set lo [expr {max($previous_t, $from)}]
            set hi [expr {min($t, $to)}]
            if {$hi > $lo} {
                set slope [expr {($v - $previous_v) / ($t - $previous_t)}]
                set v_lo [expr {$previous_v + $slope * ($lo - $previous_t)}]
                set v_hi [expr {$previous_v + $slope * ($hi - $previous_t)}]
                set area [expr {$area + 0.5 * ($v_lo + $v_hi) * ($hi - $lo)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    if {$from < [lindex $time 0] || $to > $previous_t} {
        error "window $from..$to lies outside the record"
    }
    return [expr {$area / ($to - $from)}]
}

# ============================================================================
#  Simulator text output
# ============================================================================

# Reads "name = number" lines into a dict. Lines whose left side holds a
# space (such as ngspice's "Doing analysis at TEMP = 27") are not names.
proc measure::parse_values {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([^\s=]+)\s*=\s*(\S*)} $line -> name value]} {
            continue
        }
        if {[dict exists $values $name]} {
            error "\"$name\" appears twice"
        }
        dict set values $name [number $value "value of $name"]
    }
    return $values
}

# ============================================================================
#  Several thresholds at once
# ============================================================================

# Replies of a decision that takes one input a channel
proc measure::decisions {decide inputs} {
    set answers [{*}$decide $inputs]
    if {[llength $answers] != [llength $inputs]} {
        error "[llength $answers] decisions for [llength $inputs] inputs:\
            \"$answers\""
    }
    foreach answer $answers {
        if {$answer ne "0" && $answer ne "1"} {
            error "decision for [join $inputs] is not 0 or 1: \"$answers\""
        }
    }
    return $answers
}

# Checked windows of a search over several channels: returns the low
# ends, the high ends and the resolution as numbers, and fails on an empty
# or unpaired window, a resolution that is not positive or a bad step limit
proc measure::windows {lows highs resolution steps} {
    set count [llength $lows]
    if {$count == 0} {
        error "no windows given"
    }
    if {[llength $highs] != $count} {
        error "$count low ends and [llength $highs] high ends"
    }
    set resolution [number $resolution resolution]
    positive_count $steps "step limit"
    if {$resolution <= 0} {
        error "resolution must be positive: $resolution"
    }
    set low {}
    set high {}
    foreach lo $lows hi $highs {
        set lo [number $lo "window low end"]
        set hi [number $hi "window high end"]
        if {$hi <= $lo} {
            error "empty window $lo..$hi"
        }
        lappend low $lo
        lappend high $hi
    }
    return [list $low $high $resolution]
}

# Returns one {lo hi} a channel, as bracket does for one, when every call
# of decide takes an input for each channel and decides them all. Each call
# counts one step against the limit, and channels already within the
# resolution are probed at their midpoint, whose answer is not used.
proc measure::brackets {decide lows highs resolution steps} {
    lassign [windows $lows $highs $resolution $steps] low high resolution
    set count [llength $low]

    set low_answers [decisions $decide $low]
    set high_answers [decisions $decide $high]
    set used 2
    while {1} {
        set inputs {}
        set moves {}
        for {set k 0} {$k < $count} {incr k} {
            set lo [lindex $low $k]
            set hi [lindex $high $k]
            set low_answer [lindex $low_answers $k]
            set high_answer [lindex $high_answers $k]
            if {$low_answer == 1 && $high_answer == 0} {
                error "decision of channel $k falls with input between\
                    $lo and $hi"
            }
            if {$low_answer == 1} {
                lappend moves widen_low
                lappend inputs [expr {2 * $lo - $hi}]
            } elseif {$high_answer == 0} {
                lappend moves widen_high
                lappend inputs [expr {2 * $hi - $lo}]
            } elseif {$hi - $lo >= $resolution} {
                lappend moves bisect
                lappend inputs [expr {($lo + $hi) / 2.0}]
            } else {
                lappend moves done
                lappend inputs [expr {($lo + $hi) / 2.0}]
            }
        }
        set open [lsearch -all -not -exact $moves done]
        if {[llength $open] == 0} {
            break
        }
        if {$used >= $steps} {
            set channels {}
            foreach k $open {
                lappend channels "$k ([lindex $low $k]..[lindex $high $k])"
            }
            error "channels [join $channels {, }] not within $resolution\
                after $used steps"
        }
        incr used

        set answers [decisions $decide $inputs]
        foreach k $open {
            set input [lindex $inputs $k]
            set answer [lindex $answers $k]
            switch [lindex $moves $k] {
                widen_low {
                    lset low $k $input
                    lset low_answers $k $answer
                }
                widen_high {
                    lset high $k $input
                    lset high_answers $k $answer
                }
                bisect {
                    if {$answer} {
                        lset high $k $input
                    } else {
                        lset low $k $input
                    }
                }
            }
        }
    }

    set found {}
    foreach lo $low hi $high {
        lappend found [list $lo $hi]
    }
    return $found
}

proc measure::thresholds {decide lows highs resolution steps} {
    set found {}
    foreach pair [brackets $decide $lows $highs $resolution $steps] {
        lassign $pair low high
        lappend found [expr {($low + $high) / 2.0}]
    }
    return $found
}

# ============================================================================
#  Settling
# ============================================================================

# Linear interpolation at x inside a rising list of times
proc measure::interpolate {times levels x} {
    set lo 0
    set hi [expr {[llength $times] - 1}]
    while {$hi - $lo > 1} {
        set middle [expr {($lo + $hi) / 2}]
        if {[lindex $times $middle] <= $x} {
            set lo $middle
        } else {
            set hi $middle
        }
    }
    set t1 [lindex $times $lo]
    set t2 [lindex $times $hi]
    set v1 [lindex $levels $lo]
    set v2 [lindex $levels $hi]
    return [expr {$v1 + ($v2 - $v1) * ($x - $t1) / ($t2 - $t1)}]
}

# Time from start until the signal, sampled once a period at edge plus a
# whole number of periods, stays within tolerance of its last sample. A
# ripple locked to the period then looks the same at every sample. The time
# is interpolated on the deviation between the last sample outside the
# tolerance and the next one, and a signal already within the tolerance at
# the first sample counts as settled there. The last sample is only trusted
# as the final value when the one before it lies within a tenth of the
# tolerance of it.
proc measure::settle_time {time values start tolerance period edge} {
    set start [number $start "start time"]
    set tolerance [number $tolerance tolerance]
    set period [number $period period]
    set edge [number $edge "sampling edge"]
    if {$tolerance <= 0} {
        error "tolerance must be positive: $tolerance"
    }
    if {$period <= 0} {
        error "period must be positive: $period"
    }
    if {[llength $time] != [llength $values]} {
        error "time and values differ in length"
    }
    if {[llength $time] < 2} {
        error "record holds fewer than two samples"
    }
    set times {}
    set levels {}
    foreach t $time v $values {
        set t [number $t "sample time"]
        if {[llength $times] > 0 && $t <= [lindex $times end]} {
            error "sample times do not rise at $t"
        }
        lappend times $t
        lappend levels [number $v "sample value"]
    }
    set end [lindex $times end]
    if {$start < [lindex $times 0] || $start > $end} {
        error "start $start lies outside the record"
    }

    # one sample a period
    set n [expr {int(ceil(($start - $edge) / $period - 1e-9))}]
    set instants {}
    set samples {}
    for {set t [expr {$edge + $n * $period}]} {$t <= $end} \
            {set t [expr {$edge + [incr n] * $period}]} {
        lappend instants $t
        lappend samples [interpolate $times $levels $t]
    }
    if {[llength $samples] < 3} {
        error "record holds under three periods after $start"
    }
    set final [lindex $samples end]
    set drift [expr {abs([lindex $samples end-1] - $final)}]
    if {$drift > $tolerance / 10.0} {
        error "signal still moves by $drift in the last period"
    }

    # last sample outside the tolerance
    for {set j [expr {[llength $samples] - 1}]} {$j >= 0} {incr j -1} {
        if {abs([lindex $samples $j] - $final) > $tolerance} {
            break
        }
    }
    if {$j < 0} {
        return [expr {[lindex $instants 0] - $start}]
    }
    set d1 [expr {abs([lindex $samples $j] - $final)}]
    set d2 [expr {abs([lindex $samples $j+1] - $final)}]
    set t1 [lindex $instants $j]
    set when [expr {$t1 + ($d1 - $tolerance) / ($d1 - $d2) * $period}]
    return [expr {$when - $start}]
}

# Time constant of a signal settling on one exponential, from three samples
# one period apart. The ratio of the second move to the first gives it.
proc measure::decay_time {samples period} {
    set period [number $period period]
    if {$period <= 0} {
        error "period must be positive: $period"
    }
    if {[llength $samples] != 3} {
        error "three samples needed, not [llength $samples]"
    }
    lassign [lmap sample $samples {number $sample sample}] first middle last
    set early [expr {$middle - $first}]
    set late [expr {$last - $middle}]
    if {$early == 0 || $late / $early <= 0 || $late / $early >= 1} {
        error "samples $samples do not settle"
    }
    return [expr {-$period / log($late / $early)}]
}

# Evaluations to hold an input after a move, so that a single-pole input
# of time constant tau has settled to the tolerance by the rising edge of
# the last one. The move is made lead before the first rising edge, and
# every decision reads at least two evaluations.
proc measure::settle_count {move tolerance tau period lead} {
    set move [number $move move]
    set tolerance [number $tolerance tolerance]
    set tau [number $tau "time constant"]
    set period [number $period period]
    set lead [number $lead lead]
    if {$tolerance <= 0 || $tau <= 0 || $period <= 0 || $lead < 0} {
        error "tolerance, time constant and period must be positive and\
            lead not negative: $tolerance $tau $period $lead"
    }
    set wait [expr {$tau * log(max(abs($move), $tolerance) / $tolerance)}]
    return [expr {max(2, 1 + int(ceil(($wait - $lead) / $period)))}]
}

# Level of a single-pole input of time constant tau that starts at gate
# and is driven from level for hold seconds
proc measure::gate_after {gate level hold tau} {
    set gate [number $gate "gate level"]
    set level [number $level "drive level"]
    set hold [number $hold "hold time"]
    set tau [number $tau "time constant"]
    if {$hold < 0 || $tau <= 0} {
        error "hold must not be negative and the time constant must be\
            positive: $hold $tau"
    }
    return [expr {$level + ($gate - $level) * exp(-$hold / $tau)}]
}

# Drive level that takes a single-pole input of time constant tau from
# gate to target in exactly hold seconds. A move of the input source is
# overdriven this way for one period, and then held at the target, so that
# the gate is on the target well before the evaluation that is read.
proc measure::boost_level {gate target hold tau} {
    set gate [number $gate "gate level"]
    set target [number $target "target level"]
    set hold [number $hold "hold time"]
    set tau [number $tau "time constant"]
    if {$hold <= 0 || $tau <= 0} {
        error "hold and time constant must be positive: $hold $tau"
    }
    set remain [expr {exp(-$hold / $tau)}]
    return [expr {($target - $gate * $remain) / (1.0 - $remain)}]
}

# ============================================================================
#  Search guesses
# ============================================================================

# Next step of a stepped threshold, for placing the first probe. recent
# holds {measured reference} pairs of the last steps, where reference is
# the matching step of a known sequence or empty. With a reference for the
# next step, that reference is scaled by the mean ratio of the recent
# steps to theirs, leaving out references smaller than floor. Without one,
# the mean of the recent steps is used, and without any, the fallback.
proc measure::expected_step {recent reference floor fallback} {
    set floor [number $floor floor]
    set fallback [number $fallback fallback]
    set measured {}
    set ratios {}
    foreach pair $recent {
        if {[llength $pair] != 2} {
            error "recent step is not a measured and reference pair: \"$pair\""
        }
        lassign $pair value other
        set value [number $value "recent step"]
        lappend measured $value
        if {$other ne {}} {
            set other [number $other "reference step"]
            if {abs($other) >= $floor && $other != 0} {
                lappend ratios [expr {$value / $other}]
            }
        }
    }
    if {$reference ne {}} {
        set reference [number $reference "reference step"]
        if {[llength $ratios] == 0} {
            return $reference
        }
        return [expr {$reference * [tcl::mathop::+ {*}$ratios] / [llength $ratios]}]
    }
    if {[llength $measured] > 0} {
        return [expr {[tcl::mathop::+ {*}$measured] / [llength $measured]}]
    }
    return $fallback
}
