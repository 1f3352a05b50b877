# ----------------------------------------------------------------------
#  noise.tcl  input-referred noise of one comparator, an estimate
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# ngspice has no periodic noise analysis, so the figure is an estimate.
# The pair and its cascodes are held at the operating point of the
# integration phase (clock high, x and y still at the rail), and the
# output noise is integrated up to 1 / (2 Tint), the noise bandwidth of
# an integrator that runs for Tint, and referred to the input by the gain
# at 1 kHz. The input filters' own noise is then low-passed by their
# capacitors, as it is at the gate. Tint is read from a
# clocked slice as the time from the clock edge until x has fallen by
# 0.4 V, where the pmos pair starts to regenerate.
set vdd   [bench::vdd]
set tap   0.80
set probe_clock [expr {$vdd / 2}]
set probe_x     [expr {$vdd - 0.4}]

set body [bench::slice_fixture 4]
append body [format {
* integration-phase fixture
Vtp    ntp 0 %g ac 1
Vtn    ntn 0 %g
Xnfp   ntp ninp 0 input_filter
Xnfn   ntn ninn 0 input_filter
Vtr    ntr 0 %g
Xnrep  ntr pbias nlevel vdd 0 tail_replica
Xnsa   ninp ninn vdd nlevel nx ny vdd 0 strongarm
Vnx    vdd nx 0
Vny    vdd ny 0
Hnx    ox 0 Vnx 1
Hny    oy 0 Vny 1

.control
set num_threads=1
alter vin dc=%g
tran 10p 40n
meas tran tint trig v(clk) val=%g rise=4 targ v(xdut.x) val=%g fall=4
let fstop = 1 / (2 * tint)
ac lin 1 1e3 1e3
let gain = mag(v(ox) - v(oy))
print gain
setplot tran1
noise v(ox,oy) vtp dec 40 1e3 $&fstop
setplot noise2
print onoise_total
.endc
} $tap $tap $tap [expr {$tap + 2e-3}] $probe_clock $probe_x]

set deck [bench::write_deck noise {} $body]
set values [bench::run_batch $deck {tint gain onoise_total}]
set tint [dict get $values tint]
if {$tint <= 0} {
    error "integration time $tint is not positive"
}
puts [format "integration time %.3f ns, noise bandwidth %.3f GHz (estimate)" \
    [expr {$tint * 1e9}] [expr {0.5 / $tint * 1e-9}]]
set gain [dict get $values gain]
if {$gain <= 0} {
    error "pair gain $gain is not positive"
}
puts [format "transresistance gain %.4g V/V at 1 kHz" $gain]
bench::report input_rms_mv [expr {[dict get $values onoise_total] / $gain * 1e3}]
bench::report_cpu
