# ----------------------------------------------------------------------
#  power.tcl  supply and ladder power after CAL_DONE
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set period $bench::period

# Calibration ends by cycle 64 after RESETN rises at 34 ns, so the average
# is taken over 20 whole cycles from cycle 70 on, with VIN between taps 4
# and 5. The ladder's power is counted and the reference sources' is not.
set start [expr {34e-9 + 70 * $period + $bench::first_edge}]
set stop  [expr {$start + 20 * $period}]

set body [bench::macro_fixture \
    "Vdd vdd 0 {vdd}" \
    "Vresetn resetn 0 pwl(0 0 34n 0 34.05n {vdd})" \
    "Vin vins 0 0.81"]
append body [format {
.control
set num_threads=1
option interp
save v(cal_done) v(vdd) v(vrefh) v(vrefl) i(vdd) i(vrefh) i(vrefl)
tran 0.1n %g
let supply = -v(vdd) * i(vdd)
let ladder = -v(vrefh) * i(vrefh) - v(vrefl) * i(vrefl)
meas tran done find v(cal_done) at=%g
meas tran supply_w avg supply from=%g to=%g
meas tran ladder_w avg ladder from=%g to=%g
.endc
} $stop $start $start $stop $start $stop]

set deck [bench::write_deck power {core registers} $body]
set values [bench::run_batch $deck {done supply_w ladder_w}]
if {[dict get $values done] < 0.8 * [bench::vdd]} {
    error "CAL_DONE is not high when the average starts"
}

set supply [expr {[dict get $values supply_w] * 1e3}]
set ladder [expr {[dict get $values ladder_w] * 1e3}]
puts [format "supply %.4f mW, ladder %.4f mW" $supply $ladder]
bench::report total_mw [expr {$supply + $ladder}]
bench::report_cpu
