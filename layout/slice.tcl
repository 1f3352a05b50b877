# ----------------------------------------------------------------------
#  slice.tcl  Magic layout of one trimmed comparator slice
# ----------------------------------------------------------------------
# Run by scripts/layout.tcl in build/layout. Coordinates are in um, with
# y = 0 on the slice's axis of symmetry: the x side of every pair of
# devices lies above it and the y side, drawn as its mirror image, below.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts gen sizes.tcl]
if {[info exists ::env(SIZES_OVERRIDE)]} {
    source $::env(SIZES_OVERRIDE)
}

drc off
snap internal
set S 1

# ======================================================================
#  Painting
# ======================================================================

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

# Nearest point of the 5 nm grid, so that a centred shape keeps its width
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Rectangle in the current side's frame (y mirrored below the axis)
proc rect {layer x0 y0 x1 y1} {
    global S
    set ya [expr {$S * $y0}]
    set yb [expr {$S * $y1}]
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($ya, $yb)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($ya, $yb)}]]
    paint $layer
}

# Horizontal and vertical wires of a given width
proc hwire {layer x0 x1 y width} {
    set y [grid $y]
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y0 y1 width} {
    set x [grid $x]
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

# Contacts, centred, with the kit's minimum enclosures
proc mcon {x y} {
    set x [grid $x]
    set y [grid $y]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# The directions say which way each metal is stretched past the cut, to
# lie along the wire that the via joins (v or h).
proc grown {layer x y half along} {
    if {$along eq "v"} {
        rect $layer [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
    } else {
        rect $layer [expr {$x - $half}] [expr {$y - 0.13}] [expr {$x + $half}] [expr {$y + 0.13}]
    }
}

proc via1 {x y {m1 v} {m2 v}} {
    set x [grid $x]
    set y [grid $y]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    grown m1 $x $y 0.16 $m1
    grown m2 $x $y 0.16 $m2
}

proc via2 {x y {m2 v}} {
    set x [grid $x]
    set y [grid $y]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    if {$m2 eq "v"} {
        rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    } else {
        rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    }
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    set x [grid $x]
    set y [grid $y]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# Stack of vias from m1 up to the given metal
proc stack {x y top {m1 h}} {
    via1 $x $y $m1 v
    if {$top >= 3} { via2 $x $y }
    if {$top >= 4} {
        via3 $x $y
        rect m3 [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
    }
}

# Substrate and well ties along a horizontal strip, with m1 over them
proc ptap {x0 x1 y} {
    rect psd [expr {$x0 - 0.125}] [expr {$y - 0.125}] [expr {$x1 + 0.125}] [expr {$y + 0.125}]
    rect psc $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect li [expr {$x0 - 0.08}] [expr {$y - 0.085}] [expr {$x1 + 0.08}] [expr {$y + 0.085}]
    rect mcon $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect m1 [expr {$x0 - 0.08}] [expr {$y - 0.145}] [expr {$x1 + 0.08}] [expr {$y + 0.145}]
}

proc ntap {x0 x1 y} {
    rect nsd [expr {$x0 - 0.125}] [expr {$y - 0.125}] [expr {$x1 + 0.125}] [expr {$y + 0.125}]
    rect nsc $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect li [expr {$x0 - 0.08}] [expr {$y - 0.085}] [expr {$x1 + 0.08}] [expr {$y + 0.085}]
    rect mcon $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect m1 [expr {$x0 - 0.08}] [expr {$y - 0.145}] [expr {$x1 + 0.08}] [expr {$y + 0.145}]
}

# Net label on metal, in the top cell
proc pin {name layer x y} {
    global S
    box values [um $x] [um [expr {$S * $y}]] [um $x] [um [expr {$S * $y}]]
    label $name c $layer
}

# ======================================================================
#  Devices
# ======================================================================

# Draws a device with the kit's generator into a cell of its own and
# reads back where its diffusion strips, gates and gate contacts lie,
# relative to the centre of its gates.
proc device {name model args} {
    cellname create $name
    load $name
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $args]
    save $name
    set found [dict create strips {} gates {} contacts {}]
    set layer ""
    set channel [open $name.mag]
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} continue
        set x [expr {($x0 + $x1) * 0.0025}]
        set y [expr {($y0 + $y1) * 0.0025}]
        switch -glob -- $layer {
            ndiffc - pdiffc { dict lappend found strips $x }
            nmos* - pmos* {
                dict lappend found gates $x
                dict set found centre $y
                dict set found half [expr {($y1 - $y0) * 0.0025}]
            }
            polycont { dict lappend found contacts [list $x $y] }
        }
    }
    close $channel
    set centre [dict get $found centre]
    dict set found strips [lsort -real -unique [dict get $found strips]]
    dict set found gates [lsort -real -unique [dict get $found gates]]
    set contacts {}
    foreach point [dict get $found contacts] {
        lappend contacts [list [lindex $point 0] [expr {[lindex $point 1] - $centre}]]
    }
    dict set found contacts $contacts
    dict set found name $name
    return $found
}

# Places a device with its gate centre at (x, y) of the current side and
# returns its strips and gates in slice coordinates
proc place {device x y {flip 0}} {
    global S
    set x [grid $x]
    set y [grid $y]
    set name [dict get $device name]
    set mirror [expr {($S < 0) != $flip}]
    set yc [expr {$S * $y}]
    set origin [expr {$yc - ($mirror ? -1 : 1) * [dict get $device centre]}]
    box values [um $x] [um $origin] [um $x] [um $origin]
    if {$mirror} {
        getcell $name v child 0 0
    } else {
        getcell $name child 0 0
    }
    set placed [dict create x $x y $y half [dict get $device half]]
    set sign [expr {$flip ? -1 : 1}]
    dict set placed strips [lmap value [dict get $device strips] {expr {$x + $value}}]
    dict set placed gates [lmap value [dict get $device gates] {expr {$x + $value}}]
    set top {}
    set bottom {}
    foreach point [dict get $device contacts] {
        lassign $point cx cy
        set where [expr {$y + $sign * $cy}]
        if {$sign * $cy > 0} {
            lappend top [list [expr {$x + $cx}] $where]
        } else {
            lappend bottom [list [expr {$x + $cx}] $where]
        }
    }
    dict set placed top [lsort -real -index 0 $top]
    dict set placed bottom [lsort -real -index 0 $bottom]
    return $placed
}

proc strip {placed index} {
    return [lindex [dict get $placed strips] $index]
}

# Gate contact of one finger, on the top or bottom side of its row
proc contact {placed side finger} {
    set gate [lindex [dict get $placed gates] $finger]
    foreach point [dict get $placed $side] {
        if {abs([lindex $point 0] - $gate) < 0.01} {
            return $point
        }
    }
    error "finger $finger of a device has no $side contact"
}

# ======================================================================
#  Device cells
# ======================================================================

set nmos sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt
set plain {guard 0 viagate 0}
set half_tail [expr {$sizes::tail_fingers / 2}]

set current [device tail_current $nmos w $sizes::current_w l 0.15 nf $half_tail {*}$plain]
set switch  [device tail_switch $nmos w $sizes::switch_w l 0.15 nf $half_tail {*}$plain]
set pair    [device input_pair $nlvt w $sizes::pair_w l $sizes::pair_l nf $sizes::pair_fingers {*}$plain]
set dummy   [device pair_dummy $nlvt w $sizes::pair_w l $sizes::pair_l nf 2 {*}$plain]

# Offset of a row's gate contacts from its gate centre
proc reach {device} {
    return [expr {abs([lindex [lindex [dict get $device contacts] 0] 1])}]
}

# ======================================================================
#  Tail and input pair
# ======================================================================
# Two current rows straddle the axis with their shared level bus between
# them, a switch row lies over each, and the pair's two rows lie outside.
# The pair is a common centroid: each row holds strips p s q s p ... and
# the mirrored row swaps p and q, so both sides have their fingers and
# their drain strips in equal numbers at the same centroid.

set gap 0.75
set y_current [expr {0.35 + [reach $current]}]
set y_switch  [expr {$y_current + [reach $current] + $gap + [reach $switch]}]
set y_pair    [expr {$y_switch + [reach $switch] + $gap + [reach $pair]}]
set track     [expr {min(0.6, [dict get $pair half] - 0.35)}]
set x_core    0.0

# Gate bus over the chosen contacts of a row
proc gate_bus {placed side fingers {from {}} {to {}}} {
    set xs {}
    foreach finger $fingers {
        lassign [contact $placed $side $finger] x y
        mcon $x $y
        lappend xs $x
    }
    if {$from eq ""} { set from [tcl::mathfunc::min {*}$xs] }
    if {$to eq ""} { set to [tcl::mathfunc::max {*}$xs] }
    hwire m1 [expr {$from - 0.145}] [expr {$to + 0.145}] $y 0.23
    return $y
}

# Fingers of a row with a contact on the given side
proc fingers_on {placed side} {
    set found {}
    set index 0
    foreach gate [dict get $placed gates] {
        foreach point [dict get $placed $side] {
            if {abs([lindex $point 0] - $gate) < 0.01} { lappend found $index }
        }
        incr index
    }
    return $found
}

proc tail_and_pair {} {
    global current switch pair dummy y_current y_switch y_pair track x_core
    set xc $x_core
    set cs [place $current $xc $y_current]
    set sw [place $switch $xc $y_switch]
    set pr [place $pair $xc $y_pair]

    # current row: level on both contact rows, the lower one on the axis
    set n [llength [dict get $cs strips]]
    set right [expr {[strip $cs end] + 0.45}]
    set ytop [gate_bus $cs top [fingers_on $cs top] {} $right]
    set ybottom [gate_bus $cs bottom [fingers_on $cs bottom] {} $right]
    rect m1 [expr {[strip $cs 0] - 0.2}] -0.465 [expr {$right + 0.145}] [expr {$ybottom + 0.115}]
    vwire m1 $right 0 [expr {$ytop + 0.115}] 0.29

    # switch row: clk on both contact rows
    set clk_x [expr {$right + 0.95}]
    set ytop [gate_bus $sw top [fingers_on $sw top] {} $right]
    set ybottom [gate_bus $sw bottom [fingers_on $sw bottom] {} $clk_x]
    vwire m1 $right [expr {$ybottom - 0.115}] [expr {$ytop + 0.115}] 0.29
    stack $clk_x $ybottom 3
    vwire m3 $clk_x 0 $ybottom 0.3

    # t: even strips of both rows, joined between them and across the axis
    set t_bar [expr {($y_current + [reach $current] + $y_switch - [reach $switch]) / 2.0}]
    set t_x [expr {$right + 0.15}]
    for {set i 0} {$i < $n} {incr i 2} {
        set x [strip $cs $i]
        via1 $x $y_current
        via1 $x $y_switch
        vwire m2 $x $y_current $y_switch 0.26
    }
    hwire m2 [strip $cs 0] [expr {$t_x + 0.14}] $t_bar 0.3
    via2 $t_x $t_bar
    vwire m3 $t_x 0 $t_bar 0.3

    # vss: odd strips of the current rows, crossing the axis
    for {set i 1} {$i < $n} {incr i 2} {
        set x [strip $cs $i]
        via1 $x $y_current
        vwire m2 $x 0 $y_current 0.26
    }

    # s: odd strips of the switch row, up to the pair's inner track
    for {set i 1} {$i < $n} {incr i 2} {
        set x [strip $sw $i]
        via1 $x $y_switch
        vwire m2 $x $y_switch [expr {$y_pair - $track}] 0.26
    }

    # pair strips onto tracks p (outer), q (middle) and s (inner)
    set m [llength [dict get $pr strips]]
    set ends {}
    for {set i 0} {$i < $m} {incr i} {
        set x [strip $pr $i]
        if {$i % 2} {
            set y [expr {$y_pair - $track}]
            set net s
        } elseif {$i % 4 == 0} {
            set y [expr {$y_pair + $track}]
            set net p
        } else {
            set y $y_pair
            set net q
        }
        via1 $x $y v h
        dict lappend ends $net $x
    }
    set p_right [expr {[strip $pr end] + 4.0}]
    hwire m2 [lindex [dict get $ends p] 0] $p_right [expr {$y_pair + $track}] 0.3
    hwire m2 [lindex [dict get $ends q] 0] [lindex [dict get $ends q] end] $y_pair 0.3
    hwire m2 [lindex [dict get $ends s] 0] [lindex [dict get $ends s] end] [expr {$y_pair - $track}] 0.3

    # pair gates: drain strip 4k gives side A (top contact, inp)
    set a {}
    set b {}
    for {set i 0} {$i < $m - 1} {incr i} {
        set drain [expr {$i % 2 ? $i + 1 : $i}]
        if {$drain % 4 == 0} { lappend a $i } else { lappend b $i }
    }
    set x_inp [expr {[strip $pr 0] - 2.4}]
    set x_inn [expr {$x_inp - 0.6}]
    global S
    if {$S > 0} {
        set y_a [gate_bus $pr top $a $x_inp]
        set y_b [gate_bus $pr bottom $b $x_inn]
        via1 $x_inp $y_a h v
        via1 $x_inn $y_b h v
    } else {
        set y_a [gate_bus $pr top $a $x_inn]
        set y_b [gate_bus $pr bottom $b $x_inp]
        via1 $x_inn $y_a h v
        via1 $x_inp $y_b h v
    }

    # dummies: every terminal on vss through li, then m2 to the axis
    foreach end {-1 1} {
        set x [expr {$xc + $end * ([strip $pr end] + 0.145 + 0.3 + 0.785)}]
        set dm [place $dummy $x $y_pair]
        set reach_y [expr {[reach $dummy] + 0.085}]
        foreach sx [dict get $dm strips] {
            rect li [expr {$sx - 0.085}] $y_pair [expr {$sx + 0.085}] [expr {$y_pair + $reach_y}]
            rect li [expr {$sx - 0.085}] $y_pair [expr {$sx + 0.085}] [expr {$y_pair - $reach_y}]
        }
        set x0 [expr {[lindex [dict get $dm strips] 0] - 0.085}]
        set x1 [expr {[lindex [dict get $dm strips] end] + 0.085}]
        foreach side {1 -1} {
            set yc [expr {$y_pair + $side * [reach $dummy]}]
            rect li $x0 [expr {$yc - 0.085}] $x1 [expr {$yc + 0.085}]
        }
        set mid [lindex [dict get $dm strips] 1]
        via1 $mid $y_pair
        vwire m2 $mid 0 $y_pair 0.26
        hwire m2 [expr {min($mid, [strip $cs 0])}] [expr {max($mid, [strip $cs end])}] 0 0.3
    }
    return [dict create x_inp $x_inp x_inn $x_inn p_right $p_right \
        p_y [expr {$y_pair + $track}] clk_x $clk_x level_x $right \
        y_a $y_a y_b $y_b]
}

# Crossings of the axis that join the two halves of p, q, s, inp and inn
proc pair_crossings {core} {
    global y_pair track x_core
    set pairs [list \
        [expr {$x_core - 0.8}] [expr {$y_pair + $track}] [expr {-$y_pair}] \
        $x_core [expr {$y_pair - $track}] [expr {$track - $y_pair}] \
        [expr {$x_core + 0.8}] $y_pair [expr {-$y_pair - $track}]]
    foreach {x y0 y1} $pairs {
        via2 $x $y0
        via2 $x $y1
        vwire m3 $x $y1 $y0 0.3
    }
    vwire m2 [dict get $core x_inp] [expr {-[dict get $core y_b]}] [dict get $core y_a] 0.26
    vwire m2 [dict get $core x_inn] [expr {-[dict get $core y_a]}] [dict get $core y_b] 0.26
}

# ======================================================================
#  Regeneration
# ======================================================================
# M3 (nmos) and M5, M9, M7 (pmos) side by side in one row on each side.
# Every terminal goes by an m2 stub to a vertical m3 spine on the right:
# the drain stub of one side and the gate stubs of the other meet on the
# same spine, so x and y take the same path.

set cross_n  [device cross_n $nlvt w $sizes::cross_n_w l $sizes::cross_n_l nf 1 {*}$plain]
set cross_p  [device cross_p $plvt w $sizes::cross_p_w l $sizes::cross_p_l nf 1 {*}$plain]
set charge_x [device charge_x $plvt w $sizes::precharge_xy_w l 0.35 nf 1 {*}$plain]
set charge_p [device charge_p $plvt w $sizes::precharge_pq_w l 0.35 nf 1 {*}$plain]

set x_regen 6.0
set y_regen [expr {0.4 + [reach $cross_p]}]
set y_vdd_regen [expr {$y_regen + [reach $cross_p] + 0.43}]

# Mcon and via1 on a gate contact, and an m2 stub from there to x1
proc gate_stub {point x1} {
    lassign $point x y
    mcon $x $y
    via1 $x $y h h
    hwire m2 [expr {$x - 0.13}] [expr {$x1 + 0.14}] $y 0.26
    return $y
}

proc regen {spine_own spine_other spine_clk} {
    global cross_n cross_p charge_x charge_p x_regen y_regen y_vdd_regen
    set xr $x_regen
    set yr $y_regen
    set n  [place $cross_n [expr {$xr + 0.5}] $yr]
    set p5 [place $cross_p [expr {$xr + 2.2}] $yr]
    set p9 [place $charge_x [expr {$xr + 3.5}] $yr]
    set p7 [place $charge_p [expr {$xr + 4.8}] $yr]

    # drains of the own node
    set y_own [expr {$yr + 0.3}]
    foreach device [list $n $p5 $p9] {
        via1 [strip $device 0] $y_own v h
    }
    hwire m2 [expr {[strip $n 0] - 0.13}] [expr {$spine_own + 0.14}] $y_own 0.26
    via2 $spine_own $y_own h

    # p (q below): source of M3 and drain of M7
    set y_p [expr {$yr - 0.3}]
    via1 [strip $n 1] $y_p v h
    via1 [strip $p7 0] $y_p v h
    hwire m2 [expr {[strip $n 1] - 0.13}] [expr {[strip $p7 0] + 0.13}] $y_p 0.26

    # gates
    set stubs {}
    lappend stubs [gate_stub [contact $n bottom 0] $spine_other] $spine_other
    lappend stubs [gate_stub [contact $p5 bottom 0] $spine_other] $spine_other
    lappend stubs [gate_stub [contact $p9 bottom 0] $spine_clk] $spine_clk
    lappend stubs [gate_stub [contact $p7 bottom 0] $spine_clk] $spine_clk
    foreach {y x} $stubs { via2 $x $y h }

    # vdd: sources up to a rail over a well tie
    foreach device [list $p5 $p9 $p7] {
        set x [strip $device 1]
        vwire m1 $x $yr $y_vdd_regen 0.23
    }
    set x0 [expr {[strip $p5 0] - 0.3}]
    set x1 [expr {[strip $p7 1] + 0.3}]
    ntap [expr {$x0 + 0.4}] [expr {$x1 - 0.4}] $y_vdd_regen
    hwire m1 $x0 $x1 $y_vdd_regen 0.29
    rect nwell [expr {[strip $p5 0] - 0.325}] 0 [expr {[strip $p7 1] + 0.325}] [expr {$y_vdd_regen + 0.305}]
    return [dict create p_x [strip $n 1] p_y $y_p own_y $y_own gate_y [lindex $stubs 0] \
        clk_y [lindex $stubs 6] vdd_x0 $x0 vdd_x1 $x1]
}

# ======================================================================
#  Trim banks
# ======================================================================
# Each binary group of both banks is split into two halves on a 2 x 2
# cross: X halves at upper left and lower right, Y halves at upper right
# and lower left, so both banks have each group's centroid in the same
# place. Upper-row X islands take their gates from the x bus above them,
# upper-row Y islands from the y bus below them, and the lower row is the
# mirror image. Lines run on m2 to a channel track (m1) beside the
# drivers, the lines of the far row crossing the axis.

set unit_reach 0.485
set y_bank    1.05
set y_channel 2.1
set y_row     2.65
set shift     1.5
set x_bank    15.0

foreach half {1 2 4 8} {
    set unit_top($half) [device unit_top_$half $nmos w $sizes::unit_w l $sizes::unit_l nf $half {*}$plain botc 0]
    set unit_bottom($half) [device unit_bottom_$half $nmos w $sizes::unit_w l $sizes::unit_l nf $half {*}$plain topc 0]
}
set unit_reach [reach $unit_top(1)]

# Pin points of the kit cells, from the kit's LEF: input A near the end
# of its first shape that lies farther from the output, and the centre
# of the output's first shape
set lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
set channel [open $lef]
set text [read $channel]
close $channel

proc first_rect {body pins} {
    foreach pin $pins {
        set at [string first "PIN $pin\n" $body]
        if {$at >= 0} {
            set at [string first "RECT " $body $at]
            return [scan [string range $body [expr {$at + 5}] end] "%f %f %f %f"]
        }
    }
    error "no pin $pins in the kit's LEF"
}

foreach kind {inv_1 inv_2 inv_4 inv_8 buf_1 buf_2 buf_4 buf_8} {
    set name sky130_fd_sc_hd__$kind
    set start [string first "MACRO $name\n" $text]
    set body [string range $text $start [string first "END $name\n" $text $start]]
    regexp {SIZE ([0-9.]+) BY} $body -> width($kind)
    lassign [first_rect $body {X Y}] x0 y0 x1 y1
    set xo [expr {($x0 + $x1) / 2.0}]
    set pin_out($kind) [list $xo [expr {($y0 + $y1) / 2.0}]]
    lassign [first_rect $body A] x0 y0 x1 y1
    set xa [expr {abs($x0 - $xo) > abs($x1 - $xo) ? $x0 + 0.1 : $x1 - 0.1}]
    set pin_a($kind) [list $xa [expr {($y0 + $y1) / 2.0}]]
}
set width(tap) 0.46

# Driver cells by bit: inverters drive the bank's own word, buffers the
# other word's lines
set inverter {inv_1 inv_1 inv_2 inv_4 inv_8}
set buffer   {buf_1 buf_1 buf_2 buf_4 buf_8}

# Quads from left to right: half size, the driver of the left island's
# line, and the driver of the right island's line where it differs.
# A driver is its kind and its input port, named on the x side (t for
# the own word, u for the other word, c for centring).
proc quads {} {
    global inverter buffer
    set found {}
    foreach bit {4 3 2 1} {
        set h [expr {1 << ($bit - 1)}]
        lappend found [list $h [list [lindex $inverter $bit] t $bit] same]
        lappend found [list $h [list [lindex $buffer $bit] u $bit] same]
    }
    lappend found [list 1 [list inv_1 t 0] [list buf_1 u 0]]
    lappend found [list 1 [list inv_1 c 0] none]
    return $found
}

proc kit_cell {kind x y} {
    global S
    set x [grid $x]
    box values [um $x] [um [expr {$S * $y}]] [um $x] [um [expr {$S * $y}]]
    if {$S > 0} {
        getcell sky130_fd_sc_hd__$kind child 0 0
    } else {
        getcell sky130_fd_sc_hd__$kind v child 0 0
    }
}

# One side of the bank: islands, gate buses, lines, drivers and rails.
# Returns the drivers' input pins and the right end.
proc bank_side {} {
    global S unit_top unit_bottom unit_reach y_bank y_channel y_row shift x_bank width pin_a pin_out
    set offset [expr {$S > 0 ? 0 : $shift}]
    set x $x_bank
    set pins {}
    set taps [list [expr {$x - 0.8 + $offset}]]
    set count 0
    foreach quad [quads] {
        lassign $quad h left right
        set sub [expr {$h * 0.71 + 0.29}]
        set drivers [list left $left]
        if {$right ni {same none}} { lappend drivers right $right }
        set need 0.0
        foreach {key driver} $drivers { set need [expr {$need + $width([lindex $driver 0]) + 1.0}] }
        set islands [expr {$right eq "none" ? $sub : 2 * $sub + 0.5}]
        set span [expr {max($islands, $need + $shift + 0.9)}]
        set xl [expr {$x + ($span - $islands) / 2.0 + $sub / 2.0}]
        set xr [expr {$xl + $sub + 0.5}]

        # left island: gates to the outer bus, line outwards
        set island [place $unit_top($h) $xl $y_bank]
        foreach point [dict get $island top] { mcon {*}$point }
        hwire m1 [expr {[strip $island 0] - 0.115}] [expr {[strip $island end] + 0.115}] $y_bank 0.26
        via1 $xl $y_bank h v
        vwire m2 $xl $y_bank $y_channel 0.26
        set lines [dict create left [list $xl]]

        # right island: gates to the inner bus, line across the axis
        if {$right ne "none"} {
            set island [place $unit_bottom($h) $xr $y_bank]
            foreach point [dict get $island bottom] { mcon {*}$point }
            hwire m1 [expr {[strip $island 0] - 0.115}] [expr {[strip $island end] + 0.115}] $y_bank 0.26
            set xs [expr {$xr + 0.2 * $S}]
            via1 $xs $y_bank h v
            vwire m2 $xs $y_bank [expr {-$y_channel}] 0.26
            set xo [expr {$xr - 0.2 * $S}]
            if {$right eq "same"} {
                dict lappend lines left $xo
            } else {
                dict set lines right [list $xo]
            }
        }

        # drivers over the quad, each with its line on the channel track
        set xd [expr {$x + ($span - $need - $shift) / 2.0 + 0.5 + $offset}]
        foreach {key driver} $drivers {
            lassign $driver kind port bit
            lassign $pin_out($kind) ox oy
            set xd [grid $xd]
            foreach xs [concat [dict get $lines $key] [dict get $lines $key]] {
                set apart [expr {$xd + $ox - $xs}]
                if {abs($apart) < 0.45} {
                    set xd [grid [expr {$xs - $ox + ($apart < 0 ? -0.45 : 0.45)}]]
                }
            }
            kit_cell $kind $xd $y_row
            set xo [expr {$xd + $ox}]
            set yo [expr {$y_row + $oy}]
            mcon $xo $yo
            via1 $xo $yo v v
            vwire m2 $xo $y_channel $yo 0.26
            set stubs [lsort -real -unique [lmap value [concat [dict get $lines $key] $xo] {grid $value}]]
            foreach xs $stubs { via1 $xs $y_channel h v }
            hwire m1 [expr {[tcl::mathfunc::min {*}$stubs] - 0.18}] [expr {[tcl::mathfunc::max {*}$stubs] + 0.18}] $y_channel 0.26
            lassign $pin_a($kind) ax ay
            set xa [expr {$xd + $ax}]
            set ya [expr {$y_row + $ay}]
            mcon $xa $ya
            stack $xa $ya 3
            vwire m3 $xa $ya [expr {$y_row + 3.2}] 0.3
            lappend pins [list $port $bit $xa $ya]
            set xd [expr {$xd + $width($kind) + 1.0}]
        }
        set x [expr {$x + $span + 1.0}]
        incr count
        if {$count % 2 == 0} {
            lappend taps [expr {$x - 0.73 + $offset}]
        }
    }

    # taps, rails and the well of the row
    foreach xt $taps { kit_cell tapvpwrvgnd_1 $xt $y_row }
    set x0 [expr {[lindex $taps 0] - 0.2}]
    set x1 [expr {$x + 0.2 + $offset}]
    hwire m1 $x0 $x1 $y_row 0.48
    hwire m1 $x0 $x1 [expr {$y_row + 2.72}] 0.48
    rect nwell [expr {$x0 - 0.19}] [expr {$y_row + 1.305}] [expr {$x1 + 0.19}] [expr {$y_row + 2.91}]
    return [dict create pins $pins right $x x0 $x0 x1 $x1]
}

# Gate buses, axis tie and the straps that join each node's two buses
proc bank_buses {x_outer x_right} {
    global S y_bank unit_reach x_bank
    set outer [expr {$y_bank + $unit_reach}]
    set inner [expr {$y_bank - $unit_reach}]
    hwire m1 $x_outer $x_right $outer 0.23
    hwire m1 [expr {$x_bank - 1.05}] $x_right $inner 0.23
    set xs [expr {$x_bank - ($S > 0 ? 0.9 : 0.35)}]
    via1 $xs $outer h v
    via1 $xs [expr {-$inner}] h v
    vwire m2 $xs [expr {-$inner}] $outer 0.26
}

# Port wires of the trim bits: m3 down from the upper row's pin, m4
# across, m3 down to the lower row's pin
proc bit_wires {upper lower} {
    global y_bank
    set found {}
    foreach pin $lower {
        lassign $pin port bit x y
        dict set found $port$bit [list $x [expr {-$y}]]
    }
    set level {t 0.4 u -0.4}
    foreach pin $upper {
        lassign $pin port bit x y
        set other [dict get {t u u t c c} $port]
        if {$port eq "c"} continue
        lassign [dict get $found $other$bit] xl yl
        set yj [dict get $level $port]
        vwire m3 $x $yj $y 0.3
        vwire m3 $xl $yl $yj 0.3
        via3 $x $yj
        via3 $xl $yj
        hwire m4 $x $xl $yj 0.33
    }
}

# ======================================================================
#  Output latch
# ======================================================================
# One NAND gate on each side, fed by that side's outer bank bus: the
# lower nmos of the stack and four of the five pmos take the own node,
# the rest take the other output. Outputs leave by m2 stubs to two m3
# spines, crossed over as in the regeneration row.

set latch_n      [device latch_n $nlvt w 0.84 l 0.15 nf 2 {*}$plain]
set latch_p      [device latch_p $plvt w 0.42 l 0.35 nf 4 {*}$plain]
set latch_hold   [device latch_hold $plvt w 0.42 l 0.35 nf 1 {*}$plain]

proc latch {xl spine_own spine_other} {
    global latch_n latch_p latch_hold y_bank unit_reach y_row
    set bus [expr {$y_bank + $unit_reach}]
    set yn [expr {$bus + [reach $latch_n]}]
    set yp [expr {$bus + [reach $latch_p]}]
    set n [place $latch_n [expr {$xl + 0.6}] $yn]
    set p [place $latch_p [expr {$xl + 3.2}] $yp]
    set h [place $latch_hold [expr {$xl + 5.4}] $yp]

    # own node: bottom contacts of the nmos finger 0 and the four pmos
    mcon {*}[contact $n bottom 0]
    foreach finger {0 1 2 3} { mcon {*}[contact $p bottom $finger] }
    set bus_end [expr {[lindex [contact $p bottom 3] 0] + 0.145}]

    # output node
    set xs [list [strip $n 2] [strip $p 0] [strip $p 2] [strip $p 4] [strip $h 0]]
    foreach x $xs { via1 $x $yp v h }
    hwire m2 [expr {[strip $n 2] - 0.13}] [expr {$spine_own + 0.14}] $yp 0.26
    via2 $spine_own $yp h

    # other output: top contact of nmos finger 1, bottom contact of the holder
    set stubs [list [gate_stub [contact $n top 1] $spine_other] [gate_stub [contact $h bottom 0] $spine_other]]
    foreach y $stubs { via2 $spine_other $y h }

    # vss: left strip of the nmos, by m2 to a strap down to the axis
    set strap [expr {$xl - 0.6}]
    via1 [strip $n 0] $yp v h
    hwire m2 [expr {$strap - 0.13}] [expr {[strip $n 0] + 0.13}] $yp 0.26
    vwire m2 $strap 0 $y_row 0.26
    via1 $strap $y_row h v
    via1 $strap 0 h v

    # vdd: pmos sources up to a rail over a well tie, and on to the drivers' rail
    set y_vdd [expr {$yp + [reach $latch_p] + 0.5}]
    foreach x [list [strip $p 1] [strip $p 3] [strip $h 1]] {
        vwire m1 $x $yp $y_vdd 0.23
    }
    set x0 [expr {[strip $p 0] - 0.2}]
    set x1 [expr {[strip $h 1] + 0.6}]
    ntap [expr {$x0 + 0.3}] [expr {$x1 - 0.5}] $y_vdd
    hwire m1 $x0 $x1 $y_vdd 0.29
    vwire m1 [expr {$x1 - 0.145}] $y_vdd [expr {$y_row + 2.72}] 0.29
    rect nwell [expr {[strip $p 0] - 0.325}] [expr {$yp - 0.39}] [expr {$x1 + 0.2}] [expr {$y_vdd + 0.305}]
    return [dict create bus_end $bus_end strap $strap right [expr {$x1 + 0.2}] \
        own_y $yp other_y [lindex [lsort -real $stubs] end]]
}

# ======================================================================
#  Input network and tail replica
# ======================================================================
# Left of the pair: the two filter resistors, the replica with its
# decoupling capacitor drawn over it, the three input switches in one row
# with their pmos in one well, and the two filter capacitors. Nets of the
# switches run on m2 stubs at fixed heights: tap, vin, inps and inns.

set switch_n [device switch_n $nlvt w 4 l 0.15 nf 1 {*}$plain]
set switch_p [device switch_p $plvt w 4 l 0.35 nf 2 {*}$plain]
set mirror_p [device replica_mirror $plvt w $sizes::mirror_w l $sizes::mirror_l nf $sizes::mirror_fingers {*}$plain botc 0]
set rep_in   [device replica_input $nlvt w $sizes::pair_w l $sizes::pair_l nf 1 {*}$plain]
set rep_sw   [device replica_switch $nmos w $sizes::switch_w l 0.15 nf 1 {*}$plain]
set rep_cs   [device replica_current $nmos w $sizes::current_w l 0.15 nf 1 {*}$plain]

proc simple {name model args} {
    cellname create $name
    load $name
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $args]
    save $name
}
simple filter_res sky130_fd_pr__res_high_po_0p35 l 10 guard 0
simple filter_cap sky130_fd_pr__cap_mim_m3_1 w 14 l 14
simple level_cap sky130_fd_pr__cap_mim_m3_1 w $sizes::level_cap_w l $sizes::level_cap_w

proc put {name x y {orient 0}} {
    global S
    box values [um $x] [um [expr {$S * $y}]] [um $x] [um [expr {$S * $y}]]
    getcell $name $orient child 0 0
}

proc inputs {core} {
    global switch_n switch_p mirror_p rep_in rep_sw rep_cs
    set x_inp [dict get $core x_inp]
    set x_inn [dict get $core x_inn]
    set y_bus [dict get $core y_a]
    set pins {}

    # filter resistors: inp and inn at the outer ends
    set rp -7.9
    set rn -9.3
    put filter_res $rp 0
    put filter_res $rn 0
    hwire m2 $rp $x_inp $y_bus 0.26
    via1 $rp $y_bus v h
    hwire m2 $rn $x_inn [expr {-$y_bus}] 0.26
    via1 $rn [expr {-$y_bus}] v h
    set y_cap 7.75
    foreach x [list $rp $rn] side {1 -1} {
        vwire m1 $x [expr {$side * 6.9}] [expr {$side * $y_cap}] 0.26
        stack $x [expr {$side * $y_cap}] 4 v
    }

    # level: the tail's axis bus, on to the replica
    hwire m1 -16.0 -2.6 0 0.29

    # replica mirror: pbias on top, vdd strips down to a rail, level by m2
    set xm -13.9
    set mp [place $mirror_p $xm 3.2]
    set y_pb [gate_bus $mp top [fingers_on $mp top]]
    lappend pins pbias m1 $xm $y_pb
    set y_vdd 0.55
    set n [llength [dict get $mp strips]]
    for {set i 0} {$i < $n} {incr i} {
        set x [strip $mp $i]
        if {$i % 2} {
            via1 $x 3.2
            via1 $x 0
            vwire m2 $x 0 3.2 0.26
        } else {
            vwire m1 $x $y_vdd 3.2 0.23
        }
    }
    set x0 [expr {[strip $mp 0] - 0.3}]
    set x1 [expr {[strip $mp end] + 0.3}]
    hwire m1 [expr {$x0 - 0.6}] $x1 $y_vdd 0.29
    ntap [expr {$x0 + 0.3}] [expr {$x1 - 0.3}] $y_vdd
    rect nwell [expr {[strip $mp 0] - 0.325}] [expr {$y_vdd - 0.305}] [expr {[strip $mp end] + 0.325}] [expr {3.2 + [dict get $mirror_p half] + 0.18}]

    # replica stack: level, input finger, switch finger, current finger, vss
    set yr -2.4
    set mi [place $rep_in -15.5 $yr]
    set ms [place $rep_sw -14.0 $yr]
    set mc [place $rep_cs -12.6 $yr]
    vwire m1 [strip $mi 0] $yr -0.1 0.23
    hwire m1 [strip $mi 1] [strip $ms 0] $yr 0.26
    hwire m1 [strip $ms 1] [strip $mc 0] $yr 0.26
    lassign [contact $mc top 0] x y
    mcon $x $y
    vwire m1 $x $y -0.1 0.23
    lassign [contact $ms top 0] x y
    mcon $x $y
    via1 $x $y h v
    via1 $x $y_vdd
    vwire m2 $x $y $y_vdd 0.26
    set y_vss -4.3
    vwire m1 [strip $mc 1] $y_vss $yr 0.23

    # tap into the replica's input finger
    lassign [contact $mi bottom 0] x y
    mcon $x $y
    via1 $x $y h h
    set x_tap -19.05
    hwire m2 $x_tap $x $y 0.26
    via2 $x_tap $y h

    # decoupling capacitor over the replica, bottom plate down to vss
    set xc -13.9
    put level_cap $xc 0 h
    stack -7.2 0 4
    hwire m4 -7.2 [expr {$xc + 2.0}] 0 0.6
    rect m3 [expr {$xc - 0.3}] -5.25 [expr {$xc + 0.3}] -3.6
    stack $xc $y_vss 3

    # input switches: n of Xswr, Xswt, Xswv, then their p in one well
    set names {r t v}
    set xn {-27.2 -26.1 -25.0}
    set xp {-23.1 -21.2 -19.3}
    set nets [dict create tap 1.2 vin 0.4 inps -0.4 inns -1.2]
    set a {r tap t tap v vin}
    set b {r inns t inps v inps}
    set spans [dict create]
    foreach name $names x0 $xn x1 $xp {
        set dn [place $switch_n $x0 0]
        set dp [place $switch_p $x1 0]
        set sa [dict get $a $name]
        set sb [dict get $b $name]
        foreach x [list [strip $dn 0] [strip $dp 0] [strip $dp 2]] {
            via1 $x [dict get $nets $sa] v h
            dict lappend spans $sa $x
        }
        foreach x [list [strip $dn 1] [strip $dp 1]] {
            via1 $x [dict get $nets $sb] v h
            dict lappend spans $sb $x
        }
        set gate($name,n) [contact $dn [expr {$name eq "r" ? "bottom" : "top"}] 0]
        set gate($name,p) [contact $dp [expr {$name eq "r" ? "bottom" : "top"}] 0]
        set gate($name,p1) [contact $dp [expr {$name eq "r" ? "bottom" : "top"}] 1]
    }
    dict lappend spans tap $x_tap
    dict lappend spans inps -19.75
    dict lappend spans inns -23.6
    foreach net {tap vin inps inns} {
        set xs [dict get $spans $net]
        hwire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [dict get $nets $net] 0.26
    }
    lappend pins vin m2 [lindex $xn 2] 0.4
    lappend pins tap m2 [lindex $xn 0] 1.2
    via2 $x_tap 1.2 h
    vwire m3 $x_tap [lindex [contact $mi bottom 0] 1] 1.2 0.3

    # inps and inns on m3 to the resistors' inner ends
    via2 -19.75 -0.4 h
    vwire m3 -19.75 -5.2 -0.4 0.3
    via2 -19.75 -5.2 h
    hwire m2 -19.75 $rp -5.2 0.26
    via1 $rp -5.2 v h
    via2 -23.6 -1.2 h
    vwire m3 -23.6 -1.2 5.2 0.3
    via2 -23.6 5.2 h
    hwire m2 -23.6 $rn 5.2 0.26
    via1 $rn 5.2 v h

    # switch gates: cal on m1, caln on m2; Xswr always on
    set y_cal 3.0
    set y_caln 3.6
    foreach point [list $gate(t,n) $gate(v,p) $gate(v,p1)] {
        lassign $point x y
        mcon $x $y
        vwire m1 $x $y $y_cal 0.23
    }
    hwire m1 [expr {[lindex $gate(t,n) 0] - 0.115}] [expr {[lindex $gate(v,p1) 0] + 0.115}] $y_cal 0.29
    lappend pins cal m1 [lindex $gate(t,n) 0] $y_cal
    foreach point [list $gate(v,n) $gate(t,p) $gate(t,p1)] {
        lassign $point x y
        mcon $x $y
        via1 $x $y h v
        vwire m2 $x $y $y_caln 0.26
    }
    hwire m2 [expr {[lindex $gate(v,n) 0] - 0.13}] [expr {[lindex $gate(t,p1) 0] + 0.13}] $y_caln 0.26
    lappend pins caln m2 [lindex $gate(v,n) 0] $y_caln

    # rails under the switches: vdd (well tie) and vss (substrate tie)
    set y_sw_vdd -3.0
    lassign $gate(r,n) x y
    mcon $x $y
    vwire m1 $x $y $y_sw_vdd 0.23
    foreach point [list $gate(r,p) $gate(r,p1)] {
        lassign $point x y
        mcon $x $y
        via1 $x $y h v
        via1 $x $y_vss
        vwire m2 $x $y $y_vss 0.26
    }
    hwire m1 -27.7 -17.3 $y_sw_vdd 0.29
    ntap -23.4 -19.0 $y_sw_vdd
    rect nwell -24.2 -3.43 -18.2 2.3
    hwire m1 -27.7 -12.1 $y_vss 0.29
    ptap -27.4 -20.5 $y_vss
    ptap -16.0 -12.5 $y_vss
    via1 -17.5 $y_sw_vdd
    via1 -17.5 $y_vdd
    vwire m2 -17.5 $y_sw_vdd $y_vdd 0.26

    # filter capacitors, bottom plates joined and tied to the vss rail
    set xf -35.93
    put filter_cap $xf 0
    put filter_cap [expr {$xf - 15.86}] 0
    hwire m3 [expr {$xf + 7.5}] -27.0 $y_vss 0.4
    stack -27.2 $y_vss 3
    foreach x [list $xf [expr {$xf - 15.86}]] side {1 -1} {
        set y [expr {$side * $y_cap}]
        vwire m4 $x $y [expr {$side * 6.5}] 0.6
    }
    hwire m4 $xf $rp $y_cap 0.33
    hwire m4 [expr {$xf - 15.86}] $rn [expr {-$y_cap}] 0.33
    return [dict create pins $pins vdd_x -16.9 vdd_y $y_vdd vss_y -5.1 left [expr {$xf - 15.86 - 7.93}]]
}

# ======================================================================
#  Slice
# ======================================================================

proc build {} {
    global S x_regen y_regen y_bank unit_reach y_row cross_n charge_p
    cellname create slice
    load slice

    # spines of x, y and clk right of the regeneration row
    set X1 [expr {$x_regen + 6.0}]
    set X2 [expr {$x_regen + 6.7}]
    set X3 [expr {$x_regen + 7.4}]
    set S 1
    set core [tail_and_pair]
    set regen [regen $X1 $X2 $X3]
    set upper [bank_side]
    bank_buses $X1 [dict get $upper right]
    set S -1
    tail_and_pair
    regen $X2 $X1 $X3
    set lower [bank_side]
    bank_buses $X2 [dict get $upper right]
    set S 1

    # latch, fed by the outer bank buses
    set xl [expr {[dict get $lower x1] + 2.5}]
    set Q1 [expr {$xl + 6.6}]
    set Q2 [expr {$xl + 7.3}]
    set bus [expr {$y_bank + $unit_reach}]
    foreach side {1 -1} own [list $Q1 $Q2] other [list $Q2 $Q1] row [list $upper $lower] {
        set S $side
        set lt [latch $xl $own $other]
        hwire m1 [dict get $upper right] [dict get $lt bus_end] $bus 0.23
        hwire m1 [dict get $row x1] [expr {[dict get $lt strap] + 0.2}] $y_row 0.48
        hwire m1 [dict get $row x1] [dict get $lt right] [expr {$y_row + 2.72}] 0.48
    }
    set S 1
    vwire m3 $Q1 [expr {-[dict get $lt other_y]}] [dict get $lt own_y] 0.38
    vwire m3 $Q2 [expr {-[dict get $lt own_y]}] [dict get $lt other_y] 0.38

    bit_wires [dict get $upper pins] [dict get $lower pins]
    pair_crossings $core

    # p and q from the pair's outer tracks down to the regeneration rows
    foreach side {1 -1} {
        set S $side
        set px [dict get $regen p_x]
        hwire m2 [dict get $core p_right] [expr {$px + 0.14}] [dict get $core p_y] 0.3
        via2 $px [dict get $core p_y]
        via2 $px [dict get $regen p_y]
        vwire m3 $px [dict get $regen p_y] [dict get $core p_y] 0.3
    }
    set S 1

    # spines, and x and y onto the outer bank buses between the stubs
    set far [expr {$y_regen - [reach $cross_n]}]
    vwire m3 $X1 [expr {-$far}] [dict get $regen own_y] 0.38
    vwire m3 $X2 [expr {-[dict get $regen own_y]}] $far 0.38
    vwire m3 $X3 [expr {-($y_regen - [reach $charge_p])}] 3.5 0.38
    set jog [expr {($y_regen - [reach $charge_p] + [dict get $regen own_y]) / 2.0}]
    foreach side {1 -1} spine [list $X1 $X2] {
        set S $side
        vwire m1 $spine [expr {$bus - 0.115}] [expr {$jog + 0.13}] 0.26
        stack $spine $jog 3 v
    }
    set S 1

    # clk from the tail switches to the precharge gates
    set cx [dict get $core clk_x]
    vwire m3 $cx 0 3.5 0.3
    via3 $cx 3.5
    via3 $X3 3.5
    hwire m4 $cx $X3 3.5 0.33
    pin clk m4 [expr {($cx + $X3) / 2.0}] 3.5

    # input network and replica
    set in [inputs $core]
    foreach {name layer x y} [dict get $in pins] { pin $name $layer $x $y }

    # vdd: regeneration rails to the drivers' rails, the inputs over the
    # pair on m3, and the two halves joined beyond the latch
    set y_vpwr [expr {$y_row + 2.72}]
    foreach side {1 -1} row [list $upper $lower] {
        set S $side
        hwire m1 [dict get $regen vdd_x1] [dict get $row x0] $y_vpwr 0.48
    }
    set S 1
    set xv [expr {[dict get $regen vdd_x1] - 0.42}]
    vwire m1 $xv $y_vpwr 7.0 0.26
    stack $xv 7.0 3 v
    set xi [dict get $in vdd_x]
    vwire m1 $xi [dict get $in vdd_y] 7.0 0.26
    stack $xi 7.0 3 v
    hwire m3 $xi $xv 7.0 0.3
    set xe [expr {$Q2 + 0.8}]
    foreach side {1 -1} {
        set S $side
        hwire m1 [dict get $lt right] [expr {$xe + 0.2}] $y_vpwr 0.48
        via1 $xe $y_vpwr
    }
    set S 1
    vwire m2 $xe [expr {-$y_vpwr}] $y_vpwr 0.26
    pin vdd m1 $xe $y_vpwr

    # vss: an axis rail from the pair to the latch over substrate ties,
    # and the inputs' rail on m3 into the pair's left dummy
    set x_rail [expr {[dict get $core p_right] - 2.9}]
    hwire m1 $x_rail [expr {$xl - 0.4}] 0 0.26
    via1 $x_rail 0 h h
    ptap [expr {$x_rail + 0.4}] [expr {$x_rail + 1.2}] 0
    ptap [expr {[dict get $upper x0] + 0.6}] [expr {$xl - 0.9}] 0
    set xd [expr {-([dict get $core p_right] - 4.0) - 1.23}]
    hwire m3 -13.9 $xd [dict get $in vss_y] 0.3
    via2 $xd [dict get $in vss_y]
    pin vss m1 [expr {$xl - 1.0}] 0

    # trim bit ports on the upper row, cy on the lower
    foreach pin [dict get $upper pins] {
        lassign $pin port bit x y
        set name [dict get {t tx u ty c cx} $port]
        pin [expr {$name eq "cx" ? "cx" : "$name$bit"}] m3 $x $y
    }
    foreach pin [dict get $lower pins] {
        lassign $pin port bit x y
        if {$port eq "c"} { pin cy m3 $x [expr {-$y}] }
    }
    pin q m3 $Q1 0
    pin qb m3 $Q2 0
    return [dict create core $core regen $regen upper $upper lower $lower Q1 $Q1 Q2 $Q2]
}

if {[catch {build} message]} {
    puts "Error: $message"
    puts $::errorInfo
    quit -noprompt
}
save slice
gds write slice.gds
puts "SLICE WRITTEN"
quit -noprompt
