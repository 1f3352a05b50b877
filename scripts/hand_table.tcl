#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
#  hand_table.tcl  pair and node values for trim step sizing
# ----------------------------------------------------------------------
# Prints the sizing table of the design notes from operating points of
# the strongarm at the start of regeneration. Node capacitances are read
# as Im(Y)/w at 1 GHz with each node held by an inductor, so they include
# every device and wire load on the node.

set root [file normalize [file join [file dirname [info script]] ..]]
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set out_dir [file join $root build hand_table]
file mkdir $out_dir

set corners {
    ss_cold ss 1.62 -40
    tt      tt 1.80  27
    ff_hot  ff 1.98 105
}
set lvt   m.xsa.xm1.msky130_fd_pr__nfet_01v8_lvt
set omega [expr {2 * acos(-1) * 1e9}]

# One ac probe: the capacitance at node, read as Im(Y)/w, after the
# commands in before
proc probe {name source node {before {}}} {
    global omega
    set lines $before
    lappend lines "alter $source acmag=1" "ac lin 1 1e9 1e9" \
        "let cval = imag(1 / v($node)) / $omega" "echo $name = \$&cval"
    return [join $lines \n]
}

proc run_point {point process vdd temp tap} {
    global root kit out_dir lvt
    set deck [file join $out_dir $point.sp]
    set channel [open $deck w]
    # X at codes 0, 1 and 31 with the X probe left on
    set probes [join [list \
        [probe cap_ion ion gon] "alter ion acmag=0" \
        [probe cap_ioff ioff goff] "alter ioff acmag=0" \
        [probe cap_ix0 ix x] \
        [probe cap_ix1 ix x {"alter vbx0 dc=0"}] \
        [probe cap_ix31 ix x {"alter vbx1 dc=0" "alter vbx2 dc=0" "alter vbx3 dc=0" "alter vbx4 dc=0"}]] \n]
    set probe_ip "[probe cap_ip ip xsa.p]\nalter ip acmag=0"
    puts $channel [string map [list @KIT@ $kit @PROCESS@ $process @VDD@ $vdd \
        @TEMP@ $temp @TAP@ $tap @ROOT@ $root @LVT@ $lvt \
        @PROBE_IP@ $probe_ip @PROBES@ $probes] {* hand table point
.lib @KIT@ @PROCESS@
.include @ROOT@/spice/strongarm.spice
.include @ROOT@/spice/tail_bias.spice
.include @ROOT@/spice/trim_bank.spice
.include @ROOT@/spice/sr_latch.spice
.temp @TEMP@
.param vdd=@VDD@

Vdd  vdd 0 {vdd}
Vinp inp 0 @TAP@
Vinn inn 0 @TAP@
Xbias vbias vdd 0 tail_bias
Xsa inp inn vdd vbias x y vdd 0 strongarm

* banks at code 0 and the output latch, as in the slice
Xbx x bx0 bx1 bx2 bx3 bx4 0 trim_bank
Xby y by0 by1 by2 by3 by4 0 trim_bank
Vbx0 bx0 0 {vdd}
Vbx1 bx1 0 {vdd}
Vbx2 bx2 0 {vdd}
Vbx3 bx3 0 {vdd}
Vbx4 bx4 0 {vdd}
Vby0 by0 0 {vdd}
Vby1 by1 0 {vdd}
Vby2 by2 0 {vdd}
Vby3 by3 0 {vdd}
Vby4 by4 0 {vdd}
Xsr x y q qb vdd 0 sr_latch

* regeneration starts about 0.3 V below the rail
Lx x xs 1
Ly y ys 1
Cx x 0 1e-18
Cy y 0 1e-18
Vx xs 0 {vdd - 0.3}
Vy ys 0 {vdd - 0.3}

* single trim units, on (drain and source at vss) and off (at vdd)
XMon  0   gon  0   0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMoff vdd goff vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Lon  gon  gs 1
Loff goff gs 1
Vg   gs 0 {vdd - 0.3}

* ac probes
Ip  0 xsa.p ac 0
Ix  0 x ac 0
Ion 0 gon ac 0
Ioff 0 goff ac 0

.control
set num_threads=1
op
print @@LVT@[id] @@LVT@[gm]
alter cx 1e-6
alter cy 1e-6
@PROBE_IP@
alter cx 1e-18
alter cy 1e-18
@PROBES@
.endc
.end}]
    close $channel
    set log [exec ngspice -b $deck 2>@1]
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(@\S+\[(id|gm)\]|cap_\w+)\s*=\s*(\S+)} $line -> name kind value]} {
            if {$kind ne ""} {
                set name $kind
            }
            dict set values $name $value
        }
    }
    foreach name {id gm cap_ip cap_ix0 cap_ix1 cap_ix31 cap_ion cap_ioff} {
        if {![dict exists $values $name]} {
            puts stderr $log
            error "$name missing at point $point"
        }
    }
    return $values
}

puts [format "%-8s %5s %7s %6s %6s %7s %7s %6s %6s %7s %7s" \
    corner tap "Id uA" Id/gm "Cpq" "Cxy 0" "Cxy 31" Con Coff "step 1" "step 31"]
foreach {corner process vdd temp} $corners {
    foreach tap {0.74 0.86} {
        set v [run_point ${corner}_$tap $process $vdd $temp $tap]
        set id [dict get $v id]
        set ratio [expr {$id / [dict get $v gm]}]
        set cpq [dict get $v cap_ip]
        set cx0 [dict get $v cap_ix0]
        set cx1 [dict get $v cap_ix1]
        set cx31 [dict get $v cap_ix31]

        # thesis section 6.2 with the measured load of one unit, and of
        # the mean unit at full code
        set step1 [expr {2 * ($cx1 - $cx0) / (2 * $cpq + $cx0) * $ratio}]
        set step31 [expr {2 * ($cx31 - $cx0) / 31 / (2 * $cpq + $cx31) * $ratio}]
        puts [format "%-8s %5.2f %7.1f %6.3f %6.2f %7.2f %7.2f %6.3f %6.3f %7.3f %7.3f" \
            $corner $tap [expr {$id * 1e6}] $ratio [expr {$cpq * 1e15}] \
            [expr {$cx0 * 1e15}] [expr {$cx31 * 1e15}] \
            [expr {[dict get $v cap_ion] * 1e15}] [expr {[dict get $v cap_ioff] * 1e15}] \
            [expr {$step1 * 1e3}] [expr {$step31 * 1e3}]]
    }
}
