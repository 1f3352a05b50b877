# ----------------------------------------------------------------------
#  power.tcl  supply and ladder power after CAL_DONE
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set period $bench::period
set settle 3
set window 4

set body [bench::macro_fixture \
    "Vdd vdd 0 {vdd}" \
    "Vresetn resetn 0 pwl(0 0 34n 0 34.05n {vdd})" \
    "Vin vins 0 0.81"]
set deck [bench::write_deck power {core registers} $body]
bench::start $deck 1u {v(cal_done) v(vdd) v(vrefh) v(vrefl) i(vdd) i(vrefh) i(vrefl)} 0.1n
ngspipe::command $bench::session "option klu"

# calibration, RESETN rising at 34 ns, checked up to the 64-cycle limit
bench::await_cal_done 60 72
bench::progress "calibration done"

# With VIN held between taps 4 and 5 every cycle repeats exactly from the
# second cycle after CAL_DONE on, so a few whole cycles give the average.
# The window starts 1 ns before a rising edge, where every comparator is
# reset and the supply current is quiet. Its two halves must agree, or the
# macro has not settled. The ladder's power is counted and the reference
# sources' is not.
bench::advance $settle
set start [expr {[bench::rising_edge $bench::cycle] - 1e-9}]
set middle [expr {$start + $window / 2 * $period}]
set stop [expr {$start + $window * $period}]
bench::advance [expr {$window + 1}]

set session $bench::session
ngspipe::command $session "let supply = -v(vdd) * i(vdd)"
ngspipe::command $session "let ladder = -v(vrefh) * i(vrefh) - v(vrefl) * i(vrefl)"
set file [file join [bench::setting SIGNOFF_DIR] power.txt]
ngspipe::command $session "wrdata $file supply ladder"
lassign [measure::read_wrdata $file] time supply_w ladder_w
set supply [measure::average $time $supply_w $start $stop]
set ladder [measure::average $time $ladder_w $start $stop]
set early [measure::average $time $supply_w $start $middle]
set late [measure::average $time $supply_w $middle $stop]
bench::finish

if {abs($late - $early) > 0.005 * abs($supply)} {
    error [format "supply power moves from %.4f to %.4f mW within the window" \
        [expr {$early * 1e3}] [expr {$late * 1e3}]]
}
set supply [expr {$supply * 1e3}]
set ladder [expr {$ladder * 1e3}]
puts [format "supply %.4f mW (halves %.4f and %.4f), ladder %.4f mW, over %d cycles from %.1f ns" \
    $supply [expr {$early * 1e3}] [expr {$late * 1e3}] $ladder $window [expr {$start * 1e9}]]
bench::report total_mw [expr {$supply + $ladder}]
bench::report_cpu
