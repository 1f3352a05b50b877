# ----------------------------------------------------------------------------
#  all.tcl    Runs every Tcl test file in this folder
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set folder [file dirname [file normalize [info script]]]
configure -testdir $folder {*}$argv

# Test files are sourced here, one after another. With testSingleFile
# cleared, their own cleanupTests calls keep adding to the shared counts
# instead of printing and resetting them.
set ::tcltest::testSingleFile false
set files [lsort [glob -nocomplain -directory $folder *.test]]
if {[llength $files] == 0} {
    puts "no test files in $folder"
    exit 1
}
set broken {}
foreach file $files {
    puts [file tail $file]
    if {[catch {uplevel #0 [list source -encoding utf-8 $file]} message]} {
        puts "[file tail $file]: error: $message"
        lappend broken [file tail $file]
    }
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
puts "tests: $passed passed, $failed failed, $skipped skipped,\
    [llength $broken] files with errors"
if {[llength $broken] > 0} {
    puts "files with errors: [join $broken]"
}
exit [expr {$failed > 0 || [llength $broken] > 0}]
