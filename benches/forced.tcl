# ----------------------------------------------------------------------
#  forced.tcl  calibration of a forced +-30 mV input offset
# ----------------------------------------------------------------------
# Arguments: the taps to calibrate on, tap 4 when none are given

source [file join [file dirname [info script]] common.tcl]

set taps $argv
if {[llength $taps] == 0} {
    set taps 4
}
set netlist [bench::setting SIGNOFF_NETLIST]
set devices [bench::input_devices $netlist xdut inp]
set parents [bench::unlisted $netlist {ladder tail_bias}]

set saves {v(q) v(cal_done)}
foreach node [concat [bench::names tx 5] [bench::names ty 5]] {
    lappend saves v($node)
}

# A higher threshold on every finger of the inp device needs a higher vin,
# so +30 mV on its threshold is a +30 mV offset. ngspice applies a
# threshold change only when a transient starts, so each sign gets its own
# transient.
set residuals {}
set memories {}
foreach tap $taps {
    if {![string is integer -strict $tap] || $tap < 1 || $tap > 7} {
        error "tap must be 1 to 7, not \"$tap\""
    }
    set volts [expr {0.72 + 0.02 * $tap}]
    foreach forced {0.030 -0.030} {
        set deck [bench::write_deck forced_tap$tap $parents \
            [bench::slice_fixture $tap "Vdd vdd 0 {vdd}" 1]]
        bench::start $deck 4u $saves
        set session $bench::session
        foreach device $devices {
            set parameter $device\[delvto\]
            set nominal [ngspipe::reply $session "print $parameter" $parameter]
            ngspipe::command $session "alter $parameter = [expr {$nominal + $forced}]"
        }

        # reset for two cycles, then the product's calibration
        bench::advance 2
        ngspipe::alter $session vresetn [bench::vdd]
        bench::await_cal_done 68 72
        set word {}
        foreach side {x y} {
            set magnitude 0
            for {set bit 0} {$bit < 5} {incr bit} {
                incr magnitude [expr {[bench::level v(t$side$bit)] << $bit}]
            }
            lappend word $magnitude
        }

        # Threshold entered from both previous decisions. Each probe reads
        # the fourth evaluation, because the slice's input network settles
        # with a time constant of about 4.5 ns.
        set found [measure::both_sides [list bench::decide_after 4 vin q] \
            [expr {$volts - 4e-3}] [expr {$volts + 4e-3}] 0.05e-3 30 \
            [expr {$volts - 10e-3}] [expr {$volts + 10e-3}]]
        foreach threshold $found side {low high} {
            set residual [expr {($threshold - $volts) * 1e3}]
            puts [format "tap %d, forced %+.0f mV, trim x %d y %d, after a %s decision: residual %+.3f mV" \
                $tap [expr {$forced * 1e3}] {*}$word $side $residual]
            lappend residuals $residual
        }
        lappend memories [expr {abs([lindex $found 1] - [lindex $found 0]) * 1e3}]
        bench::finish
    }
}

bench::report residual_mv [expr {abs([measure::worst_magnitude $residuals])}]
bench::report memory_mv [measure::largest $memories]
bench::report_cpu
