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
# rests 1 mV past the threshold, and the evaluation before the timed one
# runs two codes away, where the threshold lies on the other side of the
# input, so the latch must toggle. At code +31 only a falling output can
# be timed this way and at code -31 only a rising one. Tap 1 has the least
# headroom. One transient serves every case, and code 0 is searched once
# for both of its edges.
set cases {
    0   4e-3  {-2 fall 2 rise}
    31  12e-3 {29 fall}
    -31 12e-3 {-29 rise}
}

set deck [bench::write_deck delay {} [bench::slice_fixture $tap]]
bench::start $deck 3u {v(q) v(clkin) v(xdut.inp)} 20p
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

# Counts are rounded up to even. Inside the band where the comparator
# alternates, the even evaluations after a move agree with each other, so
# the search and the rest at the overdrive read the same phase.
proc hold_for {v tolerance} {
    global input tau period lead
    set count [measure::settle_count [expr {$v - $input}] $tolerance $tau $period $lead]
    return [expr {$count + $count % 2}]
}

proc probe {v} {
    global resolution
    set count [hold_for $v [expr {$resolution / 2}]]
    move_input $v
    incr bench::probes
    bench::advance $count
    return [bench::level v(q)]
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
    set threshold [measure::threshold probe \
        [expr {$center - $window}] [expr {$center + $window}] $resolution 40]

    foreach {toggle direction} $edges {
        set target [expr {$direction eq "rise"}]
        set v [expr {$threshold + ($target ? $overdrive : -$overdrive)}]
        set count [hold_for $v [expr {$overdrive / 100}]]
        move_input $v
        bench::advance $count
        if {[bench::level v(q)] != $target} {
            error "code $code: no $direction decision at 1 mV overdrive"
        }

        # one evaluation at the toggle code for the opposite decision
        bench::set_code $toggle
        bench::advance 1
        if {[bench::level v(q)] == $target} {
            error "code $toggle did not reverse the decision before the $direction edge"
        }

        # timed evaluation at the code under test
        bench::set_code $code
        set start [bench::now]
        bench::advance 1
        set file [file join [bench::setting SIGNOFF_DIR] delay_${code}_$direction.txt]
        ngspipe::command $bench::session "wrdata $file v(clkin) v(q)"
        lassign [measure::read_wrdata $file] time clock output
        set delay [measure::clock_to_output $time $clock $output $vdd $direction $start]
        puts [format "code %+d after code %+d, output %s, threshold %.4f V, held %d: %.3f ns" \
            $code $toggle $direction $threshold $count [expr {$delay * 1e9}]]
        lappend worst [expr {$delay * 1e9}]
    }
}
bench::finish

bench::report clk_to_out_ns [measure::largest $worst]
bench::report probes $bench::probes
bench::report_cpu
