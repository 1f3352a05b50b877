# ----------------------------------------------------------------------
#  ripple.tcl  threshold shift under 100 MHz supply ripple
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set amplitude 0.025
set frequency 100e6
set phase     [measure::number [bench::setting SIGNOFF_RIPPLE_PHASE_DEG] ripple_phase_deg]

# The ripple period spans two clock cycles, so evaluations alternate
# between the set phase and the phase 180 degrees on. The source phase is
# referred to the first rising clock edge at 1 ns.
set source_phase [expr {fmod($phase - 360.0 * $frequency * $bench::first_edge + 720.0, 360.0)}]

# Reads the decision of an evaluation that starts at ripple phase
# phase + 180 * parity, after at least four evaluations at v. The slice's
# input network settles with about 4.5 ns, so the fourth evaluation sees
# 1 % of the move.
proc decide_on {parity source node v} {
    ngspipe::alter $bench::session $source $v
    incr bench::probes
    bench::advance 4
    if {($bench::cycle - 1) % 2 != $parity} {
        bench::advance 1
    }
    return [bench::level $node]
}

# The ripple passes through a controlled source whose gain switches it
# on and off inside one transient, so the quiet and rippled thresholds
# share one operating history.
set supply [format "Vdd vdds 0 {vdd}\nVrip rip 0 sin(0 %g %g 0 0 %g)\nErip vddr vdds rip 0 0\nRsup vddr vdd 0.5" \
    $amplitude $frequency $source_phase]

# Tap 1 has the least headroom at 0.74 V
set tap 1
set volts 0.74
set deck [bench::write_deck ripple {} [bench::slice_fixture $tap $supply]]
bench::start $deck 10u {v(q)}

set shifts {}
foreach code {31 -31} {
    bench::set_code $code
    ngspipe::command $bench::session "alter erip gain=0"
    bench::advance 10
    set flat [measure::threshold {bench::decide_count 4 vin q} \
        [expr {$volts - 0.06}] [expr {$volts + 0.06}] 0.05e-3 40]
    puts [format "tap %d, code %+d, quiet supply: threshold %.4f V" $tap $code $flat]

    ngspipe::command $bench::session "alter erip gain=1"
    bench::advance 4
    foreach parity {0 1} {
        set found [measure::threshold [list decide_on $parity vin q] \
            [expr {$flat - 0.006}] [expr {$flat + 0.006}] 0.05e-3 30]
        set shift [expr {($found - $flat) * 1e3}]
        puts [format "tap %d, code %+d, ripple phase %.0f deg: threshold %.4f V, shift %+.3f mV" \
            $tap $code [expr {fmod($phase + 180 * $parity, 360)}] $found $shift]
        lappend shifts $shift
    }
}
bench::finish

bench::report shift_mv [expr {abs([measure::worst_magnitude $shifts])}]
bench::report probes $bench::probes
bench::report_cpu
