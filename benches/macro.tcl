# ----------------------------------------------------------------------
#  macro.tcl  whole macro with its logic: calibrations and codes
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set vdd    [bench::vdd]
set period $bench::period
set edge   $bench::first_edge
set taps   {0.74 0.76 0.78 0.80 0.82 0.84 0.86}

# Schedule
# The supply ramps in 20 ns and RESETN rises two cycles later. Code checks
# sit 2.5 ns before the end of each hold, in the low phase. VIN reaches the
# seven input filters through 1 kOhm, a slow mode of about 7 ns, so each
# hold is long enough to settle its move to 0.5 mV before the checked
# evaluation.
set reset_rise  34e-9
set first_point [expr {$reset_rise + 66 * $period}]
set points {}
lappend points [list [expr {[lindex $taps 0] - 3e-3}] 12]
lappend points [list [expr {[lindex $taps 0] + 3e-3}] 6]
foreach tap [lrange $taps 1 end] {
    lappend points [list [expr {$tap - 3e-3}] 8] [list [expr {$tap + 3e-3}] 6]
}
lappend points {0.70 12} {0.90 12}

set vin_pwl [list 0 0.90 $first_point 0.90]
set time $first_point
set checks {}
foreach point $points {
    lassign $point volts hold
    lappend vin_pwl [expr {$time + 50e-12}] $volts
    set time [expr {$time + $hold * $period}]
    lappend vin_pwl $time $volts
    lappend checks [list [expr {$time - 2.5e-9}] $volts]
}
set reset_fall  [expr {$time + 1e-9}]
set second_rise [expr {$reset_fall + 2 * $period}]
lappend vin_pwl [expr {$reset_fall + 50e-12}] 0.70
set stop [expr {$second_rise + 66 * $period + 5e-9}]

set resetn_pwl [list 0 0 $reset_rise 0 [expr {$reset_rise + 50e-12}] {vdd} \
    $reset_fall {vdd} [expr {$reset_fall + 50e-12}] 0 \
    $second_rise 0 [expr {$second_rise + 50e-12}] {vdd}]

# Deck
set vectors [concat resetn cal_done [bench::names code 7] \
    [bench::names tx 35] [bench::names ty 35]]
set saves {}
foreach vector $vectors {
    lappend saves v($vector)
}
set wave [file join [bench::setting SIGNOFF_DIR] macro.txt]
set body [bench::macro_fixture \
    "Vdd vdd 0 pwl(0 0 20n {vdd})" \
    "Vresetn resetn 0 pwl([join $resetn_pwl { }])" \
    "Vin vins 0 pwl([join $vin_pwl { }])"]
append body "
.control
set num_threads=1
option interp
save [join $saves { }]
tran 0.1n $stop
wrdata $wave [join $saves { }]
.endc
"
set deck [bench::write_deck macro {slice core registers} $body]
if {[catch {exec ngspice -b $deck 2>@1} log]} {
    puts $log
    error "ngspice failed on the macro deck"
}
if {[regexp -line {^.*(Error|error:).*$} $log line]} {
    error "ngspice reported: $line"
}

# Waveforms
set columns [measure::read_wrdata $wave]
set time_axis [lindex $columns 0]
set index 1
foreach vector $vectors {
    set wave_of($vector) [lindex $columns $index]
    incr index
}

proc value_at {vector t} {
    global time_axis wave_of
    set i [expr {int(round(($t - [lindex $time_axis 0]) / 0.1e-9))}]
    if {$i < 0 || $i >= [llength $time_axis] || abs([lindex $time_axis $i] - $t) > 0.06e-9} {
        error "no sample of $vector at $t"
    }
    return [lindex $wave_of($vector) $i]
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
    set bits {}
    for {set k 0} {$k < 7} {incr k} {
        lappend bits [level_at code$k $t]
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

proc trim_word {channel t} {
    set x 0
    set y 0
    for {set bit 0} {$bit < 5} {incr bit} {
        set x [expr {$x | ([level_at tx[expr {5 * $channel + $bit}] $t] << $bit)}]
        set y [expr {$y | ([level_at ty[expr {5 * $channel + $bit}] $t] << $bit)}]
    }
    return [list $x $y]
}

# Checks
set errors 0
set cycles {}
foreach {rise until volts} [list $reset_rise $reset_fall 0.90 $second_rise $stop 0.70] {
    set done [measure::crossing $time_axis $wave_of(cal_done) [expr {$vdd / 2}] rise $rise]
    if {$done > $until} {
        error "CAL_DONE did not rise before [expr {$until * 1e9}] ns"
    }
    lappend cycles [expr {int(ceil(($done - $rise) / $period - 0.05))}]

    # first CODE word after CAL_DONE
    set word [word_at [expr {$done + 2.5e-9}]]
    set expected [expected_word $volts]
    if {$word ne $expected} {
        incr errors
        puts "first code at VIN $volts V: $word, expected $expected"
    }

    # trim words, frozen until the next reset
    set after [expr {$done + 2.5e-9}]
    set last [expr {$until - 2e-9}]
    for {set channel 0} {$channel < 7} {incr channel} {
        set frozen [trim_word $channel $after]
        if {[trim_word $channel $last] ne $frozen} {
            incr errors
            puts "channel $channel trim moved after CAL_DONE"
        }
        lassign $frozen x y
        if {$x < 0 || $y < 0} {
            incr errors
            puts "channel $channel trim word unknown"
        }
        puts [format "trim channel %d after calibration at VIN %.2f V: x %2d, y %2d" \
            $channel $volts $x $y]
    }
    puts [format "CAL_DONE at VIN %.2f V: cycle %d" $volts [lindex $cycles end]]

    if {$volts == 0.90} {
        foreach check $checks {
            lassign $check t level
            set word [word_at $t]
            set expected [expected_word $level]
            if {$word ne $expected} {
                incr errors
                puts [format "VIN %.3f V: code %s, expected %s" $level $word $expected]
            } else {
                puts [format "VIN %.3f V: code %s" $level $word]
            }
        }
    }
}

bench::report function_errors $errors
bench::report cal_cycles [measure::largest $cycles]
bench::report_cpu
