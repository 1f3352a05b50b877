# ----------------------------------------------------------------------
#  offset.tcl  untrimmed input offset of one slice
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set deck [bench::write_deck offset {} [bench::slice_fixture 4]]
bench::start $deck 5u {v(q)}
bench::advance 20
bench::set_code 0

# Tap 4 sits at 0.80 V. Each probe reads the fourth evaluation, so the
# input filter has settled the previous probe to about 1 %.
set threshold [measure::threshold {bench::decide_count 4 vin q} 0.77 0.83 0.05e-3 40]
bench::finish

bench::report raw_mv [expr {($threshold - 0.80) * 1e3}]
bench::report_cpu
