#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
#  tail_replica.tcl  writes spice/tail_replica.spice
# ----------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts gen sizes.tcl]
if {[info exists ::env(SIZES_OVERRIDE)]} {
    source $::env(SIZES_OVERRIDE)
}
set folder [file join $root spice]
if {[info exists ::env(NETLIST_DIR)]} {
    set folder $::env(NETLIST_DIR)
}

proc device {name d g s b model w l} {
    set ad [format %.4g [expr {$w * 0.29}]]
    set pd [format %.4g [expr {2 * ($w + 0.29)}]]
    return [format "%-7s %-5s %-5s %-4s %-3s sky130_fd_pr__%-14s w=%-4s l=%-4s ad=%s as=%s pd=%s ps=%s" \
        $name $d $g $s $b $model $w $l $ad $ad $pd $pd]
}

set out [open [file join $folder tail_replica.spice] w]
puts $out "* ----------------------------------------------------------------------
* tail_replica.spice  tail level of one slice, set on its own tap
* ----------------------------------------------------------------------
* Written by scripts/gen/tail_replica.tcl from scripts/gen/sizes.tcl.
.subckt tail_replica tap pbias level vdd vss

* reference current
* $sizes::mirror_fingers fingers of the pfet unit of tail_bias, whose loop diode has
* $sizes::loop_fingers, so the replica carries [expr {double($sizes::mirror_fingers)/$sizes::loop_fingers}] times the loop current"
for {set i 0} {$i < $sizes::mirror_fingers} {incr i} {
    puts $out [device XMp_$i level pbias vdd vdd pfet_01v8_lvt $sizes::mirror_w $sizes::mirror_l]
}
puts $out "
* replica stack
* One finger each of the pair, the tail switch and the tail current
* device. The current device's gate takes whatever level carries the
* replica current with the input finger on this tap, so each of the
* slice's $sizes::tail_fingers tail fingers and each of its [expr {2 * $sizes::pair_fingers}] pair fingers carries as
* much.
[device XMin level tap sr vss nfet_01v8_lvt $sizes::pair_w $sizes::pair_l]
[device XMsw sr vdd mr vss nfet_01v8 $sizes::switch_w 0.15]
[device XMcs mr level vss vss nfet_01v8 $sizes::current_w 0.15]

* decoupling
* holds the level against the coupling of the tail's drain at each clock edge
Xdec level vss sky130_fd_pr__cap_mim_m3_1 w=$sizes::level_cap_w l=$sizes::level_cap_w
.ends tail_replica"
close $out
