#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
#  trim_bank.tcl  writes spice/trim_bank.spice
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

# One device per binary group, at the group's total width. The kit draws
# its threshold mismatch over the total area, so the group's mismatch is
# right, while the layout keeps equal units that LVS merges.
proc unit_group {name line units} {
    set w [format %.4g [expr {$units * $sizes::unit_w}]]
    set ad [format %.4g [expr {$w * 0.29}]]
    set pd [format %.4g [expr {2 * ($w + 0.29)}]]
    return [format "%-6s %-3s node %-3s vss sky130_fd_pr__nfet_01v8 w=%-5s l=%s ad=%s as=%s pd=%s ps=%s" \
        $name $line $line $w $sizes::unit_l $ad $ad $pd $pd]
}

set out [open [file join $folder trim_bank.spice] w]
puts $out "* ----------------------------------------------------------------------
* trim_bank.spice  constant-sum MOSCap bank on one regeneration node
* ----------------------------------------------------------------------
* Written by scripts/gen/trim_bank.tcl from scripts/gen/sizes.tcl.
* A line at vss turns its units on while the node is high; at vdd they add
* only their off-state overlap. b lines carry this node's own word, c lines
* the other node's word in the opposite sense, so the on-units of x and y
* always add up to 62 and the step does not fall with the code.
.subckt trim_bank node b0 b1 b2 b3 b4 c0 c1 c2 c3 c4 cc vss

* own word
* $sizes::unit_w/$sizes::unit_l units: one code moves two units of imbalance, about 1.6 mV"
foreach bit {0 1 2 3 4} {
    puts $out [unit_group XMb$bit b$bit [expr {1 << $bit}]]
}
puts $out "
* other node's word, opposite sense"
foreach bit {0 1 2 3 4} {
    puts $out [unit_group XMc$bit c$bit [expr {1 << $bit}]]
}
puts $out "
* centring unit
* one unit, half a code, on only during the SAR search
[unit_group XMcc cc 1]
.ends trim_bank"
close $out
