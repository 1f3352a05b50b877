# ----------------------------------------------------------------------
#  delay.tcl  clock to latch output at 1 mV overdrive, codes 0 and 31
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set vdd        [bench::vdd]
set period     $bench::period
set tap        1
set volts      0.74
set resolution 0.05e-3
set overdrive  1e-3
set lead       [expr {$period / 2 - 0.1e-9}]
set worst      {}

# The input network settles with a slow mode of several ns, so the input
# cannot cross the threshold between two evaluations. The input therefore
# rests 1 mV past the threshold, and the two evaluations before the timed
# one run three codes away, where the threshold lies on the other side of
# the input, so the latch must toggle. At code +31 only a falling output
# can be timed this way and at code -31 only a rising one. Tap 1 has the
# least headroom. One transient serves every case.
#
# Near its threshold the comparator alternates, because each decision's
# kick on the input filter favours the other one next time (about 1 mV
# wide at tt). The threshold of a timed evaluation is therefore the edge
# of that band which its own history sets: after low decisions the lowest
# input at which any high decision shows, after high decisions the lowest
# input at which every decision is high. Each case searches the edge of
# its direction with a vote of six decisions a probe.
set cases {
    0   4e-3  {-3 fall 3 rise}
    31  12e-3 {28 fall}
    -31 12e-3 {-28 rise}
}
set votes 6

set deck [bench::write_deck delay {} [bench::slice_fixture $tap]]
bench::start $deck 10u {v(q) v(clkin) v(xdut.inp)} 20p
ngspipe::command $bench::session "option klu"
set input 0.8
bench::set_code 0
bench::advance 12

# ======================================================================
#  Input settling
# ======================================================================

# Every move of vin is held until it has settled on the slow mode, to half
# a probe's resolution or to 1 % of the overdrive. A probe that lies
# closer to the threshold than that can still decide wrong, which moves
# the threshold by no more than the resolution does.
proc move_input {v} {
    global input
    ngspipe::alter $bench::session vin $v
    set input $v
}

proc hold_for {v tolerance} {
    global input tau period lead
    return [measure::settle_count [expr {$v - $input}] $tolerance $tau $period $lead]
}

# Band edge probe: any decision high (rise) or every decision high (fall)
proc probe {rule v} {
    global resolution votes
    set count [hold_for $v [expr {$resolution / 2}]]
    move_input $v
    incr bench::probes
    bench::advance $count
    set decisions {}
    for {set i 0} {$i < $votes} {incr i} {
        bench::advance 1
        lappend decisions [bench::level v(q)]
    }
    return [measure::vote $rule $decisions]
}

# Time constant from the gate at the second to fourth rising edges after a
# 40 mV move that keeps every decision high
move_input [expr {$volts + 0.02}]
bench::advance 4
set tau [bench::gate_mode v(xdut.inp)]
puts [format "input mode time constant %.2f ns" [expr {$tau * 1e9}]]

# ======================================================================
#  Timed evaluations
# ======================================================================

foreach {code window edges} $cases {
    bench::set_code $code
    set center [expr {$volts + $code * 1.3e-3}]
    foreach {toggle direction} $edges {
        set target [expr {$direction eq "rise"}]
        set rule [expr {$target ? "any" : "all"}]
        set edge [measure::threshold [list probe $rule] \
            [expr {$center - $window}] [expr {$center + $window}] $resolution 40]
        set v [expr {$edge + ($target ? $overdrive : -$overdrive)}]
        set count [hold_for $v [expr {$overdrive / 100}]]
        move_input $v
        bench::advance $count

        # two evaluations at the toggle code for the opposite decision
        bench::set_code $toggle
        for {set i 0} {$i < 2} {incr i} {
            bench::advance 1
            if {[bench::level v(q)] == $target} {
                error "code $toggle did not reverse the decision before the $direction edge"
            }
        }

        # timed evaluation at the code under test
        bench::set_code $code
        set start [bench::now]
        bench::advance 1
        set file [file join [bench::setting SIGNOFF_DIR] delay_${code}_$direction.txt]
        ngspipe::command $bench::session "wrdata $file v(clkin) v(q)"
        lassign [measure::read_wrdata $file] time clock output
        set delay [measure::clock_to_output $time $clock $output $vdd $direction $start]
        puts [format "code %+d after code %+d, output %s, band edge %.5f V, held %d: %.3f ns" \
            $code $toggle $direction $edge $count [expr {$delay * 1e9}]]
        lappend worst [expr {$delay * 1e9}]
    }
}
bench::finish

bench::report clk_to_out_ns [measure::largest $worst]
bench::report probes $bench::probes
bench::report_cpu
