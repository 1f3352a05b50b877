#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
#  crossings.tcl  short benches at the corner crossings
# ----------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config  scripts/crossings/ravtrimflash_crossings.toml
set corners {ss_cold_hv ff_hot_lv ss_cold_rlow ff_hot_rhigh}
set benches {delay forced noise startup}
if {[llength $argv] > 0} {
    foreach bench $argv {
        if {$bench ni $benches} {
            error "no crossing bench $bench; the benches are $benches"
        }
    }
    set benches $argv
}
set out_dir [file join build crossings]
file mkdir $out_dir

# One process per bench, its corners one after another, each run in a
# folder of its own, and every run's output in the bench's log
set jobs {}
foreach bench $benches {
    set log [file join $out_dir $bench.log]
    set script {}
    foreach corner $corners {
        set folder [file join $out_dir $bench $corner]
        lappend script "signoff sim $config $bench --corner $corner --out $folder"
    }
    lappend jobs [open |[list sh -c "( [join $script { ; }] ) > $log 2>&1"] r]
}
foreach job $jobs {
    read $job
    catch {close $job}
}

# Figures as signoff printed them: "BENCH CORNER: name=value, ..."
set rows {}
set missing 0
foreach bench $benches {
    set channel [open [file join $out_dir $bench.log]]
    set text [read $channel]
    close $channel
    foreach corner $corners {
        if {[regexp -line "^$bench $corner: (\[^\\n\]*)\$" $text -> figures]} {
            lappend rows [format "| %s | %s | %s |" $bench $corner $figures]
        } else {
            lappend rows [format "| %s | %s | no figure, see %s |" $bench $corner \
                [file join $out_dir $bench.log]]
            incr missing
        }
    }
}
set summary [file join $out_dir summary.md]
set channel [open $summary w]
puts $channel "| Bench | Crossing | Figures |"
puts $channel "|---|---|---|"
puts $channel [join $rows \n]
close $channel
puts [join $rows \n]
if {$missing > 0} {
    puts stderr "crossings: $missing runs gave no figure"
    exit 1
}
