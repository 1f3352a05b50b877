# ----------------------------------------------------------------------------
#  netlist.test    Tests of the extracted netlist merge
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib netlist.tcl]

proc case {name} {
    set channel [open [file join $::here cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc merged {} {
    return [netlist::merge [dict get [netlist::subckt [case netlist_raw.spice]] body]]
}

# Sum of m times each junction area per net, from written device lines
proc areas {lines} {
    set found [dict create]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match X* [lindex $fields 0]] || ![string match *fet* [lindex $fields 5]]} continue
        set count 1
        foreach field [lrange $fields 6 end] {
            lassign [split $field =] key value
            set p($key) $value
            if {$key in {m M}} { set count $value }
        }
        foreach net [lmap raw [list [lindex $fields 1] [lindex $fields 3]] {netlist::net_name $raw}] area [list $p(ad) $p(as)] {
            if {![dict exists $found $net]} { dict set found $net 0.0 }
            dict set found $net [expr {[dict get $found $net] + $count * $area}]
        }
    }
    return $found
}

proc rounded {areas} {
    set out {}
    foreach net [lsort [dict keys $areas]] {
        lappend out $net [format %.4f [dict get $areas $net]]
    }
    return $out
}

# ============================================================================
#  Merging
# ============================================================================

test merge-1 {four fingers in both orientations become one instance} -body {
    lindex [dict get [merged] devices] 0
} -result {p inp s vss sky130_fd_pr__nfet_01v8_lvt {ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.35 m=4 mult=4} 4}

test merge-2 {every net keeps its total junction area} -body {
    set raw [netlist::lines [case netlist_raw.spice]]
    set out [split [netlist::write slice {} [merged] {}] \n]
    expr {[rounded [areas $raw]] eq [rounded [areas $out]]}
} -result 1

test merge-3 {a counted device adds its count, and another width stays apart} -body {
    lmap device [lrange [dict get [merged] devices] 1 2] {lindex $device end}
} -result {2 1}

test merge-4 {device count, capacitors and renamed nets} -body {
    set result [merged]
    list [netlist::device_count $result] [llength [dict get $result capacitors]] \
        [lindex [dict get $result capacitors] 1] [lindex [dict get $result devices] 3 0]
} -result {9 2 {C1 buf_1_3_a_27_47 vss 0.97252f} buf_1_3_X}

test merge-5 {the written subcircuit takes the given ports} -body {
    lindex [split [netlist::write slice {inp inn vss} [merged] {title}] \n] 1
} -result {.subckt slice inp inn vss}

# ============================================================================
#  Broken input
# ============================================================================

test broken-1 {a transistor without its areas fails} -body {
    netlist::merge {{X0 p inp s vss sky130_fd_pr__nfet_01v8 w=2 l=0.35}}
} -returnCodes error -match glob -result {no ad in: *}

test broken-2 {a garbled size or capacitance fails} -body {
    list [catch {netlist::merge {{X0 p g s b nfet ad=1 as=1 pd=1 ps=1 w=2u l=1}}} message] $message \
        [catch {netlist::merge {{C0 p q lots}}} message] $message
} -result {1 {w in "X0 p g s b nfet ad=1 as=1 pd=1 ps=1 w=2u l=1" is not a number: "2u"} 1 {unparsed capacitance in: C0 p q lots}}

test broken-3 {an unknown statement or a missing .ends fails} -body {
    list [catch {netlist::merge {{R0 a b 10}}} message] $message \
        [catch {netlist::subckt ".subckt slice\nX0 a b c\n"} message] $message
} -result {1 {unparsed statement: R0 a b 10} 1 {no complete .subckt ... .ends}}

test broken-4 {two nets that differ only in case fail} -body {
    netlist::merge {{C0 Net_A vss 1f} {C1 net_a vss 1f}}
} -returnCodes error -match glob -result {nets * fall together}

cleanupTests
