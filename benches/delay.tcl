# ----------------------------------------------------------------------
#  delay.tcl  clock to latch output at 1 mV overdrive, full trim
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set vdd [bench::vdd]
set worst {}

# The input filter settles in about 4.5 ns, too slowly to swing the input
# across the threshold between two evaluations. The input therefore rests
# 1 mV past the threshold, and the evaluation before the timed one runs
# at code 0, whose threshold lies about 40 mV away, so the latch must
# toggle. The full code returns during the low phase before the timed
# evaluation. At code +31 this times a falling output, at code -31 a
# rising one, at the low tap where headroom is least.
foreach {code direction overdrive} {31 fall -1e-3 -31 rise 1e-3} {
    set deck [bench::write_deck delay_[expr {$code > 0 ? "x" : "y"}] {slice} \
        [bench::slice_fixture 1]]
    bench::start $deck 3u {v(q) v(clkin)} 20p
    bench::set_code $code
    bench::advance 20
    set center [expr {0.74 + $code * 1.3e-3}]
    set threshold [measure::threshold {bench::decide_count 4 vin q} \
        [expr {$center - 0.02}] [expr {$center + 0.02}] 0.05e-3 40]

    # settle at 1 mV overdrive
    ngspipe::alter $bench::session vin [expr {$threshold + $overdrive}]
    bench::advance 8
    set target [expr {$direction eq "rise"}]
    if {[bench::level v(q)] != $target} {
        error "code $code: no $direction decision at 1 mV overdrive"
    }

    # one evaluation at code 0 for the opposite decision
    bench::set_code 0
    bench::advance 1
    if {[bench::level v(q)] == $target} {
        error "code 0 did not reverse the decision before the $direction edge"
    }

    # timed evaluation with the full code
    bench::set_code $code
    set start [bench::now]
    bench::advance 1
    set file [file join [bench::setting SIGNOFF_DIR] delay_$direction.txt]
    ngspipe::command $bench::session "wrdata $file v(clkin) v(q)"
    lassign [measure::read_wrdata $file] time clock output
    set delay [measure::clock_to_output $time $clock $output $vdd $direction $start]
    puts [format "code %+d, output %s, threshold %.4f V: %.3f ns" \
        $code $direction $threshold [expr {$delay * 1e9}]]
    lappend worst [expr {$delay * 1e9}]
    bench::finish
}

bench::report clk_to_out_ns [measure::largest $worst]
bench::report_cpu
