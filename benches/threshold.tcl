# ----------------------------------------------------------------------
#  threshold.tcl  tap thresholds after the product's own calibration
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set taps {0.74 0.76 0.78 0.80 0.82 0.84 0.86}

set body [bench::macro_fixture \
    "Vdd vdd 0 {vdd}" \
    "Vresetn resetn 0 pwl(0 0 34n 0 34.05n {vdd})" \
    "Vin vins 0 0.80"]
set deck [bench::write_deck threshold {slice core registers} $body]

set saves {v(cal_done)}
for {set k 0} {$k < 7} {incr k} {
    lappend saves v(q$k)
}
bench::start $deck 3u $saves 0.1n

# calibration, RESETN rising at 34 ns, checked up to the 64-cycle limit
bench::await_cal_done 66 72

# One bisection per tap on the shared vin node. VIN reaches the input
# filters with a slow mode of about 7 ns, so VIN first rests on the tap
# for four cycles and each probe reads the third evaluation.
set errors {}
for {set k 0} {$k < 7} {incr k} {
    set tap [lindex $taps $k]
    ngspipe::alter $bench::session vin $tap
    bench::advance 4
    set threshold [measure::threshold [list bench::decide_count 3 vin v(q$k)] \
        [expr {$tap - 3e-3}] [expr {$tap + 3e-3}] 0.1e-3 30]
    set error [expr {($threshold - $tap) * 1e3}]
    puts [format "tap %d at %.2f V: threshold %.4f V, error %+.3f mV" \
        [expr {$k + 1}] $tap $threshold $error]
    lappend errors $error
}
bench::finish

bench::report error_mv [expr {abs([measure::worst_magnitude $errors])}]
bench::report probes $bench::probes
bench::report_cpu
