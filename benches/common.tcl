# ----------------------------------------------------------------------
#  common.tcl  shared fixture and search steps of the Tcl benches
# ----------------------------------------------------------------------

set bench_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $bench_root scripts lib measure.tcl]
source [file join $bench_root scripts lib ngspipe.tcl]

namespace eval bench {
    variable root $::bench_root
    variable period 5e-9
    variable first_edge 1e-9
    variable session {}
    variable cycle 0
    variable probes 0
}

# ======================================================================
#  Environment
# ======================================================================

proc bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc bench::vdd {} {
    return [measure::number [setting SIGNOFF_VDD] SIGNOFF_VDD]
}

proc bench::report {name value} {
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

# CPU seconds of this bench and of every ngspice it has waited for, read
# from /proc for the CI budget. Fields 14 to 17 follow the command name.
proc bench::report_cpu {} {
    set channel [open /proc/self/stat]
    set text [read $channel]
    close $channel
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]] " "]
    set ticks 0
    foreach index {11 12 13 14} {
        incr ticks [lindex $fields $index]
    }
    report cpu_s [expr {$ticks / 100.0}]
}

# ======================================================================
#  Decks
# ======================================================================

# The header brings models, corner, seed and vdd; the netlist brings the
# leaf cells. Parents are included from spice/ by absolute path.
proc bench::write_deck {name parents body} {
    variable root
    set path [file join [setting SIGNOFF_DIR] $name.sp]
    set out [open $path w]
    puts $out "* ravtrimflash $name bench"
    puts $out ".include [setting SIGNOFF_HEADER]"
    puts $out ".include [setting SIGNOFF_NETLIST]"
    foreach parent $parents {
        puts $out ".include [file join $root spice $parent.spice]"
    }
    puts $out $body
    puts $out ".end"
    close $out
    return $path
}

proc bench::netlist_text {netlist} {
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    return $text
}

# The cells of a list that the netlist does not define. The slice's
# configuration lists only the slice's own cells, so its benches include
# the ladder and the bias from spice/.
proc bench::unlisted {netlist cells} {
    set text [netlist_text $netlist]
    set missing {}
    foreach cell $cells {
        if {![regexp -line -nocase "^\\s*\\.subckt\\s+$cell\\s" $text]} {
            lappend missing $cell
        }
    }
    return $missing
}

# One slice on tap k of its own ladder, clock through a kit buffer with
# real edges, vin through 1 kOhm, trim bits and cal from bench sources.
proc bench::slice_fixture {tap {supply "Vdd vdd 0 {vdd}"} {logic 0}} {
    variable period
    variable first_edge
    set half [expr {$period / 2}]
    if {$logic} {
        set select {Xcal1 cal  0 0 vdd vdd caln sky130_fd_sc_hd__inv_2
Xcal2 caln 0 0 vdd vdd calb sky130_fd_sc_hd__inv_2
Vresetn resetn 0 0}
        set trims {}
        set reset resetn
    } else {
        set select "Vcal  calb 0 0\nVcaln caln 0 {vdd}"
        set trims {}
        foreach node [concat [names tx 5] [names ty 5] cx0 cy0] {
            append trims "V$node $node 0 0\n"
        }
        set reset vdd
    }
    set fixture [string map [list @TAP@ $tap @SUPPLY@ $supply @SELECT@ $select \
        @TRIMS@ $trims @RESET@ $reset \
        @EDGE@ $first_edge @HIGH@ [expr {$half - 50e-12}] @PERIOD@ $period] {
* supply
@SUPPLY@

* references
Vrefh vrefh 0 0.88
Vrefl vrefl 0 0.72
Xlad vrefh vrefl tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder
Xbias pbias vdd 0 tail_bias

* clock
Vclk clkin 0 pulse(0 {vdd} @EDGE@ 50p 50p @HIGH@ @PERIOD@)
Xclk clkin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* input source
Vin vins 0 0.8
Rin vins vin 1k

* calibration select
@SELECT@

* trim bits
@TRIMS@
* device under test and its decision register
Xdut vin tap@TAP@ clk calb caln pbias tx0 tx1 tx2 tx3 tx4 ty0 ty1 ty2 ty3 ty4 cx0 cy0 q qb vdd 0 slice
Xreg clk q @RESET@ 0 0 vdd vdd dec sky130_fd_sc_hd__dfrtp_1
}]
    if {$logic} {
        append fixture [logic_block {dec 0 0 0 0 0 0}]
    }
    return $fixture
}

# Runs a deck in batch and returns the named values that it printed
proc bench::run_batch {deck names} {
    if {[catch {exec ngspice -b $deck 2>@1} log]} {
        puts $log
        error "ngspice failed on [file tail $deck]"
    }
    set values [measure::parse_values $log]
    foreach name $names {
        if {![dict exists $values $name]} {
            puts $log
            error "[file tail $deck] printed no $name"
        }
    }
    return $values
}

# ======================================================================
#  Input devices
# ======================================================================

# Model instances of the lvt fingers whose gate is the slice's node gate
# (inp or inn), for the slice instanced as slice_path. On a drawn slice
# the extracted netlist is a flat slice with renumbered devices; on the
# schematic the fingers sit in the strongarm instance xsa.
proc bench::input_devices {netlist slice_path gate} {
    set text [netlist_text $netlist]

    set found {}
    foreach {cell prefix} [list slice $slice_path strongarm $slice_path.xsa] {
        # Tcl takes the whole expression's preference from its first
        # quantifier, so that one is lazy too, or the match runs on to the
        # last .ends
        set pattern "(?iw)^\\.subckt\\s+?$cell\\s.*?^\\.ends"
        if {![regexp $pattern $text body]} {
            continue
        }
        foreach line [split [string map [list "\n+" " "] $body] \n] {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] < 6 || ![string match -nocase x* [lindex $fields 0]]} {
                continue
            }
            if {[string tolower [lindex $fields 2]] eq $gate
                    && [string tolower [lindex $fields 5]] eq "sky130_fd_pr__nfet_01v8_lvt"} {
                set name [string tolower [lindex $fields 0]]
                lappend found "@m.$prefix.$name.msky130_fd_pr__nfet_01v8_lvt"
            }
        }
        break
    }
    if {[llength $found] == 0} {
        error "no lvt device with its gate on $gate in $netlist"
    }
    return $found
}

# ======================================================================
#  Continuous transient
# ======================================================================

# The transient's step also caps the internal step, so it is kept at
# 25 ps, where a finer step moved a slice's offset by under 0.03 mV.
proc bench::start {deck stop saves {step 50p}} {
    variable session
    variable cycle 0
    set session [ngspipe::open $deck [list $step $stop]]
    foreach vector $saves {
        ngspipe::command $session "save $vector"
    }
}

proc bench::finish {} {
    variable session
    ngspipe::close $session
    set session {}
}

# Stops 0.1 ns after the falling edge that ends cycle n, while the
# comparator is in reset and the latch holds the decision of cycle n.
# Inputs altered here settle for 2.4 ns before the next evaluation.
proc bench::advance {count} {
    variable session
    variable cycle
    incr cycle $count
    ngspipe::run_to $session [now]
}

proc bench::now {} {
    variable cycle
    variable period
    variable first_edge
    return [expr {$first_edge + ($cycle - 0.5) * $period + 0.1e-9}]
}

# Trim code: positive loads x, negative loads y, magnitude 0..31.
proc bench::set_code {code} {
    variable session
    set magnitude [expr {abs($code)}]
    if {$magnitude > 31 || $code != int($code)} {
        error "trim code $code out of range"
    }
    set high [vdd]
    for {set bit 0} {$bit < 5} {incr bit} {
        set on [expr {($magnitude >> $bit) & 1}]
        ngspipe::alter $session vtx$bit [expr {($on && $code > 0) ? $high : 0}]
        ngspipe::alter $session vty$bit [expr {($on && $code < 0) ? $high : 0}]
    }
}

# Centring units: 1 turns the unit on node x or y on
proc bench::set_centre {x y} {
    variable session
    set high [vdd]
    ngspipe::alter $session vcx0 [expr {$x ? $high : 0}]
    ngspipe::alter $session vcy0 [expr {$y ? $high : 0}]
}

# Reads the latch output against vdd/2. A probe that lands within a few
# microvolts of the threshold can leave the latch near mid level, and that
# probe may go either way.
proc bench::level {vector} {
    variable session
    set value [ngspipe::last $session $vector]
    return [expr {$value > 0.5 * [vdd]}]
}

# One decision at input v: two evaluations at v in the running transient,
# of which the second is read, so the decision carries the kick and latch
# history of normal operation.
proc bench::decide {source node v} {
    return [decide_count 2 $source $node $v]
}

# The same with more evaluations, for inputs that settle slowly
proc bench::decide_count {count source node v} {
    variable session
    variable probes
    if {$count < 2} {
        error "a decision needs at least two evaluations, not $count"
    }
    incr probes
    ngspipe::alter $session $source $v
    advance $count
    return [level $node]
}

# Near its threshold the comparator alternates from one evaluation to the
# next, because each decision's kick on the input filters favours the
# other one next time. A vote over every evaluation after the first at
# input v tells the band apart from the plain levels: any finds the band's
# lower edge, all its upper edge.
proc bench::decide_vote {rule count source node v} {
    variable session
    variable probes
    if {$count < 3} {
        error "a vote needs at least three evaluations, not $count"
    }
    incr probes
    ngspipe::alter $session $source $v
    advance 1
    set decisions {}
    for {set i 1} {$i < $count} {incr i} {
        advance 1
        lappend decisions [level $node]
    }
    return [measure::vote $rule $decisions]
}

# Same, after two evaluations at a preset input that forces the previous
# decision
proc bench::decide_after {count source node preset v} {
    variable session
    ngspipe::alter $session $source $preset
    advance 2
    return [decide_count $count $source $node $v]
}

# Runs on from cycle first until CAL_DONE is high, which the product's
# logic must reach by cycle last
proc bench::await_cal_done {first last} {
    variable cycle
    advance [expr {$first - $cycle}]
    while {[level v(cal_done)] != 1} {
        if {$cycle >= $last} {
            error "CAL_DONE is not high after $last cycles"
        }
        advance 1
    }
}

# ======================================================================
#  Co-simulated calibration logic
# ======================================================================

proc bench::names {prefix count} {
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        lappend names $prefix$i
    }
    return $names
}

# The product's logic through d_cosim, with analog nodes clk, resetn and
# the seven decisions in, and cal, code_enable, cal_done, tx0-34, ty0-34,
# cx0-6 and cy0-6 out. Bridges get 50 ps edges to match the kit cells.
proc bench::logic_block {decisions} {
    variable root
    set vvp [file join $root build rtl calibration_cosim.vvp]
    if {![file isfile $vvp]} {
        error "no $vvp; build the logic first (make rtl)"
    }
    set bridge [ivlng]
    if {[llength $decisions] != 7} {
        error "the logic takes seven decisions"
    }
    set inputs {}
    foreach node [lreverse $decisions] {
        lappend inputs d_$node
    }
    lappend inputs d_resetn d_clk
    set outputs {}
    foreach node [concat [lreverse [names cy 7]] [lreverse [names cx 7]] \
            [lreverse [names ty 35]] [lreverse [names tx 35]] \
            {cal_done code_enable cal}] {
        lappend outputs d_$node
    }
    set analog_in [concat [lreverse $decisions] resetn clk]
    set analog_out {}
    foreach node $outputs {
        lappend analog_out [string range $node 2 end]
    }
    # ngspice mangles an instance line of over about a thousand characters
    # into a stray node, so the long node lists go on continuation lines
    return [string map [list @VVP@ $vvp @BRIDGE@ $bridge @AIN@ [wrap $analog_in] \
        @DIN@ [wrap $inputs] @DOUT@ [wrap $outputs] @AOUT@ [wrap $analog_out]] {
* calibration logic
.model logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model logic d_cosim simulation="@BRIDGE@" sim_args=["@VVP@"] delay=100p
Alogic_in [ @AIN@ ] [ @DIN@ ] logic_in
Alogic [ @DIN@ ] [ @DOUT@ ] logic
Alogic_out [ @DOUT@ ] [ @AOUT@ ] logic_out
}]
}

# A node list broken into continuation lines of ten nodes
proc bench::wrap {nodes} {
    set lines {}
    for {set i 0} {$i < [llength $nodes]} {incr i 10} {
        lappend lines [join [lrange $nodes $i [expr {$i + 9}]]]
    }
    return [join $lines "\n+ "]
}

# ngspice's Icarus bridge lies in the lib/ngspice folder beside its bin
proc bench::ivlng {} {
    set program [auto_execok ngspice]
    if {$program eq ""} {
        error "ngspice is not on PATH"
    }
    set prefix [file dirname [file dirname [file normalize [lindex $program 0]]]]
    set bridge [file join $prefix lib ngspice ivlng.so]
    if {![file isfile $bridge]} {
        error "no Icarus bridge at $bridge"
    }
    return $bridge
}

# The whole macro with its logic: supply, references, clock through 50
# Ohm with 50 ps edges, vin through 1 kOhm.
proc bench::macro_fixture {supply resetn vin} {
    return "[macro_sources $supply $resetn]\n[macro_instances $vin][logic_block [names dec 7]]"
}

# Supply, references, clock and reset, the same in both macro fixtures
proc bench::macro_sources {supply resetn} {
    variable period
    variable first_edge
    set half [expr {$period / 2}]
    return [string map [list @SUPPLY@ $supply @RESETN@ $resetn \
        @EDGE@ $first_edge @HIGH@ [expr {$half - 50e-12}] @PERIOD@ $period] {* supply
@SUPPLY@

* references, clock and reset
Vrefh vrefh 0 0.88
Vrefl vrefl 0 0.72
Vclk clks 0 pulse(0 {vdd} @EDGE@ 50p 50p @HIGH@ @PERIOD@)
Rclk clks clk 50
@RESETN@
}]
}

# Input source, core and registers, the same in both macro fixtures
proc bench::macro_instances {vin} {
    return [string map [list @VIN@ $vin @TX@ [names tx 35] @TY@ [names ty 35] \
        @CX@ [names cx 7] @CY@ [names cy 7]] {* input source
@VIN@
Rin vins vin 1k

Xcore vin vrefh vrefl clkc cal
+ @TX@
+ @TY@
+ @CX@ @CY@
+ q0 q1 q2 q3 q4 q5 q6 vdd 0 core
Xreg clk clkc resetn code_enable cal q0 q1 q2 q3 q4 q5 q6
+ dec0 dec1 dec2 dec3 dec4 dec5 dec6 code0 code1 code2 code3 code4 code5 code6 vdd 0 registers
}]
}

# ======================================================================
#  Frozen macro
# ======================================================================

# The whole macro without its logic. The trim and centring bits come from
# sources at the levels given as a dict of node and 0 or 1. In the
# calibration configuration CAL is held high, so both inputs of every
# comparator sit on its tap, and the CODE register is held at zero; in the
# operating one CAL is low and the CODE register runs, as after CAL_DONE.
# The logic's outputs are ideal sources in either deck, so the same levels
# from sources draw the same currents. CAL and CODE_ENABLE are sources
# vcal and vcode_enable, which a bench may alter. The supply pin and
# instance line are those of macro_fixture, so a mismatch sample with the
# same seed draws the same devices.
proc bench::frozen_fixture {supply vin levels {configuration calibration}} {
    switch -- $configuration {
        calibration {set cal {{vdd}}; set enable 0}
        operating {set cal 0; set enable {{vdd}}}
        default {error "configuration must be calibration or operating: \"$configuration\""}
    }
    set sources {}
    foreach node [concat [names tx 35] [names ty 35] [names cx 7] [names cy 7]] {
        if {![dict exists $levels $node]} {
            error "no level given for $node"
        }
        set level [dict get $levels $node]
        if {$level ne "0" && $level ne "1"} {
            error "level of $node is not 0 or 1: \"$level\""
        }
        append sources "V$node $node 0 [expr {$level ? {{vdd}} : 0}]\n"
    }
    return "[macro_sources $supply {Vresetn resetn 0 {vdd}}]
* held logic levels
Vcal cal 0 $cal
Vcode_enable code_enable 0 $enable
$sources
[macro_instances $vin]"
}

# ======================================================================
#  Progress
# ======================================================================

# Simulated time and the CPU seconds of the running ngspice, for the CPU
# budget of the long benches
proc bench::progress {label} {
    variable session
    set channel [open /proc/[lindex [pid $session] 0]/stat]
    set text [read $channel]
    close $channel
    set fields [split [string range $text [expr {[string last ")" $text] + 2}] end] " "]
    puts [format "%s at %.1f ns, ngspice CPU %.1f s" $label \
        [expr {[ngspipe::last $session time] * 1e9}] \
        [expr {([lindex $fields 11] + [lindex $fields 12]) / 100.0}]]
    flush stdout
}

# ======================================================================
#  Clock edges and the input mode
# ======================================================================

# Rising edge n of the clock source, at the middle of its 50 ps ramp
proc bench::rising_edge {n} {
    variable period
    variable first_edge
    return [expr {$first_edge + 25e-12 + $n * $period}]
}

proc bench::last_rising_before {t} {
    variable period
    variable first_edge
    return [rising_edge [expr {int(floor(($t - $first_edge - 25e-12) / $period))}]]
}

# Time constant of the slow mode by which vin reaches the saved gates, from
# their mean at the last three rising edges. VIN must have moved in the low
# phase three cycles or more before.
proc bench::gate_mode {vectors} {
    variable session
    variable period
    set last [last_rising_before [ngspipe::last $session time]]
    set means {}
    foreach n {2 1 0} {
        set t [expr {$last - $n * $period}]
        set sum 0.0
        foreach vector $vectors {
            set sum [expr {$sum + [ngspipe::value_at $session $vector $t]}]
        }
        lappend means [expr {$sum / [llength $vectors]}]
    }
    return [measure::decay_time $means $period]
}

# The same for the seven inp gates of the macro
proc bench::input_mode {} {
    set vectors {}
    for {set k 0} {$k < 7} {incr k} {
        lappend vectors v(xcore.xs$k.inp)
    }
    return [gate_mode $vectors]
}
