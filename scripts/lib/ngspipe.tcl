# ----------------------------------------------------------------------------
#  ngspipe.tcl    ngspice pipe-mode session for stepped transients
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval ngspipe {
    variable state
    array set state {}
}

# ============================================================================
#  Session
# ============================================================================

# tran holds the arguments of the transient that run_to starts and continues,
# for example {10p 3u 0 10p uic}.
proc ngspipe::open {deck tran} {
    variable state
    if {![file isfile $deck]} {
        error "no deck $deck"
    }
    if {[llength $tran] < 2} {
        error "transient needs at least a step and a stop time: \"$tran\""
    }
    set channel [::open |[list ngspice -p $deck 2>@1] r+]
    fconfigure $channel -buffering line -translation lf
    set state($channel,sentinels) 0
    set state($channel,tran) $tran
    set state($channel,reached) {}

    if {[catch {command $channel "set num_threads=1"} message]} {
        catch {::close $channel}
        array unset state $channel,*
        error "ngspice did not load $deck: $message"
    }
    return $channel
}

# ngspice says goodbye after quit, so its output is read to the end first to
# keep it from writing into a closed pipe.
proc ngspipe::close {session} {
    variable state
    check $session
    array unset state $session,*
    puts $session quit
    read $session
    ::close $session
}

proc ngspipe::check {session} {
    variable state
    if {![info exists state($session,tran)]} {
        error "no ngspice session \"$session\""
    }
}

# Sends one command and returns its output lines. Input is echoed after an
# "ngspice N ->" prompt, so those lines are dropped before the error check.
proc ngspipe::command {session text} {
    variable state
    check $session
    if {[string first \n $text] >= 0} {
        error "one command at a time: \"$text\""
    }
    set sentinel NGSPIPE_SENTINEL_[incr state($session,sentinels)]
    puts $session $text
    puts $session "echo $sentinel"

    set lines {}
    while {1} {
        if {[gets $session line] < 0} {
            set output [join $lines \n]
            catch {::close $session}
            array unset state $session,*
            error "ngspice ended during \"$text\":\n$output"
        }
        if {$line eq $sentinel} {
            break
        }
        if {![regexp {^ngspice [0-9]+ -> } $line]} {
            lappend lines $line
        }
    }

    set failures [lsearch -all -inline -regexp $lines \
        {Error|No such file or directory}]
    if {[llength $failures] > 0} {
        error "ngspice failed on \"$text\":\n[join $failures \n]"
    }
    return $lines
}

# ============================================================================
#  Transient
# ============================================================================

# Runs or continues the transient until the first point past time and
# returns the time of that point. The old stop condition must be deleted
# before resume, or it fires again at once.
proc ngspipe::run_to {session time} {
    variable state
    check $session
    set time [measure::number $time "stop time"]
    set stop [format %.12g $time]

    set reached $state($session,reached)
    if {$reached ne {} && $time <= $reached} {
        error "transient is already at $reached, past $time"
    }
    if {$reached ne {}} {
        command $session "delete all"
        command $session "stop when time > $stop"
        command $session resume
    } else {
        command $session "stop when time > $stop"
        command $session "tran $state($session,tran)"
    }

    set reached [last $session time]
    set state($session,reached) $reached
    if {$reached < $time} {
        error "transient ended at $reached, before $time"
    }
    return $reached
}

proc ngspipe::alter {session source value} {
    set value [measure::number $value "value of $source"]
    command $session "alter $source dc=[format %.12g $value]"
}

# ============================================================================
#  Vectors
# ============================================================================

proc ngspipe::last {session vector} {
    set expression "$vector\[length($vector)-1\]"
    return [reply $session "print $expression" $expression]
}

# Interpolated value at a time already simulated, through a measure.
proc ngspipe::value_at {session vector time} {
    set time [measure::number $time time]
    set command "meas tran ngspipe_at find $vector at=[format %.12g $time]"
    return [reply $session $command ngspipe_at]
}

# The reply must be exactly one "name = number" line for the expected name.
proc ngspipe::reply {session text name} {
    set lines [lsearch -all -inline -regexp [command $session $text] {\S}]
    set pattern {^\s*(\S+)\s*=\s*(\S+)\s*$}
    if {[llength $lines] != 1
            || ![regexp $pattern [lindex $lines 0] -> key value]
            || $key ne $name} {
        error "unexpected reply to \"$text\":\n[join $lines \n]"
    }
    return [measure::number $value "value of $name"]
}
