# ----------------------------------------------------------------------------
#  bench.test    Tests of the bench library's netlist look-ups
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches common.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

test devices-1 {schematic: the strongarm's inp device, inside the slice's xsa} -body {
    bench::input_devices [case netlist_schematic.spice] xdut inp
} -result {@m.xdut.xsa.xm1.msky130_fd_pr__nfet_01v8_lvt}

test devices-2 {schematic: the inn side is the other device} -body {
    bench::input_devices [case netlist_schematic.spice] xcore.xs6 inn
} -result {@m.xcore.xs6.xsa.xm2.msky130_fd_pr__nfet_01v8_lvt}

test devices-3 {flat slice: every lvt finger on inp, continuation lines joined,
        resistors, capacitors and other models left out, the strongarm ignored} -body {
    bench::input_devices [case netlist_extracted.spice] xdut inp
} -result {@m.xdut.x25.msky130_fd_pr__nfet_01v8_lvt @m.xdut.x45.msky130_fd_pr__nfet_01v8_lvt}

test devices-4 {missing netlist fails} -body {
    bench::input_devices [case no_such_netlist.spice] xdut inp
} -returnCodes error -match glob -result {no netlist*}

test devices-5 {a netlist without the device fails} -body {
    bench::input_devices [case measure_wave_garbled.txt] xdut inp
} -returnCodes error -match glob -result {no lvt device*}

test unlisted-1 {cells that the netlist does not define, in the given order} -body {
    bench::unlisted [case netlist_extracted.spice] {ladder slice tail_bias strongarm}
} -result {ladder tail_bias}

test unlisted-2 {a cell named only on a subcircuit's port list is not defined} -body {
    bench::unlisted [case netlist_schematic.spice] {strongarm inp}
} -result {inp}

test unlisted-3 {missing netlist fails} -body {
    bench::unlisted [case no_such_netlist.spice] {ladder}
} -returnCodes error -match glob -result {no netlist*}

cleanupTests
