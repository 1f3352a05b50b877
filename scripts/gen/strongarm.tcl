#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
#  strongarm.tcl  writes spice/strongarm.spice
# ----------------------------------------------------------------------
# The pair and the tail are written as repeated fingers, because the
# replica of each slice is one finger of each and tracks them only if
# every finger is the same device.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts gen sizes.tcl]
if {[info exists ::env(SIZES_OVERRIDE)]} {
    source $::env(SIZES_OVERRIDE)
}
set folder [file join $root spice]
if {[info exists ::env(NETLIST_DIR)]} {
    set folder $::env(NETLIST_DIR)
}

# Equal fingers in parallel are one kit instance with m, and mult scales
# the kit's mismatch draw to the area of all of them, as if each finger
# had drawn its own. Fingers in a row share their diffusions, so a finger owns half of each
# 0.29 um strip and only its gate edge and the strip ends as perimeter.
proc device {name d g s b model w l {shared 0} {fingers 1}} {
    if {$shared} {
        set ad [format %.4g [expr {$w * 0.145}]]
        set pd [format %.4g [expr {$w + 0.29}]]
    } else {
        set ad [format %.4g [expr {$w * 0.29}]]
        set pd [format %.4g [expr {2 * ($w + 0.29)}]]
    }
    set line [format "%-7s %-4s %-5s %-4s %-3s sky130_fd_pr__%-14s w=%-4s l=%-4s ad=%s as=%s pd=%s ps=%s" \
        $name $d $g $s $b $model $w $l $ad $ad $pd $pd]
    if {$fingers > 1} {
        append line " m=$fingers mult=$fingers"
    }
    return $line
}

set area [expr {$sizes::pair_fingers * $sizes::pair_w * $sizes::pair_l}]
set sigma [expr {5.456 * sqrt(2) / sqrt($area)}]

set out [open [file join $folder strongarm.spice] w]
puts $out "* ----------------------------------------------------------------------
* strongarm.spice  StrongARM latch core of one comparator
* ----------------------------------------------------------------------
* Written by scripts/gen/strongarm.tcl from scripts/gen/sizes.tcl.
.subckt strongarm inp inn clk level x y vdd vss

* input pair
* [format %g $area] um2 a side, [format %.1f $sigma] mV sigma for the pair. Fingers of $sizes::pair_w/$sizes::pair_l give
* the most current per um at ss_cold on the 0.74 V tap, where the common
* source must stay within about 40 mV of vss"
foreach side {1 2} drain {p q} gate {inp inn} {
    puts $out [device XM$side $drain $gate s vss nfet_01v8_lvt $sizes::pair_w $sizes::pair_l 1 $sizes::pair_fingers]
}

puts $out "
* tail switch
* full clock swing on the gate, so the level is never switched"
puts $out [device XMsw s clk t vss nfet_01v8 $sizes::switch_w 0.15 1 $sizes::tail_fingers]
puts $out "
* tail current device
* Gate held at the level of this slice's tail_replica, which is one finger
* of the pair, the switch and this device. Each pair side carries
* $sizes::pair_fingers times the replica current whatever headroom the tap leaves."
puts $out [device XMcs t level vss vss nfet_01v8 $sizes::current_w 0.15 1 $sizes::tail_fingers]

puts $out "
* cross-coupled nmos
* lvt, because Vthn plus |Vthp| nearly fills 1.62 V at ss_cold; about 1 um2
* a side, referred to the input through the sampling gain
[device XM3 x y p vss nfet_01v8_lvt $sizes::cross_n_w $sizes::cross_n_l]
[device XM4 y x q vss nfet_01v8_lvt $sizes::cross_n_w $sizes::cross_n_l]

* cross-coupled pmos
* lvt for the same reason; they pull the losing node back from vdd, so
* regeneration does not wait for the tail current
[device XM5 x y vdd vdd pfet_01v8_lvt $sizes::cross_p_w $sizes::cross_p_l]
[device XM6 y x vdd vdd pfet_01v8_lvt $sizes::cross_p_w $sizes::cross_p_l]

* precharge
* p and q: lvt, about a fifth of the x and y load
[device XM7 p clk vdd vdd pfet_01v8_lvt $sizes::precharge_pq_w 0.35]
[device XM8 q clk vdd vdd pfet_01v8_lvt $sizes::precharge_pq_w 0.35]
* x and y: standard pfet at 0.15 um. Per um2 of clock gate it conducts
* about three times as much as a 0.35 um lvt device at ss, 1.62 V and
* 105 C, so the node that fell is back within 0.5 mV of the other before
* the next evaluation even at full code
[device XM9 x clk vdd vdd pfet_01v8 $sizes::precharge_xy_w 0.15]
[device XM10 y clk vdd vdd pfet_01v8 $sizes::precharge_xy_w 0.15]
.ends strongarm"
close $out
