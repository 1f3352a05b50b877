# ----------------------------------------------------------------------
#  forced.tcl  calibration of a forced +-30 mV input offset
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set tap    0.80
set device @m.xdut.xsa.xm1.msky130_fd_pr__nfet_01v8_lvt\[delvto\]

set deck [bench::write_deck forced {slice} [bench::slice_fixture 4 "Vdd vdd 0 {vdd}" 1]]
bench::start $deck 4u {v(q) v(cal_done)}
bench::advance 1
set session $bench::session
set nominal [ngspipe::reply $session "print $device" $device]

# A higher threshold on the inp device needs a higher vin, so +30 mV on
# its threshold is a +30 mV offset.
set residuals {}
foreach forced {0.030 -0.030} {
    ngspipe::command $session "alter $device = [expr {$nominal + $forced}]"
    ngspipe::alter $session vresetn 0
    bench::advance 2
    ngspipe::alter $session vresetn [bench::vdd]
    bench::advance 70
    if {[bench::level v(cal_done)] != 1} {
        error "CAL_DONE is not high after 70 cycles"
    }
    set word {}
    foreach side {x y} {
        set magnitude 0
        for {set bit 0} {$bit < 5} {incr bit} {
            incr magnitude [expr {[bench::level v(t$side$bit)] << $bit}]
        }
        lappend word $magnitude
    }

    # threshold entered from both previous decisions
    set found [measure::both_sides [list bench::decide_after vin q] \
        [expr {$tap - 4e-3}] [expr {$tap + 4e-3}] 0.05e-3 30 \
        [expr {$tap - 10e-3}] [expr {$tap + 10e-3}]]
    foreach threshold $found side {low high} {
        set residual [expr {($threshold - $tap) * 1e3}]
        puts [format "forced %+.0f mV, trim x %d y %d, after a %s decision: residual %+.3f mV" \
            [expr {$forced * 1e3}] {*}$word $side $residual]
        lappend residuals $residual
    }
}
bench::finish

bench::report residual_mv [expr {abs([measure::worst_magnitude $residuals])}]
