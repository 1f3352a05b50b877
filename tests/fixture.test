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

# Instance line of Xdut, continuation lines joined
proc instance {text} {
    regexp {\nXdut ([^\n]*(\n\+[^\n]*)*)} $text -> line
    return [regsub -all {\n\+} $line " "]
}

# ============================================================================
#  Supply pin
# ============================================================================

# ngspice braces a parameter-named node from the 100th place of an instance
# line on, so the pin must not be named vdd there.
test fixture-1 {both fixtures feed the supply pin from vmacro} -body {
    set frozen [bench::frozen_fixture "Vdd vdd 0 {vdd}" "Vin vins 0 0.8" \
        [all_levels 0]]
    set nodes [lrange [instance $frozen] 0 end-1]
    list [llength $nodes] [lindex $nodes end-1] [lindex $nodes end] \
        [regexp -line {^Vmacro vdd vmacro 0$} $frozen]
} -result {107 vmacro 0 1}

test fixture-2 {the macro with its logic has the same instance line} -body {
    set frozen [bench::frozen_fixture "Vdd vdd 0 {vdd}" "Vin vins 0 0.8" \
        [all_levels 0]]
    set macro [bench::macro_fixture "Vdd vdd 0 {vdd}" "Vresetn resetn 0 0" \
        "Vin vins 0 0.8"]
    list [string equal [instance $frozen] [instance $macro]] \
        [regexp -line {^Vmacro vdd vmacro 0$} $macro]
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
