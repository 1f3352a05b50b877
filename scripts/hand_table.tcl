#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
#  hand_table.tcl  pair and node values for trim step sizing
# ----------------------------------------------------------------------
# Operating points of the strongarm at the start of regeneration, with
# its replica, the constant-sum banks and the latch as in the slice. Node
# capacitances are read as Im(Y)/w at 1 GHz with each node held by an
# inductor, so they include every device and wire load on the node.
# Optional argument: a folder holding other strongarm, trim_bank,
# tail_replica and sr_latch netlists.

set root [file normalize [file join [file dirname [info script]] ..]]
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set cells [file join $root spice]
if {[llength $argv] > 0} {
    set cells [file normalize [lindex $argv 0]]
}
set out_dir [file join $root build hand_table]
file mkdir $out_dir

# process, supply, temperature and the resistor and capacitor corner of
# the sign-off corners
set corners {
    ss_cold ss 1.62 -40 high
    tt      tt 1.80  27 nom
    ff_hot  ff 1.98 105 low
}

# The kit's model files for one corner, in the order that its own library
# section uses
proc models {process passive} {
    global kit
    set rescap [dict get {high high nom typical low low} $passive]
    set lines {}
    foreach param {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $param=0"
    }
    foreach param {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $param=1"
    }
    foreach file [list parameters_fet_$process parameters_res_$passive parameters_cap_$passive \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include [file join $kit continuous $file.spice]"
    }
    foreach file [list corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/res_${rescap}__cap_$rescap.spice rescap/res_${rescap}__cap_${rescap}__lin.spice] {
        lappend lines ".include [file join $kit $file]"
    }
    return [join $lines \n]
}
set lvt   m.xsa.xm1.msky130_fd_pr__nfet_01v8_lvt
set omega [expr {2 * acos(-1) * 1e9}]

# One ac probe: the capacitance at node, read as Im(Y)/w, after the
# commands in before
proc probe {name source node {before {}}} {
    global omega
    set lines $before
    lappend lines "alter $source acmag=1" "ac lin 1 1e9 1e9" \
        "let cval = imag(1 / v($node)) / $omega" "echo $name = \$&cval" \
        "alter $source acmag=0"
    return [join $lines \n]
}

proc run_point {point process vdd temp passive tap} {
    global kit out_dir lvt cells
    set deck [file join $out_dir $point.sp]
    set channel [open $deck w]

    # Code 0: own lines at vdd (off), other-word lines at vss (on).
    # Code 31 on x: x's own lines at vss as well, y's other-word lines at vdd.
    set to31 {}
    foreach bit {0 1 2 3 4} {
        lappend to31 "alter vbx$bit dc=0" "alter vky$bit dc=$vdd"
    }
    set probes [join [list \
        [probe cap_ion ion gon] [probe cap_ioff ioff goff] \
        [probe cap_ip ip xsa.p] "alter cx 1e-18" "alter cy 1e-18" [probe cap_ix0 ix x] \
        [probe cap_ix31 ix x $to31] [probe cap_iy31 iy y]] \n]
    set lines {}
    foreach side {x y} other {y x} {
        foreach bit {0 1 2 3 4} {
            append lines "Vb$side$bit b$side$bit 0 {vdd}\nVk$side$bit k$side$bit 0 0\n"
        }
        append lines "Vu$side u$side 0 {vdd}\n"
    }
    puts $channel [string map [list @MODELS@ [models $process $passive] @VDD@ $vdd \
        @TEMP@ $temp @TAP@ $tap @CELLS@ $cells @ROOT@ $::root @LVT@ $lvt @LINES@ $lines \
        @PROBES@ $probes] {* hand table point
@MODELS@
.include @CELLS@/strongarm.spice
.include @CELLS@/trim_bank.spice
.include @CELLS@/sr_latch.spice
.include @CELLS@/tail_replica.spice
.include @ROOT@/spice/tail_bias.spice
.temp @TEMP@
.param vdd=@VDD@

Vdd  vdd 0 {vdd}
Vtap tap 0 @TAP@
Xbias pbias vdd 0 tail_bias
Xrep tap pbias level vdd 0 tail_replica
Xsa tap tap vdd level x y vdd 0 strongarm

* banks at code 0 and the output latch, as in the slice
Xbx x bx0 bx1 bx2 bx3 bx4 kx0 kx1 kx2 kx3 kx4 ux 0 trim_bank
Xby y by0 by1 by2 by3 by4 ky0 ky1 ky2 ky3 ky4 uy 0 trim_bank
@LINES@
Xsr x y q qb vdd 0 sr_latch

* regeneration starts about 0.3 V below the rail
Lx x xs 1
Ly y ys 1
Cx x 0 1e-18
Cy y 0 1e-18
Vx xs 0 {vdd - 0.3}
Vy ys 0 {vdd - 0.3}

* single trim units, on (drain and source at vss) and off (at vdd)
.include @CELLS@/trim_bank.spice
XMon  0   gon  0   0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
XMoff vdd goff vdd 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
Lon  gon  gs 1
Loff goff gs 1
Vg   gs 0 {vdd - 0.3}

* ac probes
Ip   0 xsa.p ac 0
Ix   0 x ac 0
Iy   0 y ac 0
Ion  0 gon ac 0
Ioff 0 goff ac 0

.control
set num_threads=1
op
print @@LVT@[id] @@LVT@[gm] v(level) v(xsa.s)
print @m.xrep.xmin.msky130_fd_pr__nfet_01v8_lvt[id]
alter cx 1e-6
alter cy 1e-6
@PROBES@
.endc
.end}]
    close $channel

    # unit size from the bank netlist
    set unit [exec grep -m1 XMb0 [file join $cells trim_bank.spice]]
    regexp {w=(\S+)\s+l=(\S+)} $unit -> uw ul
    exec sed -i "s/{unit_w}/$uw/g; s/{unit_l}/$ul/g" $deck
    exec sed -i "0,/^.include .*trim_bank.spice\$/b; /^.include .*trim_bank.spice\$/d" $deck

    set log [exec ngspice -b $deck 2>@1]
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(@\S+\[(id|gm)\]|cap_\w+|v\((level|xsa\.s)\))\s*=\s*(\S+)} $line -> name kind node value]} {
            if {[string match *xrep* $name]} {
                set name replica
            } elseif {$kind ne ""} {
                set name $kind
            } elseif {$node ne ""} {
                set name $node
            }
            dict set values $name $value
        }
    }
    foreach name {id gm replica level xsa.s cap_ip cap_ix0 cap_ix31 cap_iy31 cap_ion cap_ioff} {
        if {![dict exists $values $name]} {
            puts stderr $log
            error "$name missing at point $point"
        }
    }
    return $values
}

puts [format "%-8s %5s %6s %6s %6s %6s %5s %6s %6s %6s %6s %6s %6s %6s %6s" \
    corner tap "Irep uA" "Id uA" "It uA" Id/gm Vs "level" Cpq "Cx 0" "Cx 31" "Cy 31" Con Coff step]
foreach {corner process vdd temp passive} $corners {
    foreach tap {0.74 0.86} {
        set v [run_point ${corner}_$tap $process $vdd $temp $passive $tap]
        set device [dict get $v id]
        set ratio [expr {$device / [dict get $v gm]}]
        set cpq [dict get $v cap_ip]
        set cx0 [dict get $v cap_ix0]
        set con [dict get $v cap_ion]
        set coff [dict get $v cap_ioff]

        # thesis section 6.2: one code moves two units of imbalance
        set step [expr {2 * 2 * ($con - $coff) / (2 * $cpq + $cx0) * $ratio}]
        puts [format "%-8s %5.2f %6.1f %6.1f %6.1f %6.3f %5.3f %6.3f %6.2f %6.2f %6.2f %6.2f %6.3f %6.3f %6.3f" \
            $corner $tap [expr {[dict get $v replica] * 1e6}] [expr {$device * 1e6}] [expr {2 * $device * 1e6}] $ratio \
            [dict get $v xsa.s] [dict get $v level] [expr {$cpq * 1e15}] \
            [expr {$cx0 * 1e15}] [expr {[dict get $v cap_ix31] * 1e15}] \
            [expr {[dict get $v cap_iy31] * 1e15}] [expr {$con * 1e15}] [expr {$coff * 1e15}] \
            [expr {$step * 1e3}]]
    }
}
