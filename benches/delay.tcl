# ----------------------------------------------------------------------
#  delay.tcl  clock to latch output at 1 mV overdrive, full trim
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set vdd [bench::vdd]
set worst {}

# Full code on each side, at the low tap where headroom is least
foreach code {31 -31} {
    set deck [bench::write_deck delay_[expr {$code > 0 ? "x" : "y"}] {slice} \
        [bench::slice_fixture 1]]
    bench::start $deck 3u {v(q) v(clkin)} 20p
    bench::advance 20
    bench::set_code $code
    set center [expr {0.74 + $code * 1.3e-3}]
    set threshold [measure::threshold {bench::decide vin q} \
        [expr {$center - 0.02}] [expr {$center + 0.02}] 0.05e-3 40]

    # Overdrive of each polarity, stepped from the same overdrive on the
    # other side so the latch must toggle. The step is 2 mV and settles for
    # 2.4 ns before the timed evaluation, which leaves about 0.2 mV less
    # overdrive than nominal, so the figure errs slow.
    foreach {direction overdrive} {rise 1e-3 fall -1e-3} {
        set before [bench::decide vin q [expr {$threshold - $overdrive}]]
        if {$before != ($direction eq "fall")} {
            error "latch did not settle on the far side before the $direction step"
        }
        set start [bench::now]
        ngspipe::alter $bench::session vin [expr {$threshold + $overdrive}]
        bench::advance 1
        set file [file join [bench::setting SIGNOFF_DIR] delay_$direction.txt]
        ngspipe::command $bench::session "wrdata $file v(clkin) v(q)"
        lassign [measure::read_wrdata $file] time clock output
        set delay [measure::clock_to_output $time $clock $output $vdd $direction $start]
        puts [format "code %d, output %s: %.3f ns" $code $direction [expr {$delay * 1e9}]]
        lappend worst [expr {$delay * 1e9}]
    }
    bench::finish
}

bench::report clk_to_out_ns [measure::largest $worst]
