# ----------------------------------------------------------------------
#  threshold.tcl  tap thresholds after the product's own calibration
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set taps   {0.74 0.76 0.78 0.80 0.82 0.84 0.86}
set levels [concat [bench::names tx 35] [bench::names ty 35] \
    [bench::names cx 7] [bench::names cy 7]]

# Input devices of every channel's pair, by the gate that they sit on, as
# the schematic or the extracted netlist names them
set netlist [bench::setting SIGNOFF_NETLIST]
for {set k 0} {$k < 7} {incr k} {
    foreach side {inp inn} {
        set devices($k,$side) [bench::input_devices $netlist xcore.xs$k $side]
    }
}

# Threshold shifts of every input device, which hold corner and mismatch
proc finger_thresholds {session} {
    global devices
    set values [dict create]
    for {set k 0} {$k < 7} {incr k} {
        foreach side {inp inn} {
            foreach device $devices($k,$side) {
                set device "$device\[delvto\]"
                dict set values $device [ngspipe::reply $session "print $device" $device]
            }
        }
    }
    return $values
}

# ======================================================================
#  Calibration
# ======================================================================

set body [bench::macro_fixture \
    "Vdd vdd 0 {vdd}" \
    "Vresetn resetn 0 pwl(0 0 34n 0 34.05n {vdd})" \
    "Vin vins 0 0.80"]
set deck [bench::write_deck threshold {core registers} $body]

set decisions {}
for {set k 0} {$k < 7} {incr k} {
    lappend decisions v(q$k)
}
bench::start $deck 3u [concat v(cal_done) [lmap node $levels {string cat v( $node )}]] 0.1n
ngspipe::command $bench::session "option klu"
set calibrated_fingers [finger_thresholds $bench::session]

# calibration, RESETN rising at 34 ns, checked up to the 64-cycle limit
bench::await_cal_done 66 72
bench::progress "calibration done"
set frozen [dict create]
foreach node $levels {
    dict set frozen $node [bench::level v($node)]
}
bench::finish

# ======================================================================
#  Operating thresholds
# ======================================================================

# After CAL_DONE the logic only holds its outputs, so the operating
# configuration goes on in a deck without it: the same macro, CAL low, the
# CODE register running and the calibrated words from sources at the
# logic's levels. Without the logic's bridges a cycle takes about half the
# CPU time. It must draw the same devices as the calibration deck, which
# its input fingers show. VIN starts on 0.80 V, as in calibration.
set body [bench::frozen_fixture "Vdd vdd 0 {vdd}" "Vin vins 0 0.80" $frozen operating]
set deck [bench::write_deck threshold_frozen {core registers} $body]
set saves $decisions
for {set k 0} {$k < 7} {incr k} {
    lappend saves v(xcore.xs$k.inp)
}
bench::start $deck 3u $saves 0.1n
set session $bench::session
ngspipe::command $session "option klu"
set fingers [finger_thresholds $session]
dict for {device value} $calibrated_fingers {
    if {abs([dict get $fingers $device] - $value) > 1e-9} {
        error "the frozen deck draws other devices: $device is\
            [dict get $fingers $device] V, not $value V"
    }
}
bench::advance 2

# One bisection per tap on the shared vin node. VIN reaches the gates on
# a slow mode of 7 to 11 ns, which the move to the first tap measures.
# Each probe overdrives the source for one period, from a single-pole
# model of that mode, so that the gates reach the probe level by the next
# falling edge, then holds the level and reads the evaluation after it.
# Both searches stop at 0.2 mV, under the width of the alternation band.
# The operating window of +-1.5 mV takes four probes, and its ends are
# probed only where the search runs into one of them.
set period $bench::period
set tap [lindex $taps 0]
ngspipe::alter $session vin $tap
bench::advance 4
set tau [bench::input_mode]
set gate [measure::gate_after 0.80 $tap [expr {4 * $period}] $tau]
puts [format "input mode time constant %.2f ns" [expr {$tau * 1e9}]]

proc boosted_decision {k v} {
    global gate tau period
    incr bench::probes
    ngspipe::alter $bench::session vin [measure::boost_level $gate $v $period $tau]
    bench::advance 1
    ngspipe::alter $bench::session vin $v
    bench::advance 1
    set gate $v
    return [bench::level v(q$k)]
}

set errors {}
for {set k 0} {$k < 7} {incr k} {
    set tap [lindex $taps $k]
    lassign [measure::bisect [list boosted_decision $k] \
        [expr {$tap - 1.5e-3}] [expr {$tap + 1.5e-3}] 0.2e-3 30] low high
    set threshold [expr {($low + $high) / 2.0}]
    set error [expr {($threshold - $tap) * 1e3}]
    puts [format "tap %d at %.2f V: threshold %.4f V, error %+.3f mV" \
        [expr {$k + 1}] $tap $threshold $error]
    lappend errors $error
}
bench::progress "operating thresholds done"

# ======================================================================
#  Residuals in the calibration configuration
# ======================================================================

# The same deck and session with CAL high, the CODE register held at zero
# and VIN back on 0.80 V, each probe a fresh transient from the operating
# point. The stop condition that the last move left is deleted, so that
# each of those transients runs to its end.
ngspipe::command $session "delete all"
ngspipe::alter $session vcal [bench::vdd]
ngspipe::alter $session vcode_enable 0
ngspipe::alter $session vin 0.80

# Each probe lowers every inp device's threshold of channel k by u(k), so
# the decision rises with u(k) and flips where u(k) equals the channel's
# residual offset. A threshold change reaches a device only when a
# transient starts, so each probe is a fresh transient from the operating
# point, read after its fourth evaluation.
proc residual_decisions {shifts} {
    global session fingers decisions
    set stop 18.6e-9
    for {set k 0} {$k < 7} {incr k} {
        foreach device $::devices($k,inp) {
            set device "$device\[delvto\]"
            set value [expr {[dict get $fingers $device] - [lindex $shifts $k]}]
            ngspipe::command $session "alter $device = [format %.12g $value]"
        }
    }
    ngspipe::command $session "destroy all"
    ngspipe::command $session "tran 0.1n [format %.12g $stop]"
    set reached [ngspipe::last $session time]
    if {$reached < $stop * (1 - 1e-9)} {
        error "frozen transient ended at $reached, before $stop"
    }
    set answers {}
    foreach vector $decisions {
        incr bench::probes
        lappend answers [bench::level $vector]
    }
    return $answers
}

# Windows around each operating error. Near its residual the comparator
# alternates from one evaluation to the next (about 1 mV wide at tt), and
# the fourth evaluation of a fresh transient can then fall with a rising
# shift. Each window reaches 2 mV either side, beyond that band, and its
# ends are probed only for a channel whose search runs into one of them,
# so five transients serve all seven channels where none does. The
# bisection returns a point inside the band, as the operating search does.
set lows {}
set highs {}
foreach error $errors {
    lappend lows [expr {($error - 2.0) * 1e-3}]
    lappend highs [expr {($error + 2.0) * 1e-3}]
}
set residuals {}
foreach pair [measure::bisections residual_decisions $lows $highs 0.2e-3 20] {
    lassign $pair low high
    lappend residuals [expr {($low + $high) / 2.0}]
}
bench::progress "residuals done"
bench::finish

set deltas {}
for {set k 0} {$k < 7} {incr k} {
    set residual [expr {[lindex $residuals $k] * 1e3}]
    set delta [expr {[lindex $errors $k] - $residual}]
    puts [format "tap %d: calibrated residual %+.3f mV, operating minus residual %+.3f mV" \
        [expr {$k + 1}] $residual $delta]
    lappend deltas $delta
}

bench::report error_mv [expr {abs([measure::worst_magnitude $errors])}]
bench::report config_delta_mv [expr {abs([measure::worst_magnitude $deltas])}]
bench::report probes $bench::probes
bench::report_cpu
