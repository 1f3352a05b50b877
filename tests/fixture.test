# ----------------------------------------------------------------------------
#  fixture.test    Tests of the whole-macro bench fixtures
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches common.tcl]

proc all_levels {level} {
    set levels [dict create]
    foreach node [concat [bench::names tx 35] [bench::names ty 35] \
            [bench::names cx 7] [bench::names cy 7]] {
        dict set levels $node $level
    }
    return $levels
}

# Instance line of a subcircuit, continuation lines joined
proc instance {text name} {
    if {![regexp "\n$name (\[^\n\]*(\n\\+\[^\n\]*)*)" $text -> line]} {
        error "no instance $name"
    }
    return [regsub -all {\n\+} $line " "]
}

# ============================================================================
#  Instance lines
# ============================================================================

# ngspice leaves a subcircuit of 100 or more ports unconnected, so the
# core's line holds fewer than 100 nodes and ends on its supply pins.
test fixture-1 {the core's instance line has 98 nodes ending on vdd and ground} -body {
    set frozen [bench::frozen_fixture "Vdd vdd 0 {vdd}" "Vin vins 0 0.8" \
        [all_levels 0]]
    set nodes [lrange [instance $frozen Xcore] 0 end-1]
    list [llength $nodes] [lindex $nodes end-1] [lindex $nodes end] \
        [lindex [instance $frozen Xcore] end]
} -result {98 vdd 0 core}

test fixture-2 {the macro with its logic has the same core and register lines} -body {
    set frozen [bench::frozen_fixture "Vdd vdd 0 {vdd}" "Vin vins 0 0.8" \
        [all_levels 0]]
    set macro [bench::macro_fixture "Vdd vdd 0 {vdd}" "Vresetn resetn 0 0" \
        "Vin vins 0 0.8"]
    list [string equal [instance $frozen Xcore] [instance $macro Xcore]] \
        [string equal [instance $frozen Xreg] [instance $macro Xreg]]
} -result {1 1}

# ============================================================================
#  Held levels
# ============================================================================

test fixture-3 {a set bit gets the supply, a clear one ground} -body {
    set levels [all_levels 0]
    dict set levels tx7 1
    dict set levels cy6 1
    set text [bench::frozen_fixture "Vdd vdd 0 {vdd}" "Vin vins 0 0.8" $levels]
    list [regexp -line {^Vtx7 tx7 0 \{vdd\}$} $text] \
        [regexp -line {^Vcy6 cy6 0 \{vdd\}$} $text] \
        [regexp -line {^Vtx6 tx6 0 0$} $text] \
        [regexp -line {^Vcal cal 0 \{vdd\}$} $text]
} -result {1 1 1 1}

test fixture-4 {a missing level fails} -body {
    set levels [all_levels 0]
    dict unset levels ty12
    bench::frozen_fixture "Vdd vdd 0 {vdd}" "Vin vins 0 0.8" $levels
} -returnCodes error -result {no level given for ty12}

test fixture-5 {a level other than 0 or 1 fails} -body {
    set levels [all_levels 0]
    dict set levels cx3 -1
    bench::frozen_fixture "Vdd vdd 0 {vdd}" "Vin vins 0 0.8" $levels
} -returnCodes error -result {level of cx3 is not 0 or 1: "-1"}

cleanupTests
