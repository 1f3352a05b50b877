# ----------------------------------------------------------------------
#  macro.tcl  whole macro with its logic: calibrations and codes
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set vdd    [bench::vdd]
set period $bench::period
set edge   $bench::first_edge
set taps   {0.74 0.76 0.78 0.80 0.82 0.84 0.86}

# Offsets forced on channels 0 to 6, as threshold shifts of every inp device
set forced {-0.025 -0.015 -0.005 0.005 0.015 0.025 0.030}

# Mode
# The upper run calibrates with VIN at tap 7 + 3 mV, walks down through
# taps 7 to 4 and then times the 100 mV step. The lower run calibrates with
# VIN at tap 1 - 3 mV, restarted by a RESETN pulse while its first search
# is half done, and walks up through taps 1 to 3. Each run stays within the
# CPU budget of one bench, and between them every tap is crossed both ways.
set mode [lindex $argv 0]
if {$mode ni {upper lower}} {
    error "usage: macro.tcl upper|lower"
}

# Schedule
# VIN reaches the gates on one slow mode, 8 ns at tt and about 10 ns at
# ss_cold, which the first move measures. Each point is then held until the
# move lies within its target (mV) at the hold's last evaluation, which the
# CODE register shows one cycle after the hold.
if {$mode eq "upper"} {
    set first_vin 0.863
    set walk {
        0.900 10    0.857 0.3   0.843 0.3   0.837 0.3   0.823 0.3   0.817 0.3
        0.803 0.3   0.797 0.3
    }
} else {
    set first_vin 0.737
    set walk {
        0.700 10    0.743 0.3   0.757 0.3   0.763 0.3   0.777 0.3   0.783 0.3
    }
}

# The 100 mV step for the settling time runs between points 10 mV from
# the taps. Within 3 mV of a tap the comparator regenerates slowly, its kick
# onto the shared VIN node varies from cycle to cycle, and the gates never
# repeat to 0.1 mV.
set step_from  0.750
set step_to    0.850

# Vectors
set gates {}
for {set k 0} {$k < 7} {incr k} {
    lappend gates xcore.xs$k.inp
}
set codes [bench::names code 7]
set written [concat resetn cal_done code_enable $codes $gates]
set saves [lmap node $written {string cat v( $node )}]
foreach node [concat [bench::names tx 35] [bench::names ty 35] \
        [bench::names cx 7] [bench::names cy 7]] {
    lappend saves v($node)
}

# Deck
set body [bench::macro_fixture \
    "Vdd vdd 0 pwl(0 0 20n {vdd})" \
    "Vresetn resetn 0 0" \
    "Vin vins 0 $first_vin"]
set deck [bench::write_deck macro {core registers} $body]
bench::start $deck 2u $saves 0.1n
set session $bench::session
ngspipe::command $session "option klu"

proc present {} {
    return [ngspipe::last $::bench::session time]
}

# Cycles for a move of VIN to come within target of its end by the hold's
# last evaluation, whose rising edge comes 2.4 ns after the move
proc hold_for {move target} {
    global tau period
    set needed [expr {$tau * log(abs($move) / $target) - 2.4e-9}]
    set cycles [expr {max(2, 1 + int(ceil($needed / $period)))}]
    if {$cycles > 60} {
        error "a move of $move V needs $cycles cycles to settle within $target V"
    }
    return $cycles
}

# ======================================================================
#  Forced offsets
# ======================================================================

# Each device's threshold is read first, so it keeps its corner. A change
# reaches the devices only when the transient starts.
set netlist [bench::setting SIGNOFF_NETLIST]
for {set k 0} {$k < 7} {incr k} {
    set offset [lindex $forced $k]
    foreach device [bench::input_devices $netlist xcore.xs$k inp] {
        set device "$device\[delvto\]"
        set nominal [ngspipe::reply $session "print $device" $device]
        ngspipe::command $session "alter $device = [expr {$nominal + $offset}]"
    }
}

# ======================================================================
#  Transient
# ======================================================================

# RESETN rises two cycles after the supply ramp. In the lower run it falls
# again after 30 cycles, with the trim words half searched.
bench::advance 6
bench::progress "supply up"
ngspipe::alter $session vresetn $vdd
if {$mode eq "lower"} {
    bench::advance 30
    ngspipe::alter $session vresetn 0
    bench::advance 2
    ngspipe::alter $session vresetn $vdd
}
bench::await_cal_done [expr {$bench::cycle + 60}] [expr {$bench::cycle + 80}]
bench::progress "calibration done"

# The first move gives the input mode's time constant
set points {}
set start [present]
lassign $walk volts target
ngspipe::alter $session vin $volts
bench::advance 4
set tau [bench::input_mode]
puts [format "input mode time constant %.2f ns" [expr {$tau * 1e9}]]
set hold [expr {[hold_for [expr {$volts - $first_vin}] [expr {$target * 1e-3}]] - 4}]
if {$hold > 0} {
    bench::advance $hold
}

set previous $volts
foreach {volts target} [lrange $walk 2 end] {
    set stop [present]
    lappend points [list $previous $start $stop]
    set start $stop
    ngspipe::alter $session vin $volts
    bench::advance [hold_for [expr {$volts - $previous}] [expr {$target * 1e-3}]]
    set previous $volts
}
set stop [present]
lappend points [list $previous $start $stop]
bench::progress "walk done"

if {$mode eq "upper"} {
    set start [present]
    ngspipe::alter $session vin $step_from
    bench::advance [hold_for [expr {$step_from - $previous}] 0.3e-3]
    set step_start [present]
    lappend points [list $step_from $start $step_start]

    # The step is held until one period moves the gates by well under the
    # tenth of the tolerance that its final level needs.
    set ratio [expr {exp(-$period / $tau)}]
    ngspipe::alter $session vin $step_to
    bench::advance [hold_for [expr {$step_to - $step_from}] [expr {0.05e-3 * $ratio / (1 - $ratio)}]]
    set step_stop [present]
    lappend points [list $step_to $step_start $step_stop]
}
bench::advance 2
set run_end [present]
bench::progress "run done"

# ======================================================================
#  Waveforms
# ======================================================================

set wave [file join [bench::setting SIGNOFF_DIR] macro.txt]
ngspipe::command $session "wrdata $wave [join [lrange $saves 0 [llength $written]-1]]"
set columns [measure::read_wrdata $wave]
set time_axis [lindex $columns 0]
foreach node $written column [lrange $columns 1 end] {
    set wave_of($node) $column
}

proc value_at {vector t} {
    global time_axis wave_of
    if {$t < [lindex $time_axis 0] || $t > [lindex $time_axis end]} {
        error "no sample of $vector at $t"
    }
    return [measure::interpolate $time_axis $wave_of($vector) $t]
}

# Logic level, or -1 for a mid-level (unknown) output
proc level_at {vector t} {
    global vdd
    set value [value_at $vector $t]
    if {$value > 0.8 * $vdd} { return 1 }
    if {$value < 0.2 * $vdd} { return 0 }
    return -1
}

proc word_at {t} {
    global codes
    set bits {}
    foreach node $codes {
        lappend bits [level_at $node $t]
    }
    return $bits
}

proc expected_word {volts} {
    global taps
    set bits {}
    foreach tap $taps {
        lappend bits [expr {$volts > $tap ? 1 : 0}]
    }
    return $bits
}

proc falling_edges_between {t1 t2} {
    global edge period
    set first [expr {$edge + $period / 2 + 25e-12}]
    return [expr {int(floor(($t2 - $first) / $period))
        - int(floor(($t1 - $first) / $period))}]
}

# Levels held by a bit over a window of the saved points: 0 or 1, or -1
# when it moves or sits between the levels anywhere in the window
proc held_level {vector first last} {
    global vdd session
    set range "$vector\[$first,$last\]"
    ngspipe::command $session "let held_low = vecmin($range)"
    ngspipe::command $session "let held_high = vecmax($range)"
    set low [ngspipe::reply $session "print held_low" held_low]
    set high [ngspipe::reply $session "print held_high" held_high]
    if {$low > 0.8 * $vdd} { return 1 }
    if {$high < 0.2 * $vdd} { return 0 }
    return -1
}

# First saved point at or after t
proc index_from {t} {
    global time_axis
    set lo 0
    set hi [llength $time_axis]
    while {$lo < $hi} {
        set middle [expr {($lo + $hi) / 2}]
        if {[lindex $time_axis $middle] < $t} {
            set lo [expr {$middle + 1}]
        } else {
            set hi $middle
        }
    }
    return $lo
}

# ======================================================================
#  Checks
# ======================================================================

set half [expr {$vdd / 2}]
set rise [measure::crossing $time_axis $wave_of(resetn) $half rise 0]
if {$mode eq "lower"} {
    set fall [measure::crossing $time_axis $wave_of(resetn) $half fall $rise]
    set rise [measure::crossing $time_axis $wave_of(resetn) $half rise $fall]
}
set errors 0

set done [measure::crossing $time_axis $wave_of(cal_done) $half rise $rise]
set enable [measure::crossing $time_axis $wave_of(code_enable) $half rise $rise]
set cycles [falling_edges_between $rise $done]
puts [format "calibration at VIN %.3f V: CAL_DONE on cycle %d" $first_vin $cycles]

# first CODE word, registered on the rising edge between code_enable
# and CAL_DONE and read in the low phase after it
set edges {}
for {set n 0} {[bench::rising_edge $n] < $done} {incr n} {
    if {[bench::rising_edge $n] > $enable} {
        lappend edges [bench::rising_edge $n]
    }
}
if {[llength $edges] != 1} {
    incr errors
    puts "[llength $edges] rising edges between code_enable and CAL_DONE"
} else {
    set word [word_at [expr {[lindex $edges 0] + 0.75 * $period}]]
    set expected [expected_word $first_vin]
    if {$word ne $expected} {
        incr errors
        puts "first code at VIN $first_vin V: $word, expected $expected"
    } else {
        puts "first code at VIN $first_vin V: $word"
    }
}

# trim and centring bits, at every saved point until RESETN falls
set first [index_from $done]
set last [expr {[index_from $run_end] - 1}]
foreach side {x y} {
    for {set k 0} {$k < 7} {incr k} {
        set trim($side,$k) 0
        for {set bit 0} {$bit < 5} {incr bit} {
            set level [held_level v(t$side[expr {5 * $k + $bit}]) $first $last]
            if {$level < 0} {
                incr errors
                puts "channel $k: trim bit t$side[expr {5 * $k + $bit}] moves or is unknown after CAL_DONE"
            } else {
                incr trim($side,$k) [expr {$level << $bit}]
            }
        }
        set level [held_level v(c$side$k) $first $last]
        if {$level != 0} {
            incr errors
            puts "channel $k: centring bit c$side$k is not held low after CAL_DONE"
        }
    }
}
for {set k 0} {$k < 7} {incr k} {
    puts [format "channel %d, forced %+3.0f mV: trim x %2d, y %2d" $k \
        [expr {[lindex $forced $k] * 1e3}] $trim(x,$k) $trim(y,$k)]
}

# codes, each read one cycle after its hold
foreach point $points {
    lassign $point volts start stop
    set t [expr {[bench::last_rising_before $stop] + 1.75 * $period}]
    set word [word_at $t]
    set expected [expected_word $volts]
    if {$word ne $expected} {
        incr errors
        puts [format "VIN %.3f V: code %s, expected %s" $volts $word $expected]
    } else {
        puts [format "VIN %.3f V: code %s" $volts $word]
    }
}

# settling of every gate after the step, seen at each rising clock edge,
# where the comparator takes its input
if {$mode eq "upper"} {
    set settle {}
    set first [expr {[index_from $step_start] - 1}]
    set last [expr {[index_from $step_stop] - 1}]
    set times [lrange $time_axis $first $last]
    for {set k 0} {$k < 7} {incr k} {
        set values [lrange $wave_of([lindex $gates $k]) $first $last]
        set seconds [measure::settle_time $times $values $step_start 1e-3 $period \
            [bench::rising_edge 0]]
        puts [format "channel %d gate within 1 mV %.2f ns after the step to %.3f V" \
            $k [expr {$seconds * 1e9}] $step_to]
        lappend settle [expr {$seconds * 1e9}]
    }
}
bench::finish

bench::report function_errors $errors
bench::report cal_cycles $cycles
if {$mode eq "upper"} {
    bench::report settle_ns [measure::largest $settle]
}
bench::report_cpu
