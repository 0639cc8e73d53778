#!/usr/bin/env tclsh
namespace eval states {
    # PG runs from VDD - 1.6 V to VDD, and the top pull is read 50 mV below VDD
    variable span 1.6
    variable top_offset 0.05
}

proc states::fail {message} {
    return -code error -errorcode {OMERIS STATES} $message
}

# POINTS

# Lines of PG, drawn current and supply, each column after its scale as
# ngspice's wrdata writes them, returned as three lists in rising PG
proc states::read_points {text} {
    set pg {}
    set drawn {}
    set supply {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            fail "line $number has [llength $fields] fields, not the six of PG, drawn current and supply"
        }
        # Tcl reads nan as a double that is neither above nor below zero, so
        # it would pass as a zero current. A bound on the magnitude refuses
        # nan, inf and a number too large for a double alike.
        foreach field $fields {
            if {![string is double -strict $field] || [catch {expr {abs($field) < Inf}} finite] || !$finite} {
                fail "line $number holds '$field', which is not a finite number"
            }
        }
        lappend pg [lindex $fields 1]
        lappend drawn [lindex $fields 3]
        lappend supply [lindex $fields 5]
    }
    if {[llength $pg] < 3} {
        fail "[llength $pg] points, too few for a sweep"
    }
    if {[lindex $pg 0] > [lindex $pg end]} {
        set pg [lreverse $pg]
        set drawn [lreverse $drawn]
        set supply [lreverse $supply]
    }
    list $pg $drawn $supply
}

# The points must be evenly spaced and span the whole sweep, so a missing
# point or a run that stopped early fails
proc states::check_sweep {pg supply} {
    variable span
    set top [lindex $supply 0]
    foreach value $supply {
        if {abs($value - $top) > 1e-6} {
            fail "the supply moves from $top V to $value V during the sweep"
        }
    }
    set count [llength $pg]
    set step [expr {([lindex $pg end] - [lindex $pg 0]) / ($count - 1)}]
    if {$step <= 0} {
        fail "PG does not rise across the sweep"
    }
    for {set index 1} {$index < $count} {incr index} {
        set gap [expr {[lindex $pg $index] - [lindex $pg [expr {$index - 1}]]}]
        if {abs($gap - $step) > 0.01 * $step} {
            fail "PG steps by [format %.4g $gap] V before point $index, not the sweep's [format %.4g $step] V"
        }
    }
    if {abs([lindex $pg end] - $top) > $step / 2 || abs([lindex $pg 0] - ($top - $span)) > $step / 2} {
        fail "PG runs from [lindex $pg 0] V to [lindex $pg end] V, not from VDD - $span V to VDD = $top V"
    }
    return $top
}

# FIGURES

proc states::sign {value} {
    expr {$value > 0 ? 1 : $value < 0 ? -1 : 0}
}

# Zeros of the drawn current as {voltage stable}, in rising PG. A zero is
# stable where the current rises with the voltage, so a point that touches
# zero without a change of sign is no zero.
proc states::zeros {pg drawn} {
    set found {}
    set last -1
    set count [llength $pg]
    for {set index 0} {$index < $count} {incr index} {
        set here [sign [lindex $drawn $index]]
        if {$here == 0} {
            continue
        }
        if {$last >= 0 && $here != [sign [lindex $drawn $last]]} {
            set low [lindex $drawn $last]
            set high [lindex $drawn $index]
            set voltage [expr {[lindex $pg $last] + ([lindex $pg $index] - [lindex $pg $last]) * $low / ($low - $high)}]
            lappend found [list $voltage [expr {$here > 0}]]
        }
        set last $index
    }
    return $found
}

proc states::at {pg drawn voltage} {
    set count [llength $pg]
    for {set index 1} {$index < $count} {incr index} {
        set low [lindex $pg [expr {$index - 1}]]
        set high [lindex $pg $index]
        if {$voltage >= $low && $voltage <= $high} {
            set below [lindex $drawn [expr {$index - 1}]]
            set above [lindex $drawn $index]
            return [expr {$below + ($above - $below) * ($voltage - $low) / ($high - $low)}]
        }
    }
    fail "no point brackets PG = $voltage V"
}

# The least drawn current above the on-state, from the peak that follows
# its zero up to the top. Just above the zero the current is small by
# definition, so the search starts once it stops rising. Without a stable
# zero the whole sweep counts.
proc states::least_pull {pg drawn on_voltage} {
    set count [llength $pg]
    set start 0
    if {$on_voltage ne ""} {
        while {$start < $count && [lindex $pg $start] <= $on_voltage} {
            incr start
        }
        while {$start + 1 < $count && [lindex $drawn [expr {$start + 1}]] > [lindex $drawn $start]} {
            incr start
        }
    }
    set least [lindex $drawn $start]
    set where [lindex $pg $start]
    for {set index $start} {$index < $count} {incr index} {
        if {[lindex $drawn $index] < $least} {
            set least [lindex $drawn $index]
            set where [lindex $pg $index]
        }
    }
    list $least $where
}

proc states::figures {text} {
    variable top_offset
    lassign [read_points $text] pg drawn supply
    set top [check_sweep $pg $supply]

    set top_pull [at $pg $drawn [expr {$top - $top_offset}]]
    set stable {}
    foreach zero [zeros $pg $drawn] {
        lassign $zero voltage rising
        if {$rising} {
            lappend stable $voltage
        }
    }
    set on_states [expr {[llength $stable] + ($top_pull <= 0)}]
    set on_voltage [lindex $stable 0]
    lassign [least_pull $pg $drawn $on_voltage] least where

    set result [list top_pull_na [expr {$top_pull * 1e9}] least_pull_na [expr {$least * 1e9}] \
        least_pull_pg_v $where on_states $on_states]
    if {$on_voltage ne ""} {
        lappend result on_pg_v $on_voltage
    }
    return $result
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: states.tcl ?POINTS?"
        exit 2
    }
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) loop_points.txt]
    } else {
        puts stderr "states: no file named and no SIGNOFF_DIR"
        exit 2
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        puts stderr "states: cannot read $path: $message"
        exit 1
    }
    if {[catch {states::figures $text} result]} {
        puts stderr "states: $path: $result"
        exit 1
    }
    foreach {name value} $result {
        if {$name eq "on_states"} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.6g" $name $value]
        }
    }
}
