# ----------------------------------------------------------------------------
#  netlist.tcl    Merging of a flat extracted SPICE netlist
# ----------------------------------------------------------------------------

namespace eval netlist {
    namespace export lines subckt net_name merge write nets device_count
}

# ============================================================================
#  Reading
# ============================================================================

# Logical lines, with continuations joined and whole-line comments dropped
proc netlist::lines {text} {
    set found {}
    foreach line [split [string map [list "\r" ""] $text] \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {[llength $found] == 0} {
                error "continuation line before any statement"
            }
            lset found end "[lindex $found end] $rest"
            continue
        }
        if {[string trim $line] eq "" || [string match "\\**" [string trim $line]]} {
            continue
        }
        lappend found [string trim $line]
    }
    return $found
}

# Name, ports and body lines of the one subcircuit in a flat netlist
proc netlist::subckt {text} {
    set name {}
    set body {}
    set ended 0
    foreach line [lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword eq ".subckt"} {
            if {$name ne ""} {
                error "more than one subcircuit"
            }
            set name [lindex $fields 1]
            set ports [lrange $fields 2 end]
            continue
        }
        if {$keyword eq ".ends"} {
            if {$name eq ""} {
                error ".ends without .subckt"
            }
            set ended 1
            continue
        }
        if {$name eq "" || $ended} {
            error "statement outside the subcircuit: $line"
        }
        lappend body $line
    }
    if {$name eq "" || !$ended} {
        error "no complete .subckt ... .ends"
    }
    return [dict create name $name ports $ports body $body]
}

# Magic names an unlabelled net after a point and its cell path
# (buf_1_3/a_27_47#); ngspice and the benches take plain words better.
proc netlist::net_name {name} {
    return [string map {/ _ # {}} $name]
}

# ============================================================================
#  Merging
# ============================================================================

proc netlist::value {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$what is not a number: \"$text\""
    }
    return [expr {double($text)}]
}

# key=value pairs of a device line, each key once
proc netlist::parameters {fields line} {
    set found [dict create]
    foreach field $fields {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $field -> key text]} {
            error "unparsed field \"$field\" in: $line"
        }
        set key [string tolower $key]
        if {[dict exists $found $key]} {
            error "$key given twice in: $line"
        }
        dict set found $key [value $text "$key in \"$line\""]
    }
    return $found
}

# A renamed net must stay apart from every other, in ngspice's one case
proc netlist::remember {variable net} {
    upvar 1 $variable names
    set lower [string tolower $net]
    if {[dict exists $names $lower] && [dict get $names $lower] ne $net} {
        error "nets $net and [dict get $names $lower] fall together"
    }
    dict set names $lower $net
}

# Transistors with the same model, size, gate and bulk whose channels join
# the same two nets become one instance with m = mult = the count. Drain
# and source are put in one order first, and the junction areas and
# perimeters of the group are averaged, so every net keeps its own total.
# Capacitors and other devices pass unchanged, with nets renamed.
proc netlist::merge {body} {
    set groups [dict create]
    set order {}
    set others {}
    set capacitors {}
    set names [dict create]
    foreach line $body {
        set fields [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index [lindex $fields 0] 0]]
        switch -- $kind {
            c {
                if {[llength $fields] < 4} {
                    error "unparsed capacitor: $line"
                }
                lassign $fields name a b text
                if {![regexp {^([0-9.eE+-]+)([afpnum]?)$} $text -> number unit]} {
                    error "unparsed capacitance in: $line"
                }
                value $number "capacitance in \"$line\""
                set a [net_name $a]
                set b [net_name $b]
                remember names $a
                remember names $b
                lappend capacitors [list $name $a $b $text]
            }
            x {
                set at [lsearch -glob $fields *=*]
                if {$at < 0} {
                    set at [llength $fields]
                }
                set model [lindex $fields $at-1]
                set nets [lmap net [lrange $fields 1 $at-2] {net_name $net}]
                foreach net $nets {
                    remember names $net
                }
                if {![string match -nocase *fet* $model]} {
                    lappend others [list [lindex $fields 0] $nets $model [lrange $fields $at end]]
                    continue
                }
                if {[llength $nets] != 4} {
                    error "a transistor needs four nets: $line"
                }
                set values [parameters [lrange $fields $at end] $line]
                foreach key {ad as pd ps w l} {
                    if {![dict exists $values $key]} {
                        error "no $key in: $line"
                    }
                }
                set count 1
                foreach key {m mult} {
                    if {[dict exists $values $key]} {
                        set count [dict get $values $key]
                        dict unset values $key
                    }
                }
                if {$count != int($count) || $count < 1} {
                    error "device count $count in: $line"
                }
                set count [expr {int($count)}]
                lassign $nets drain gate source bulk
                set ad [dict get $values ad]
                set as [dict get $values as]
                set pd [dict get $values pd]
                set ps [dict get $values ps]
                if {[string compare $drain $source] > 0} {
                    lassign [list $source $drain $as $ad $ps $pd] drain source ad as pd ps
                }
                set w [dict get $values w]
                set l [dict get $values l]
                set key [list $model $w $l $drain $gate $source $bulk]
                if {![dict exists $groups $key]} {
                    lappend order $key
                    dict set groups $key [dict create count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
                }
                set group [dict get $groups $key]
                dict incr group count $count
                foreach {name amount} [list ad $ad as $as pd $pd ps $ps] {
                    dict set group $name [expr {[dict get $group $name] + $count * $amount}]
                }
                dict set groups $key $group
            }
            default {
                error "unparsed statement: $line"
            }
        }
    }

    set devices {}
    foreach key $order {
        lassign $key model w l drain gate source bulk
        set group [dict get $groups $key]
        set count [dict get $group count]
        set sizes {}
        foreach name {ad pd as ps} {
            lappend sizes "$name=[format %.6g [expr {[dict get $group $name] / $count}]]"
        }
        lappend sizes "w=[format %.6g $w]" "l=[format %.6g $l]"
        if {$count > 1} {
            lappend sizes m=$count mult=$count
        }
        lappend devices [list $drain $gate $source $bulk $model $sizes $count]
    }
    return [dict create devices $devices others $others capacitors $capacitors]
}

# ============================================================================
#  Writing
# ============================================================================

proc netlist::write {name ports merged title} {
    set out {}
    foreach line $title {
        lappend out "* $line"
    }
    lappend out ".subckt $name [join $ports]"
    set index 0
    foreach device [dict get $merged devices] {
        lassign $device drain gate source bulk model sizes
        lappend out "X$index $drain $gate $source $bulk $model [join $sizes]"
        incr index
    }
    foreach device [dict get $merged others] {
        lassign $device instance nets model rest
        lappend out "X$index [join $nets] $model [join $rest]"
        incr index
    }
    foreach capacitor [dict get $merged capacitors] {
        lappend out [join $capacitor]
    }
    lappend out ".ends $name"
    return "[join $out \n]\n"
}

# Every net that a merged netlist names
proc netlist::nets {merged} {
    set found {}
    foreach device [dict get $merged devices] {
        lappend found {*}[lrange $device 0 3]
    }
    foreach device [dict get $merged others] {
        lappend found {*}[lindex $device 1]
    }
    foreach capacitor [dict get $merged capacitors] {
        lappend found {*}[lrange $capacitor 1 2]
    }
    return [lsort -unique $found]
}

proc netlist::device_count {merged} {
    set count [llength [dict get $merged others]]
    foreach device [dict get $merged devices] {
        incr count [lindex $device end]
    }
    return $count
}
