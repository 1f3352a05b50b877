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
set DX 0.0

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

# Rectangle in the current side's frame (y mirrored below the axis,
# x moved by DX while the input network is drawn)
proc rect {layer x0 y0 x1 y1} {
    global S DX
    set ya [expr {$S * $y0}]
    set yb [expr {$S * $y1}]
    box values [um [expr {min($x0, $x1) + $DX}]] [um [expr {min($ya, $yb)}]] \
        [um [expr {max($x0, $x1) + $DX}]] [um [expr {max($ya, $yb)}]]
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

# Wire through a list of points, each segment stretched by half the
# width so that the corners are filled
proc path {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x0 y0} [lrange $args 0 end-2] {x1 y1} [lrange $args 2 end] {
        if {$x1 eq ""} break
        rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# Via2 and via3 on one spot, with enough m3 between them
proc via23 {x y} {
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
}

# Mcon and via1 on an li strip, for an m2 wire across it
proc strap {x y} {
    mcon $x $y
    via1 $x $y h h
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

# Poly contact with its li pad, centred
proc poly_contact {x y} {
    set x [grid $x]
    set y [grid $y]
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# Net label on metal, in the top cell. Inner nets get one as well, named
# as in the flattened schematic, so that the project's own extraction
# keeps the names that the benches probe.
proc pin {name layer x y} {
    global S DX
    set x [expr {$x + $DX}]
    box values [um $x] [um [expr {$S * $y}]] [um $x] [um [expr {$S * $y}]]
    label $name c $layer
}
# Draws a device with the kit's generator into a cell of its own and
# reads back where its diffusion strips, gates and gate contacts lie,
# relative to the centre of its gates. Magic writes a cell on the 10 nm
# grid unless a magscale line says otherwise.
proc device {name model args} {
    cellname create $name
    load $name
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $args]
    save $name
    set found [dict create strips {} gates {} contacts {}]
    set low {}
    set high {}
    set layer ""
    set unit 0.01
    set channel [open $name.mag]
    foreach line [split [read $channel] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set unit [expr {0.01 * $a / $b}]
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} continue
        set x [expr {($x0 + $x1) * $unit / 2.0}]
        set y [expr {($y0 + $y1) * $unit / 2.0}]
        switch -glob -- $layer {
            ndiffc - pdiffc { dict lappend found strips $x }
            nmos* - pmos* {
                dict lappend found gates $x
                lappend low $y0
                lappend high $y1
            }
            polycont { dict lappend found contacts [list $x $y] }
        }
    }
    close $channel
    set y0 [tcl::mathfunc::min {*}$low]
    set y1 [tcl::mathfunc::max {*}$high]
    set centre [expr {($y0 + $y1) * $unit / 2.0}]
    dict set found centre $centre
    dict set found half [expr {($y1 - $y0) * $unit / 2.0}]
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
    global S DX
    set x [grid $x]
    set y [grid $y]
    set name [dict get $device name]
    set mirror [expr {($S < 0) != $flip}]
    set yc [expr {$S * $y}]
    set origin [expr {$yc - ($mirror ? -1 : 1) * [dict get $device centre]}]
    box values [um [expr {$x + $DX}]] [um $origin] [um [expr {$x + $DX}]] [um $origin]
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
# Devices on the regeneration and tail nodes and their neighbours keep
# only li on their strips (bare); the kit's m1 over a 2 um strip doubles
# its coupling to the next strip.

set nmos sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt
set pmos sky130_fd_pr__pfet_01v8
set plain {guard 0 viagate 0}
set bare  {viasrc 0 viadrn 0}
set half_tail [expr {$sizes::tail_fingers / 2}]

set current [device tail_current $nmos w $sizes::current_w l 0.15 nf $half_tail {*}$plain {*}$bare]
set switch  [device tail_switch $nmos w $sizes::switch_w l 0.15 nf $half_tail {*}$plain {*}$bare]
set pair    [device input_pair $nlvt w $sizes::pair_w l $sizes::pair_l nf $sizes::pair_fingers {*}$plain {*}$bare]
set dummy   [device pair_dummy $nlvt w $sizes::pair_w l $sizes::pair_l nf 2 {*}$plain {*}$bare]

# Offset of a row's gate contacts from its gate centre
proc reach {device} {
    return [expr {abs([lindex [lindex [dict get $device contacts] 0] 1])}]
}

# Gate bus over the chosen contacts of a row
proc gate_bus {placed side fingers {from {}} {to {}} {width 0.23}} {
    set xs {}
    foreach finger $fingers {
        lassign [contact $placed $side $finger] x y
        mcon $x $y
        lappend xs $x
    }
    if {$from eq ""} { set from [tcl::mathfunc::min {*}$xs] }
    if {$to eq ""} { set to [tcl::mathfunc::max {*}$xs] }
    hwire m1 [expr {$from - 0.145}] [expr {$to + 0.145}] $y $width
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

# ======================================================================
#  Tail and input pair
# ======================================================================
# The pair's two rows lie on either side of the axis, each with a switch
# row and then a current row outside it, so that p, q and s cross the
# axis between the pair rows only. The pair is a common centroid: each
# row holds strips p s q s p ... and the mirrored row swaps p and q, so
# both sides have their fingers and their drain strips in equal numbers
# at the same centroid. Each row's drain strips go by m2 to two tracks
# over it, a (strips 4k) across the strips' middle and b (strips 4k+2)
# along their ends nearer the axis, so that each lies as far from the
# other as from the s straps at the outer ends. The s strips rise on m2
# past the gate bus to an s track between the pair and its switch row.

set y_pair    [expr {0.45 + [reach $pair]}]
set y_switch  [expr {$y_pair + [reach $pair] + 0.615 + [reach $switch]}]
set y_current [expr {$y_switch + [reach $switch] + 0.9 + [reach $current]}]
set y_tail_t  [expr {($y_switch + [reach $switch] + $y_current - [reach $current]) / 2.0}]
set y_core_vss [expr {$y_current + [reach $current] + 0.7}]
set track_a   0.0
set track_b   -0.72
set track_s   [expr {[dict get $pair half] - 0.28}]
set y_s       [expr {$y_pair + [reach $pair] + 0.3}]

# Columns: the tail node crosses the axis on m4 over the s crossing, and
# the pair's inputs (m2) and level (m3) left of the core. The clock rows
# are joined right of the core. Crossings that swing lie as far from p
# as from q, or out of their reach, so that p and q take equal charge
# from them.
set x_dummy [expr {[lindex [dict get $pair strips] end] + 0.145 + 0.3 + 0.785}]
set x_t     0.0
set x_clk   [expr {[lindex [dict get $switch strips] end] + 0.6}]
set x_inp   [expr {-$x_dummy - 1.25}]
set x_inn   [expr {$x_inp - 0.5}]
set x_level [expr {$x_inn - 0.6}]

proc tail_and_pair {} {
    global S current switch pair dummy y_pair y_switch y_current y_tail_t y_core_vss
    global track_a track_b track_s y_s
    global x_dummy x_inp x_inn x_t x_level x_clk
    set pr [place $pair 0 $y_pair]
    set sw [place $switch 0 $y_switch]
    set cs [place $current 0 $y_current]

    # pair strips onto the tracks
    set m [llength [dict get $pr strips]]
    set ends [dict create]
    for {set i 0} {$i < $m} {incr i} {
        set x [strip $pr $i]
        if {$i % 2} {
            set key s
            set y [expr {$y_pair + $track_s}]
            vwire m2 $x $y $y_s 0.14
        } elseif {$i % 4 == 0} {
            set key a
            set y [expr {$y_pair + $track_a}]
        } else {
            set key b
            set y [expr {$y_pair + $track_b}]
        }
        strap $x $y
        dict lappend ends $key $x
    }
    foreach key {s b} y [list $y_s [expr {$y_pair + $track_b}]] {
        set xs [dict get $ends $key]
        hwire m2 [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] $y 0.14
    }

    # pair gates: drain strip 4k gives the outer contact
    set a {}
    set b {}
    for {set i 0} {$i < $m - 1} {incr i} {
        set drain [expr {$i % 2 ? $i + 1 : $i}]
        if {$drain % 4 == 0} { lappend a $i } else { lappend b $i }
    }
    if {$S > 0} {
        set outer $x_inp
        set inner $x_inn
    } else {
        set outer $x_inn
        set inner $x_inp
    }
    set y_outer [gate_bus $pr top $a $outer]
    set y_inner [gate_bus $pr bottom $b $inner]
    via1 $outer $y_outer h v
    via1 $inner $y_inner h v

    # dummies: every terminal on li, up to the vss rail on m3
    foreach end {-1 1} {
        set dm [place $dummy [expr {$end * $x_dummy}] $y_pair]
        set reach_y [expr {[reach $dummy] + 0.085}]
        foreach sx [dict get $dm strips] {
            rect li [expr {$sx - 0.085}] [expr {$y_pair - $reach_y}] [expr {$sx + 0.085}] [expr {$y_pair + $reach_y}]
        }
        set x0 [expr {[lindex [dict get $dm strips] 0] - 0.085}]
        set x1 [expr {[lindex [dict get $dm strips] end] + 0.085}]
        foreach side {1 -1} {
            set yc [expr {$y_pair + $side * [reach $dummy]}]
            rect li $x0 [expr {$yc - 0.085}] $x1 [expr {$yc + 0.085}]
        }
        set mid [lindex [dict get $dm strips] 1]
        set y [expr {$y_pair + $track_s}]
        strap $mid $y
        via2 $mid $y
        vwire m3 $mid $y $y_core_vss 0.3
        via2 $mid $y_core_vss
        via1 $mid $y_core_vss h v
    }

    # switch row: clk on both contact rows, joined at the right end and
    # taken on to the precharge devices
    set n [llength [dict get $sw strips]]
    set y_clk_out [gate_bus $sw top [fingers_on $sw top] {} $x_clk 0.14]
    set y_clk_in [gate_bus $sw bottom [fingers_on $sw bottom] {} $x_clk 0.14]
    vwire m1 $x_clk [expr {$y_clk_in - 0.115}] [expr {$y_clk_out + 0.115}] 0.23
    via1 $x_clk $y_switch h v

    # current row: level on both contact rows, joined at the left end;
    # the inner row goes on to the level column
    set x_join [expr {[strip $cs 0] - 0.45}]
    set y_top [gate_bus $cs top [fingers_on $cs top] $x_join]
    set y_bottom [gate_bus $cs bottom [fingers_on $cs bottom] $x_level]
    vwire m1 $x_join [expr {$y_bottom - 0.115}] [expr {$y_top + 0.115}] 0.23

    # t: even strips of both rows, joined over the gap and taken up to
    # the crossing at the centre. The straps of each row sit at the end
    # of its strips that faces the gap, and those of the neighbouring s
    # and vss strips at the other end.
    set y_t0 [expr {$y_switch + 0.15}]
    set y_t1 [expr {$y_current - 0.3}]
    for {set i 0} {$i < $n} {incr i 2} {
        set x [strip $sw $i]
        strap $x $y_t0
        strap $x $y_t1
        vwire m2 $x $y_t0 $y_t1 0.14
    }
    hwire m2 [strip $sw 0] [strip $sw end] $y_tail_t 0.14
    via23 $x_t $y_tail_t

    # s: odd strips of the switch row down to the pair's s track
    for {set i 1} {$i < $n} {incr i 2} {
        set x [strip $sw $i]
        set y [expr {$y_switch - 0.15}]
        strap $x $y
        vwire m2 $x $y_s $y 0.14
    }

    # vss: odd strips of the current row up to a rail over substrate ties
    for {set i 1} {$i < $n} {incr i 2} {
        set x [strip $cs $i]
        set y [expr {$y_current + 0.3}]
        strap $x $y
        via1 $x $y_core_vss h v
        vwire m2 $x $y $y_core_vss 0.26
    }
    set x_rail [expr {$x_dummy + 0.2}]
    hwire m1 -$x_rail $x_rail $y_core_vss 0.29
    ptap [expr {-$x_rail + 0.4}] [expr {$x_rail - 0.4}] $y_core_vss

    return [dict create a_end [expr {[lindex [dict get $ends a] end]}] \
        a_start [lindex [dict get $ends a] 0] y_outer $y_outer y_inner $y_inner \
        s_x [strip $pr 5] p_x [strip $pr 3] q_x [strip $pr 7]]
}

# ======================================================================
#  Regeneration and output latch
# ======================================================================
# One row on each side of the axis: M7, M3, M5 and M9, then the latch's
# NAND gate. x and y run along the axis on two spines, x at +0.45 and y
# at -0.45, on m1 past these rows and on m2 into the trim bank. The
# drains of each side drop onto the nearer spine. The gates of the
# cross-coupled pair and the latch's inputs have their contacts towards
# the axis, and those that belong to the farther spine reach it on li
# under the nearer one, with a jog away from the mirrored stub.

set cross_n  [device cross_n $nlvt w $sizes::cross_n_w l $sizes::cross_n_l nf 1 {*}$plain {*}$bare topc 0]
set cross_p  [device cross_p $plvt w [expr {$sizes::cross_p_w / 2.0}] l $sizes::cross_p_l nf 2 {*}$plain {*}$bare topc 0]
set charge_x [device charge_x $pmos w $sizes::precharge_xy_w l 0.15 nf 1 {*}$plain {*}$bare botc 0]
set charge_p [device charge_p $plvt w $sizes::precharge_pq_w l 0.35 nf 1 {*}$plain {*}$bare botc 0]
set latch_n    [device latch_n $nlvt w 0.84 l 0.15 nf 2 {*}$plain {*}$bare]
set latch_p    [device latch_p $plvt w 0.42 l 0.35 nf 4 {*}$plain {*}$bare topc 0]
set latch_hold [device latch_hold $plvt w 0.42 l 0.35 nf 1 {*}$plain {*}$bare botc 0]

set y_spine    0.45
set y_gate     0.75
set y_gate_p   0.82
set y_clk      5.15
set y_vdd_regen 4.5
set y_vdd_latch 3.2
set y_q        [expr {$y_gate_p + [reach $latch_p]}]
set y_qb       3.7
set n_to_p     0.52

# Centre of a device whose diffusion starts gap beyond the right end of
# a placed one
proc beside {placed device gap} {
    set edge [expr {[strip $placed end] + 0.145}]
    return [expr {$edge + $gap + 0.145 - [lindex [dict get $device strips] 0]}]
}

proc diff_bottom {placed} {
    return [expr {[dict get $placed y] - [dict get $placed half]}]
}

# Gate stub to the farther spine: li from the contact away from the
# mirrored stub, then down under the nearer spine
proc cross_stub {point} {
    global S y_spine
    lassign $point x y
    set jog [expr {$x - 0.45 * $S}]
    path li 0.17 $x $y $jog $y $jog [expr {-$y_spine}]
    mcon $jog [expr {-$y_spine}]
}

# Vdd of a strip beside a top gate contact: from its lower end, stepped
# sideways clear of the contact, up to the rail
proc vdd_drop {x y step rail} {
    mcon $x $y
    hwire m1 $x [expr {$x + $step}] $y 0.23
    vwire m1 [expr {$x + $step}] $y $rail 0.23
}

proc regen {x0 a_start} {
    global cross_n cross_p charge_x charge_p y_gate y_gate_p y_spine y_clk y_vdd_regen y_pair track_a n_to_p
    set bottom [expr {$y_gate_p + [reach $cross_p] - [dict get $cross_p half]}]
    set m7 [place $charge_p $x0 [expr {$bottom + [dict get $charge_p half]}]]
    set m3 [place $cross_n [beside $m7 $cross_n $n_to_p] [expr {$y_gate + [reach $cross_n]}]]
    set m5 [place $cross_p [beside $m3 $cross_p $n_to_p] [expr {$y_gate_p + [reach $cross_p]}]]
    set m9 [place $charge_x [beside $m5 $charge_x 0.27] [expr {$bottom + [dict get $charge_x half]}]]

    # p (q below): the pair's a track onto the drain of M7 and source of M3
    set y [expr {$y_pair + $track_a}]
    foreach x [list [strip $m7 1] [strip $m3 0]] { strap $x $y }
    hwire m2 [expr {$a_start - 0.16}] [expr {[strip $m3 0] + 0.16}] $y 0.14

    # own node: drains down to the nearer spine
    set y_tap [expr {$bottom + 0.25}]
    foreach x [list [strip $m3 1] [strip $m5 1] [strip $m9 0]] {
        mcon $x $y_tap
        vwire m1 $x $y_spine $y_tap 0.17
    }

    # other node: gates of M3 and M5 to the farther spine
    set pads [list [contact $m3 bottom 0] [contact $m5 bottom 0] [contact $m5 bottom 1]]
    hwire li [lindex [lindex $pads 1] 0] [lindex [lindex $pads 2] 0] $y_gate_p 0.17
    cross_stub [lindex $pads 0]
    cross_stub [lindex $pads [expr {$::S > 0 ? 1 : 2}]]

    # clk: top contacts of the precharge devices up to the clock wire
    set clk_xs {}
    foreach device [list $m7 $m9] {
        lassign [contact $device top 0] x y
        strap $x $y
        vwire m2 $x $y $y_clk 0.14
        lappend clk_xs $x
    }
    set clk_y $y

    # vdd: sources up to a rail over the wells' ties
    set rail_left [expr {[strip $m7 0] - 0.45}]
    set rail_right [expr {[strip $m9 1] + 0.45}]
    vdd_drop [strip $m7 0] $y_tap -0.45 $y_vdd_regen
    vdd_drop [strip $m9 1] $y_tap 0.45 $y_vdd_regen
    foreach x [list [strip $m5 0] [strip $m5 2]] {
        set y [expr {$bottom + 2 * [dict get $m5 half] - 0.25}]
        mcon $x $y
        vwire m1 $x $y $y_vdd_regen 0.17
    }
    hwire m1 [expr {$rail_left - 0.15}] [expr {$rail_right + 0.15}] $y_vdd_regen 0.29
    set top [expr {$y_vdd_regen + 0.305}]
    foreach {first last} [list $m7 $m7 $m5 $m9] {
        set left [expr {[strip $first 0] - 0.325}]
        set right [expr {[strip $last end] + 0.325}]
        rect nwell $left [expr {$bottom - 0.18}] $right $top
        ntap [expr {$left + 0.305}] [expr {$right - 0.305}] $y_vdd_regen
    }
    return [dict create x_left [strip $m3 1] y_left [expr {[lindex [lindex $pads 0] 0] - 0.45}] \
        right [expr {[strip $m9 1] + 0.145}] clk_xs $clk_xs clk_y $clk_y rail_left $rail_left rail_right $rail_right \
        x_jog [expr {[strip $m9 1] + 0.45}]]
}

# q = NAND(x, qb) above the axis, qb = NAND(y, q) below. The lower nmos
# of the stack and the four pull-ups take the own node from the spine,
# and the holder stands over the pull-ups, its strips over theirs, to
# keep the spine short. The output leaves on an m2 bar, and the other
# side's output arrives on an m2 wire above the latch.
proc latch {x_after x_jog} {
    global latch_n latch_p latch_hold y_gate y_gate_p y_spine y_q y_qb y_vdd_latch n_to_p
    set n [place $latch_n [expr {max($x_after, $x_jog + 0.45) - [lindex [dict get $latch_n strips] 0]}] \
        [expr {$y_gate + [reach $latch_n]}]]
    set p [place $latch_p [beside $n $latch_p $n_to_p] [expr {$y_gate_p + [reach $latch_p]}]]
    set y_h [expr {[dict get $p y] + [dict get $p half] + 0.47 + [dict get $latch_hold half]}]
    set h [place $latch_hold [expr {([strip $p 2] + [strip $p 3]) / 2.0}] $y_h]

    # own node: lower nmos and the pull-ups, from the spine
    lassign [contact $n bottom 0] x y
    vwire li $x $y_spine $y 0.17
    mcon $x $y_spine
    set pads [dict get $p bottom]
    hwire li [lindex [lindex $pads 0] 0] [lindex [lindex $pads end] 0] $y_gate_p 0.17
    set x [lindex [lindex $pads 1] 0]
    vwire li $x $y_spine $y_gate_p 0.17
    mcon $x $y_spine

    # output bar, and the holder's drain down onto it
    set xs [list [strip $n 2] [strip $p 0] [strip $p 2] [strip $p 4]]
    foreach x $xs { strap $x $y_q }
    hwire m2 [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] $y_q 0.26
    strap [strip $h 0] $y_h
    vwire m2 [strip $h 0] $y_q $y_h 0.26

    # other output: top contacts of the upper nmos and the holder
    set ins {}
    foreach point [list [contact $n top 1] [contact $h top 0]] {
        lassign $point x y
        strap $x $y
        vwire m2 $x $y $y_qb 0.26
        lappend ins $x
    }
    hwire m2 [expr {[lindex $ins 0] - 0.13}] [expr {[strip $p 4] + 0.14}] $y_qb 0.26

    # vdd: sources of the pull-ups up to a rail over the well's tie; the
    # third strip reaches the holder's source on li
    mcon [strip $p 1] $y_q
    vwire m1 [strip $p 1] $y_q $y_vdd_latch 0.17
    vwire li [strip $p 3] [diff_bottom $p] [diff_bottom $h] 0.17
    vdd_drop [strip $h 1] $y_h 0.45 $y_vdd_latch
    set left [expr {[strip $p 0] - 0.325}]
    set right [expr {[strip $p end] + 0.325}]
    hwire m1 [expr {$left - 0.2}] [expr {$right + 0.1}] $y_vdd_latch 0.29
    rect nwell $left [expr {[diff_bottom $p] - 0.18}] $right [expr {$y_vdd_latch + 0.305}]
    ntap [expr {$left + 0.305}] [expr {$right - 0.305}] $y_vdd_latch

    # vss: source of the lower nmos, up on m1 to a via for the supply
    set x_vss [strip $n 0]
    set y_vss [expr {$y_vdd_latch - 0.3}]
    mcon $x_vss [dict get $n y]
    vwire m1 $x_vss [dict get $n y] $y_vss 0.17
    via1 $x_vss $y_vss
    return [dict create vss_x $x_vss vss_y $y_vss vdd_x [strip $p 1] right [expr {$right + 0.2}] \
        cross_q [strip $p 0] cross_qb [strip $p 4]]
}

# ======================================================================
#  Trim banks
# ======================================================================
# Each node's 63 units lie in two quadrants of a cross about the bank's
# centre: x in the upper left and lower right, y in the lower left and
# upper right. A quadrant holds two pairs of rows, and the two rows of a
# pair take their gates from one poly bar between them, contacted once
# at the end nearest the centre. Each group's two halves sit in opposite
# quadrants at the same row and column counted from the centre, so both
# banks have every group's centroid at the centre. Each single unit (the
# group 1 units and the centring unit) is mirrored by its y unit, in the
# quadrant whose channel leads straight to its driver: b0 and u on the
# left, k0 on the right.
# A line's units share their strips. An m1 strap along the row joins
# them, and an m2 wire takes the line straight out, away from the axis,
# to a channel that runs to the drivers.
# The bars are poly only: the longest runs 7.4 um from its head, about
# 2.4 kOhm at 48 Ohm/sq, which an extraction of capacitance alone does
# not show.

foreach n {1 2 4 8} {
    set unit($n) [device unit_$n $nmos w $sizes::unit_w l $sizes::unit_l nf $n {*}$plain {*}$bare topc 0 botc 0]
}
set pitch     [expr {[lindex [dict get $unit(2) gates] 1] - [lindex [dict get $unit(2) gates] 0]}]
set unit_half [dict get $unit(1) half]
set unit_edge [expr {[lindex [dict get $unit(1) strips] end] + 0.145}]
set endcap    0.13
set bar_w     0.15

# Rows from the axis outwards, islands from the centre outwards: line
# and units, or {} for an empty column
set quadrant {
    {{b4 8} {} {b1 1}}
    {{k1 1} {} {k4 8}}
    {{b3 4} {} {k3 4} {} {k0 1}}
    {{b2 2} {} {k2 2} {} {b0 1} {} {u 1}}
}
set left_only  {b0 u}
set right_only {k0}

# Row centres, from the first diffusion edge clear of the spines
set y_bank 0.75
set rows_y {}
set y [expr {$y_bank + $unit_half}]
for {set r 0} {$r < [llength $quadrant]} {incr r} {
    lappend rows_y $y
    if {$r % 2 == 0} {
        set y [expr {$y + 2 * $unit_half + 2 * $endcap + $bar_w}]
    } else {
        set y [expr {$y + 2 * $unit_half + 2 * $endcap + 0.21}]
    }
}

# Head of a bar (poly contact) beside the innermost diffusion, and the
# innermost finger's distance from the centre
set head_x  0.85
set inner_x [expr {$head_x + 0.275 + $unit_edge}]

proc line_name {name node} {
    if {$name eq "u"} { return u$node }
    return [string index $name 0]$node[string range $name 1 end]
}

# Islands of the full quadrant: name, units, first column, row
proc islands {} {
    global quadrant
    set found {}
    set r 0
    foreach row $quadrant {
        set c 0
        foreach island $row {
            if {$island eq {}} {
                incr c
                continue
            }
            lassign $island name n
            lappend found [list $name $n $c $r]
            incr c $n
        }
        incr r
    }
    return $found
}

# A strip column for each island's m2 wire, every one different, so that
# the wires of the inner rows pass between the fingers of the outer
# ones. Islands with the fewest strips choose first.
proc wire_columns {} {
    set order [lsort -integer -index 1 [islands]]
    set taken {}
    set found [dict create]
    foreach island $order {
        lassign $island name n c r
        for {set s 0} {$s <= $n} {incr s} {
            set column [expr {$c + $s - 0.5}]
            if {$column ni $taken} {
                lappend taken $column
                dict set found $name $column
                break
            }
        }
        if {![dict exists $found $name]} { error "no free strip column for island $name" }
    }
    return $found
}

proc columns_used {{skip {}}} {
    set most 0
    foreach island [islands] {
        lassign $island name n c r
        if {$name in $skip} continue
        set most [expr {max($most, $c + $n)}]
    }
    return $most
}

# One quadrant, xs = -1 left and +1 right of the centre xc, in the
# current side's frame. Returns its islands (line, wire x, row y) and
# the heights of its bars.
proc quadrant {xc xs node} {
    global unit pitch unit_half endcap bar_w rows_y left_only right_only head_x inner_x
    set wires [wire_columns]
    set x_inner [expr {$xc + $xs * $inner_x}]
    set found {}
    set last [dict create]
    foreach island [islands] {
        lassign $island name n c r
        if {$name in [expr {$xs < 0 ? $right_only : $left_only}]} continue
        set y [lindex $rows_y $r]
        set x [expr {$x_inner + $xs * ($c + ($n - 1) / 2.0) * $pitch}]
        set placed [place $unit($n) $x $y]
        foreach sx [dict get $placed strips] { mcon $sx $y }
        hwire m1 [expr {[strip $placed 0] - 0.145}] [expr {[strip $placed end] + 0.145}] $y 0.23
        set wire_x [expr {$x_inner + $xs * [dict get $wires $name] * $pitch}]
        via1 $wire_x $y v v
        lappend found [list [line_name $name $node] $wire_x $y]
        set pair [expr {$r / 2}]
        set end [expr {$c + $n - 1}]
        if {![dict exists $last $pair] || [dict get $last $pair] < $end} {
            dict set last $pair $end
        }
    }

    # bars and their heads
    set bars {}
    set head [expr {$xc + $xs * $head_x}]
    dict for {pair end} $last {
        set y0 [expr {[lindex $rows_y [expr {2 * $pair}]] + $unit_half + $endcap}]
        set y1 [expr {$y0 + $bar_w}]
        set outer [expr {$x_inner + $xs * ($end * $pitch + 0.21)}]
        rect poly $head $y0 $outer $y1
        set yc [expr {($y0 + $y1) / 2.0}]
        poly_contact $head $yc
        mcon $head $yc
        lappend bars $yc
    }
    set skip [expr {$xs < 0 ? $right_only : $left_only}]
    return [dict create islands $found bars $bars head $head \
        outer [expr {$x_inner + $xs * (([columns_used $skip] - 1) * $pitch + $pitch / 2.0 + 0.145)}]]
}

# ======================================================================
#  Line drivers
# ======================================================================
# Four rows of kit cells right of the bank, two on each side of the axis
# and mirrored, sharing their rails: the x side holds the drivers that
# the tx bits and cx feed, the y side those of ty and cy. Every line has
# an m2 column of its own through the rows, from its track in the
# channel above the bank and from the one below, and an m1 step from its
# driver's output. The y side's rows start one tap cell later, so that
# mirrored outputs do not compete for one column.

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

foreach kind {inv_1 inv_2 inv_4 inv_8 buf_1 buf_2 buf_4 buf_8 tapvpwrvgnd_1} {
    set name sky130_fd_sc_hd__$kind
    set start [string first "MACRO $name\n" $text]
    set body [string range $text $start [string first "END $name\n" $text $start]]
    regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $body -> width($kind) row_h
    if {$kind eq "tapvpwrvgnd_1"} continue
    lassign [first_rect $body {X Y}] x0 y0 x1 y1
    set xo [expr {($x0 + $x1) / 2.0}]
    set pin_out($kind) [list $xo [expr {($y0 + $y1) / 2.0}]]
    lassign [first_rect $body A] x0 y0 x1 y1
    set xa [expr {abs($x0 - $xo) > abs($x1 - $xo) ? $x0 + 0.1 : $x1 - 0.1}]
    set pin_a($kind) [list $xa [expr {($y0 + $y1) / 2.0}]]
}

# Rows from the outer one, each cell with its word (b own, k other,
# u centring) and bit; the inverter and buffer of one bit share an input
set driver_rows {
    {tap {inv_8 b 4} {buf_8 k 4} {inv_1 b 1} {buf_1 k 1} tap}
    {tap {inv_4 b 3} {buf_4 k 3} {inv_2 b 2} {buf_2 k 2} {inv_1 b 0} {buf_1 k 0} {inv_1 u 0} tap}
}

# Kit cell with its origin at (x, y) of the current side; flipped cells
# hang below their origin
proc kit_cell {kind x y flipped} {
    global S
    set x [grid $x]
    box values [um $x] [um [expr {$S * $y}]] [um $x] [um [expr {$S * $y}]]
    if {$flipped != ($S < 0)} {
        getcell sky130_fd_sc_hd__$kind v child 0 0
    } else {
        getcell sky130_fd_sc_hd__$kind child 0 0
    }
}

# Line and input port of a driver on the current side
proc driven {word bit} {
    global S
    set own [expr {$S > 0 ? "x" : "y"}]
    set other [expr {$S > 0 ? "y" : "x"}]
    switch $word {
        b { return [list b$own$bit t$own$bit] }
        k { return [list k$other$bit t$own$bit] }
        u { return [list u$own c$own] }
    }
}

# The rows of one side from x0. Returns each line's output point and a
# label point on each port's m1, in the current side's frame.
proc driver_side {x0} {
    global S driver_rows row_h width pin_out pin_a
    set outputs [dict create]
    set ports [dict create]
    set r 0
    foreach row $driver_rows {
        set flipped [expr {$r > 0}]
        set x $x0
        if {$S > 0} {
            lappend row tap
        } else {
            set row [linsert $row 0 tap]
        }
        foreach cell $row {
            if {$cell eq "tap"} {
                kit_cell tapvpwrvgnd_1 $x $row_h $flipped
                set x [expr {$x + $width(tapvpwrvgnd_1)}]
                continue
            }
            lassign $cell kind word bit
            kit_cell $kind $x $row_h $flipped
            lassign [driven $word $bit] line port
            lassign $pin_out($kind) px py
            dict set outputs $line [list [expr {$x + $px}] [expr {$flipped ? $row_h - $py : $row_h + $py}]]
            lassign $pin_a($kind) ax ay
            set a [list [grid [expr {$x + $ax}]] [expr {$flipped ? $row_h - $ay : $row_h + $ay}]]
            mcon {*}$a
            if {[dict exists $ports $port]} {
                lassign [dict get $ports $port] xp yp
                set yj [expr {($yp + [lindex $a 1]) / 2.0}]
                hwire m1 $xp [lindex $a 0] $yj 0.26
                dict set ports $port [list [expr {($xp + [lindex $a 0]) / 2.0}] $yj]
            } else {
                hwire m1 [expr {[lindex $a 0] - 0.2}] [expr {[lindex $a 0] + 0.2}] [lindex $a 1] 0.26
                dict set ports $port [list [expr {[lindex $a 0] + 0.12}] [lindex $a 1]]
            }
            set x [expr {$x + $width($kind)}]
        }
        incr r
    }
    return [dict create outputs $outputs ports $ports right $x]
}

# An m2 column for each line, at its driver's output or a few steps
# aside. Lines whose spans overlap keep their columns 0.4 um apart, and
# a line's m1 step from its output must not reach another output of its
# row or another step.
proc line_columns {lines} {
    set found [dict create]
    set steps {}
    set pads {}
    dict for {line info} $lines {
        lappend pads [list [dict get $info x] [dict get $info y]]
    }
    foreach line [lsort -command [list by_output $lines] [dict keys $lines]] {
        dict with lines $line {}
        set best {}
        foreach k {0 1 -1 2 -2 3 -3 4 -4 5 -5} {
            set column [grid [expr {$x + 0.4 * $k}]]
            set free 1
            dict for {other spot} $found {
                lassign $spot cx low high
                if {abs($cx - $column) < 0.395 && $low < $top && $bottom < $high} { set free 0 }
            }
            set left [expr {min($x, $column) - 0.45}]
            set right [expr {max($x, $column) + 0.45}]
            foreach pad $pads {
                lassign $pad px py
                if {abs($py - $y) < 0.5 && abs($px - $x) > 0.01 && $px > $left && $px < $right} { set free 0 }
            }
            foreach step $steps {
                lassign $step sy s0 s1
                if {abs($sy - $y) < 0.5 && $s0 < $right && $left < $s1} { set free 0 }
            }
            if {$free} {
                set best $column
                break
            }
        }
        if {$best eq ""} { error "no column for line $line" }
        dict set found $line [list $best $bottom $top]
        lappend steps [list $y [expr {min($x, $best) - 0.2}] [expr {max($x, $best) + 0.2}]]
    }
    return $found
}

proc by_output {lines a b} {
    return [expr {[dict get $lines $a x] < [dict get $lines $b x] ? -1 : 1}]
}

# ======================================================================
#  Input network and tail replica
# ======================================================================
# Left of the core: the two filter resistors, the replica with its
# decoupling capacitor drawn over it, the three input switches in one row
# with their pmos in one well, and the two filter capacitors. Nets of the
# switches run on m2 stubs at fixed heights: tap, vin, inps and inns.
# The network is drawn in its own frame and moved left as a whole by DX.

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
    global S DX
    box values [um [expr {$x + $DX}]] [um [expr {$S * $y}]] [um [expr {$x + $DX}]] [um [expr {$S * $y}]]
    getcell $name $orient child 0 0
}

proc inputs {level_end} {
    global switch_n switch_p mirror_p rep_in rep_sw rep_cs
    set pins {}

    # filter resistors: inp and inn at the outer ends
    set rp -7.9
    set rn -9.3
    put filter_res $rp 0
    put filter_res $rn 0
    set y_cap 7.75
    foreach x [list $rp $rn] side {1 -1} {
        vwire m1 $x [expr {$side * 6.9}] [expr {$side * $y_cap}] 0.26
        stack $x [expr {$side * $y_cap}] 4 v
    }

    # level: from the replica to the core's level column
    hwire m1 -16.0 $level_end 0 0.29

    # replica mirror: pbias on top, vdd strips down to a rail, level by m2.
    # The mirror sits right of the replica switch so that the level strip
    # drops to its wire clear of the switch's gate column.
    set xm -13.3
    set x_vdd -16.9
    set x_vdd_link -17.5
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
    hwire m1 [expr {min($x0 - 0.6, $x_vdd_link - 0.15)}] $x1 $y_vdd 0.29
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

    # tap into the replica's input finger, run below the foot of the vdd
    # link from the switches' rail
    lassign [contact $mi bottom 0] x y
    mcon $x $y
    via1 $x $y h h
    set x_tap -19.05
    set y_tap [expr {min($y, -3.675)}]
    path m2 0.26 $x $y $x $y_tap $x_tap $y_tap
    via2 $x_tap $y_tap h

    # decoupling capacitor over the replica, bottom plate down to vss
    set xc -13.9
    put level_cap $xc 0 h
    stack -7.2 0 4
    hwire m4 -7.2 [expr {$xc + 2.0}] 0 0.6
    rect m3 [expr {$xc - 0.3}] -5.25 [expr {$xc + 0.3}] [expr {-$sizes::level_cap_w / 2.0}]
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
    lappend pins inps m2 -19.75 -0.4
    lappend pins inns m2 -23.6 -1.2
    via2 $x_tap 1.2 h
    vwire m3 $x_tap $y_tap 1.2 0.3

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
    via1 $x_vdd_link $y_sw_vdd
    via1 $x_vdd_link $y_vdd
    vwire m2 $x_vdd_link $y_sw_vdd $y_vdd 0.26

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
    return [dict create pins $pins vdd_x $x_vdd vdd_y $y_vdd vss_x $xc vss_y -5.1 rp $rp rn $rn \
        left [expr {$xf - 15.86 - 7.93}]]
}


# ======================================================================
#  Slice
# ======================================================================

set y_channel  6.0
set channel_pitch 0.34
set y_vss_strap $y_core_vss
# vdd strap one m4 pitch clear of the vss strap, which moves with the tail
set y_vdd_strap [expr {$y_core_vss + 0.9}]
set y_link      6.75

# Crossings of the axis: q and qb on m3 over q strips of the pull-ups;
# p, q, s and the tail node between the pair rows; the clock on m4 at
# the outer precharge device; the pair's inputs and level left of the
# core
proc crossings {sides} {
    global S y_q y_qb y_pair track_a track_b track_s y_link y_tail_t y_current y_switch y_clk
    global x_inp x_inn x_t x_level x_clk current
    set lt [dict get $sides 1 latch]
    set x_q [dict get $lt cross_q]
    set x_qb [dict get $lt cross_qb]
    foreach side {1 -1} out [list $x_q $x_qb] in [list $x_qb $x_q] {
        set S $side
        via2 $out $y_q
        via2 $in $y_qb
    }
    set S 1
    vwire m3 $x_q [expr {-$y_qb}] $y_q 0.3
    vwire m3 $x_qb [expr {-$y_q}] $y_qb 0.3
    pin q m3 $x_q 0
    pin qb m3 $x_qb 0

    set core [dict get $sides 1 core]
    foreach {x y0 y1} [list \
        [dict get $core p_x] [expr {$y_pair + $track_a}] [expr {-($y_pair + $track_b)}] \
        [dict get $core q_x] [expr {$y_pair + $track_b}] [expr {-($y_pair + $track_a)}] \
        [dict get $core s_x] [expr {$y_pair + $track_s}] [expr {-($y_pair + $track_s)}]] {
        via2 $x $y0
        via2 $x $y1
        vwire m3 $x $y1 $y0 0.3
    }
    foreach net {p q s} {
        pin xsa_$net m3 [dict get $core ${net}_x] 0
    }

    vwire m2 $x_inp [expr {-[dict get $core y_inner]}] $y_link 0.26
    vwire m2 $x_inn [expr {-$y_link}] [dict get $core y_inner] 0.26
    vwire m4 $x_t [expr {-$y_tail_t - 0.165}] [expr {$y_tail_t + 0.165}] 0.3

    # Level takes its via stack at the current row's inner gate bus,
    # because at the row's centre its m2 pads would meet the inp and inn
    # wires on y_link.
    set y_level [expr {$y_current - [reach $current]}]
    set regen [dict get $sides 1 regen]
    set x_cross [lindex [dict get $regen clk_xs] end]
    set y_cross [dict get $regen clk_y]
    foreach side {1 -1} {
        set S $side
        stack $x_level $y_level 3
        via23 $x_cross $y_cross
    }
    set S 1
    vwire m3 $x_level [expr {-$y_level}] $y_level 0.3
    vwire m4 $x_cross [expr {-$y_cross - 0.165}] [expr {$y_cross + 0.165}] 0.3
    stack $x_level 0 3
    pin clk m4 $x_cross 0
    pin level m3 $x_level 0
    pin xsa_t m4 $x_t 0
    pin inp m2 $x_inp 0
    pin inn m2 $x_inn 0

    # clock on to the precharge devices
    foreach side {1 -1} {
        set S $side
        set core [dict get $sides $side core]
        set regen [dict get $sides $side regen]
        vwire m2 $x_clk $y_switch $y_clk 0.14
        hwire m2 [expr {$x_clk - 0.13}] [expr {[lindex [dict get $regen clk_xs] end] + 0.13}] $y_clk 0.14
    }
    set S 1
}

# The four quadrants about a centre past the latch, a substrate tie left
# of them, and x and y from the regeneration rows to the quadrants'
# heads. The left quadrants' heads sit on the spines' path; x reaches
# the lower right heads on short stubs, and y's connector runs straight
# through the upper right heads.
proc bank {regen lt} {
    global S pitch inner_x unit_edge right_only head_x rows_y y_spine
    set x_edge [expr {[dict get $lt right] + 1.0}]
    set xc [expr {$x_edge + ([columns_used $right_only] - 1) * $pitch + $unit_edge + $inner_x}]
    set S 1
    set ul [quadrant $xc -1 x]
    set ur [quadrant $xc 1 y]
    set S -1
    set ll [quadrant $xc -1 y]
    set lr [quadrant $xc 1 x]

    # substrate tie for the latch-up rule; the driver rows' ties cover
    # the bank's right half
    set x_tie [expr {[dict get $ul outer] - 0.45}]
    set y0 [lindex $rows_y 0]
    set y1 [lindex $rows_y end]
    foreach side {1 -1} {
        set S $side
        rect psd [expr {$x_tie - 0.125}] [expr {$y0 - 0.2}] [expr {$x_tie + 0.125}] [expr {$y1 + 0.2}]
        rect psc [expr {$x_tie - 0.085}] [expr {$y0 - 0.1}] [expr {$x_tie + 0.085}] [expr {$y1 + 0.1}]
        rect li [expr {$x_tie - 0.085}] [expr {$y0 - 0.18}] [expr {$x_tie + 0.085}] [expr {$y1 + 0.18}]
    }

    # spines: m1 past the latch, m2 under the bank, where they are
    # farthest from the rows' m1 line straps
    set xl [expr {$xc - $head_x}]
    set xb [expr {$xc + $head_x}]
    set xa [expr {$xb - 0.5}]
    set top [lindex [dict get $ul bars] end]
    set x_step [expr {[dict get $ul outer] - 0.9}]
    foreach side {1 -1} start [list [dict get $regen x_left] [dict get $regen y_left]] end [list $xa $xb] {
        set S $side
        hwire m1 [expr {$start - 0.07}] [expr {$x_step + 0.13}] $y_spine 0.14
        foreach x [list $x_step $xl $end] { via1 $x $y_spine h h }
        hwire m2 [expr {$x_step - 0.16}] [expr {$end + 0.16}] $y_spine 0.14
        pin [expr {$side > 0 ? "x" : "y"}] m2 $xl $y_spine
    }
    set S 1

    # connectors
    vwire m1 $xl [expr {$y_spine - 0.13}] $top 0.14
    vwire m1 $xl [expr {-$top}] [expr {-$y_spine + 0.13}] 0.14
    foreach y [dict get $lr bars] {
        hwire m1 [expr {$xa - 0.07}] [dict get $lr head] [expr {-$y}] 0.14
    }
    vwire m1 $xa [expr {-$top - 0.07}] [expr {$y_spine + 0.13}] 0.14
    vwire m1 $xb [expr {-$y_spine - 0.13}] $top 0.14
    return [dict create ul $ul ur $ur ll $ll lr $lr]
}

# Driver rows right of the bank, a channel track above the bank for
# every line with an island above the axis and one below likewise, and
# each line's column through the rows
proc lines {quadrants x_stack} {
    global S y_channel channel_pitch
    set lines [dict create]
    foreach side {1 -1} {
        set S $side
        set drivers [driver_side $x_stack]
        dict for {line point} [dict get $drivers outputs] {
            lassign $point x y
            set y [expr {$side * $y}]
            dict set lines $line [dict create x $x y $y bottom $y top $y]
        }
        dict for {port point} [dict get $drivers ports] {
            pin $port m1 {*}$point
        }
        set x_right [dict get $drivers right]
    }

    foreach side {1 -1} pair {{ul ur} {ll lr}} {
        set wires {}
        foreach name $pair {
            foreach island [dict get $quadrants $name islands] { lappend wires $island }
        }
        set k 0
        foreach island [lsort -real -index 1 $wires] {
            lassign $island line x y
            dict set tracks $side $line [list $x $y [expr {$y_channel + $k * $channel_pitch}]]
            dict set lines $line [expr {$side > 0 ? "top" : "bottom"}] [expr {$side * 100.0}]
            incr k
        }
    }

    dict for {line spot} [line_columns $lines] {
        set column [lindex $spot 0]
        set x [dict get $lines $line x]
        set y [dict get $lines $line y]
        set ends [list $y]
        set S 1
        mcon $x $y
        hwire m1 [expr {min($x, $column) - 0.145}] [expr {max($x, $column) + 0.145}] $y 0.23
        pin $line m1 $x $y
        via1 $column $y h v
        foreach side {1 -1} {
            if {![dict exists $tracks $side $line]} continue
            set S $side
            lassign [dict get $tracks $side $line] xw yw yt
            vwire m2 $xw $yw $yt 0.14
            via1 $xw $yt h v
            hwire m1 [expr {$xw - 0.16}] [expr {$column + 0.16}] $yt 0.14
            via1 $column $yt h v
            lappend ends [expr {$side * $yt}]
        }
        set S 1
        vwire m2 $column [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] 0.14
    }
    return $x_right
}

# M4 straps on both sides, vss over the core's rails and vdd outside
# it, joined at the right edge of the drivers
proc supplies {sides in x_right} {
    global S y_vss_strap y_vdd_strap y_core_vss y_vdd_regen y_vdd_latch row_h x_dummy
    set x_vss_col [expr {$x_right + 0.6}]
    set x_vdd_col [expr {$x_right + 1.4}]
    set x_end [expr {$x_right + 1.8}]
    foreach side {1 -1} {
        set S $side
        set regen [dict get $sides $side regen]
        set lt [dict get $sides $side latch]
        set left [expr {$side > 0 ? [dict get $in vdd_x] : [dict get $regen rail_left]}]
        hwire m4 [expr {-$x_dummy - 0.2}] $x_end $y_vss_strap 0.4
        hwire m4 [expr {$left - 0.2}] $x_end $y_vdd_strap 0.4
        via23 0 $y_core_vss

        # regeneration and latch rails
        foreach x [list [dict get $regen rail_left] [dict get $lt vdd_x]] y [list $y_vdd_regen $y_vdd_latch] {
            via1 $x $y h v
            via2 $x $y
            vwire m3 $x $y $y_vdd_strap 0.3
            via3 $x $y_vdd_strap
        }
        set x [dict get $lt vss_x]
        vwire m2 $x [dict get $lt vss_y] $y_vss_strap 0.26
        via23 $x $y_vss_strap

        # driver rails
        foreach y [list 0 $row_h [expr {2 * $row_h}]] {
            hwire m1 [expr {$x_right - 0.2}] [expr {$y == $row_h ? $x_vss_col + 0.3 : $x_end}] $y 0.48
        }
        foreach y [list 0 [expr {2 * $row_h}]] {
            via1 $x_vdd_col $y h v
            via2 $x_vdd_col $y
        }
        via1 $x_vss_col $row_h h v
        via2 $x_vss_col $row_h
        via3 $x_vdd_col $y_vdd_strap
        via3 $x_vss_col $y_vss_strap
    }
    set S 1
    vwire m3 $x_vdd_col [expr {-$y_vdd_strap}] $y_vdd_strap 0.3
    vwire m3 $x_vss_col [expr {-$y_vss_strap}] $y_vss_strap 0.3
    pin vdd m4 [expr {$x_end - 0.3}] $y_vdd_strap
    pin vss m4 [expr {$x_end - 0.3}] $y_vss_strap
}

proc build {} {
    global S DX x_dummy x_clk x_level x_inp x_inn y_link y_vdd_strap
    cellname create slice
    load slice

    # core, regeneration and latch, x side then y side
    set x_regen [expr {$x_dummy + 0.785 + 0.52 + 0.145 + 0.32}]
    foreach side {1 -1} {
        set S $side
        set core [tail_and_pair]
        set regen [regen $x_regen [dict get $core a_start]]
        set x_latch [expr {[dict get $regen right] + 0.52 + 0.145}]
        set lt [latch $x_latch [dict get $regen x_jog]]
        dict set sides $side [dict create core $core regen $regen latch $lt]
    }
    set S 1
    crossings $sides

    set quadrants [bank [dict get $sides 1 regen] [dict get $sides 1 latch]]
    set x_right [lines $quadrants [expr {[dict get $quadrants ur outer] + 1.2}]]

    # input network, moved left clear of the core's columns
    set DX [expr {round(($x_level + 6.5) * 20.0) / 20.0}]
    set in [inputs [expr {$x_level - $DX}]]
    foreach {name layer x y} [dict get $in pins] { pin $name $layer $x $y }
    set vdd_x [dict get $in vdd_x]
    vwire m1 $vdd_x [dict get $in vdd_y] $y_vdd_strap 0.26
    stack $vdd_x $y_vdd_strap 4 v
    via3 [dict get $in vss_x] [dict get $in vss_y]
    set moved $DX
    set DX 0.0
    foreach key {rp rn vdd_x vss_x} {
        dict set in $key [expr {[dict get $in $key] + $moved}]
    }

    # inp and inn from the resistors' inner ends to the pair's columns
    foreach x [list [dict get $in rp] [dict get $in rn]] column [list $x_inp $x_inn] side {1 -1} {
        set S $side
        via1 $x $y_link v h
        hwire m2 $x $column $y_link 0.26
    }
    set S 1

    # vss of the input network into the lower left dummy's column
    hwire m4 [dict get $in vss_x] [expr {-$x_dummy}] [dict get $in vss_y] 0.3
    via3 [expr {-$x_dummy}] [dict get $in vss_y]

    supplies $sides $in $x_right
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
