# ----------------------------------------------------------------------
#  delay.tcl  clock to latch output at 1 mV overdrive, codes 0 and 31
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set vdd    [bench::vdd]
set tap    1
set volts  0.74
set worst  {}

# The input network settles with a slow mode of several ns, so the input
# cannot cross the threshold between two evaluations. The input therefore
# rests 1 mV past the threshold, and the evaluation before the timed one
# runs two codes away, where the threshold lies on the other side of the
# input, so the latch must toggle. At code +31 only a falling output can
# be timed this way and at code -31 only a rising one. Tap 1 has the least
# headroom.
foreach {code toggle direction} {0 -2 fall 0 2 rise 31 29 fall -31 -29 rise} {
    set overdrive [expr {$direction eq "rise" ? 1e-3 : -1e-3}]
    set deck [bench::write_deck delay {} [bench::slice_fixture $tap]]
    bench::start $deck 3u {v(q) v(clkin)} 20p
    bench::set_code $code
    bench::advance 12
    set center [expr {$volts + $code * 1.3e-3}]
    set threshold [measure::threshold {bench::decide_count 6 vin q} \
        [expr {$center - 0.012}] [expr {$center + 0.012}] 0.05e-3 40]

    # settle at 1 mV overdrive
    ngspipe::alter $bench::session vin [expr {$threshold + $overdrive}]
    bench::advance 10
    set target [expr {$direction eq "rise"}]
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
    set file [file join [bench::setting SIGNOFF_DIR] delay_$direction.txt]
    ngspipe::command $bench::session "wrdata $file v(clkin) v(q)"
    lassign [measure::read_wrdata $file] time clock output
    set delay [measure::clock_to_output $time $clock $output $vdd $direction $start]
    puts [format "code %+d after code %+d, output %s, threshold %.4f V: %.3f ns" \
        $code $toggle $direction $threshold [expr {$delay * 1e9}]]
    lappend worst [expr {$delay * 1e9}]
    bench::finish
}

bench::report clk_to_out_ns [measure::largest $worst]
bench::report_cpu
