source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set states_script [file join $root benches states.tcl]
source $states_script

set states_scratch [file join $root build tests states]
file delete -force $states_scratch
file mkdir $states_scratch

# POINTS

# The six columns as wrdata writes them, time, PG, time, drawn current,
# time and supply, for currents given in nA at points evenly spaced from
# VDD - 1.6 V to VDD. A falling sweep writes the same points from the top.
proc states_text {supply drawn {direction rising}} {
    set count [llength $drawn]
    set step [expr {1.6 / ($count - 1)}]
    if {$direction eq "falling"} {
        set drawn [lreverse $drawn]
    }
    set lines {}
    set index 0
    foreach current $drawn {
        if {$direction eq "falling"} {
            set pg [expr {$supply - $index * $step}]
        } else {
            set pg [expr {$supply - ($count - 1 - $index) * $step}]
        }
        set time [expr {20 + 1000 * $index * $step}]
        lappend lines [format [string repeat "% .10e " 6] \
            $time $pg $time [expr {$current * 1e-9}] $time $supply]
        incr index
    }
    join $lines \n
}

# Currents in nA at the count points of a sweep at 3.3 V, straight between
# knots given as PG and current
proc states_curve {count knots} {
    set step [expr {1.6 / ($count - 1)}]
    set drawn {}
    for {set index 0} {$index < $count} {incr index} {
        set pg [expr {3.3 - ($count - 1 - $index) * $step}]
        foreach {low below high above} [lrange $knots 0 3] {}
        foreach {high above} [lrange $knots 2 end] {
            if {$pg <= $high} {
                break
            }
            set low $high
            set below $above
        }
        lappend drawn [expr {$below + ($above - $below) * ($pg - $low) / ($high - $low)}]
    }
    return $drawn
}

proc states_figures {supply drawn {direction rising}} {
    states::figures [states_text $supply $drawn $direction]
}

# Gives the expected value when the figure is within the tolerance of it,
# and the figure itself when not, so that a miss shows the figure
proc states_near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return $expected
    }
    return $value
}

proc states_write {name text} {
    set path [file join $::states_scratch $name.txt]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# Runs the script as signoff does, after the prefix, and returns its exit
# status, its stdout and its stderr with each argument shown as FILE
proc states_run {arguments {prefix {}}} {
    set errors [file join $::states_scratch stderr.txt]
    set channel [open |[list {*}$prefix tclsh $::states_script {*}$arguments 2> $errors] r]
    set out [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    foreach path $arguments {
        set message [string map [list $path FILE] $message]
    }
    list $status [string trim $out] $message
}

proc states_lines {text first last} {
    join [lreplace [split $text \n] $first $last] \n
}

# Curves in nA on 17 points from 1.7 V to 3.3 V, 0.1 V apart
set states_unstable_first {3 1 -2 -4 -3 -1 2 5 8 10 11 12 13 14 15 16 17}
set states_three {-4 -2 2 5 6 4 1 -2 -3 -1 3 6 9 11 13 14 15}
set states_touch {-4 -1 3 7 9 6 2 0.0 3 7 10 12 13 14 15 16 17}
set states_deep_low {-4 -2 1 6 10 8 3 8 12 9 6 9 12 14 15 16 17}
set states_deep_high {-4 -2 1 6 10 8 6 8 12 9 3 9 12 14 15 16 17}

# ZEROS

# The curve is straight from -4.1 nA at 1.7 V to 11.9 nA at 2.5 V, so it
# crosses at 1.905 V, between the points at 1.904 V and 1.906 V.
test states-zeros-1 {one stable zero on 801 points gives one state at the interpolated crossing} -body {
    set figures [states_figures 3.3 [states_curve 801 {1.7 -4.1 2.5 11.9 3.3 20}]]
    list [dict get $figures on_states] [states_near [dict get $figures on_pg_v] 1.905 1e-6] \
        [states_near [dict get $figures top_pull_na] 19.49375 1e-6]
} -result {1 1.905 19.49375}

test states-zeros-2 {an unstable zero low in the sweep and a stable one above it give one state at the stable one} -body {
    set figures [states_figures 3.3 $states_unstable_first]
    list [dict get $figures on_states] [states_near [dict get $figures on_pg_v] [expr {2.2 + 0.1 / 3}] 1e-6]
} -result [list 1 [expr {2.2 + 0.1 / 3}]]

test states-zeros-3 {a stable, an unstable and a stable zero give two states, the on-state at the lowest} -body {
    set figures [states_figures 3.3 $states_three]
    list [dict get $figures on_states] [states_near [dict get $figures on_pg_v] 1.85 1e-6]
} -result {2 1.85}

test states-zeros-4 {a curve that touches zero above the on-state without crossing adds no state and is the least pull} -body {
    set figures [states_figures 3.3 $states_touch]
    list [dict get $figures on_states] [states_near [dict get $figures on_pg_v] 1.825 1e-6] \
        [dict get $figures least_pull_na] [states_near [dict get $figures least_pull_pg_v] 2.4 1e-9]
} -result {1 1.825 0.0 2.4}

test states-zeros-5 {a curve above zero everywhere has no state and no on-state voltage} -body {
    set figures [states_figures 3.3 {9 8 6 5 4 6 9 12 14 15 16 17 18 19 20 21 22}]
    list [dict get $figures on_states] [dict exists $figures on_pg_v] \
        [states_near [dict get $figures least_pull_na] 4 1e-9] [states_near [dict get $figures least_pull_pg_v] 2.1 1e-9]
} -result {0 0 4 2.1}

# ZERO STATE
# On 33 points 50 mV apart, VDD - 50 mV is point 31, where the curve falls
# through zero to the top of the sweep.

set states_falling_top [states_curve 33 {1.7 -5 1.9 3 2.6 12 3.2 4 3.3 -4}]

test states-zero-state-1 {a top pull of exactly zero counts the zero state} -body {
    set figures [states_figures 3.3 [lreplace $states_falling_top 31 31 0.0]]
    list [dict get $figures top_pull_na] [dict get $figures on_states] [states_near [dict get $figures on_pg_v] 1.825 1e-6]
} -result {0.0 2 1.825}

test states-zero-state-2 {a top pull of 1e-15 A leaves the zero state out, -1e-15 A counts it} -body {
    lmap current {1e-6 -1e-6} {
        set figures [states_figures 3.3 [lreplace $states_falling_top 31 31 $current]]
        set top_pull [dict get $figures top_pull_na]
        list [expr {$top_pull > 0 ? "above" : $top_pull < 0 ? "below" : "at"}] [dict get $figures on_states]
    }
} -result {{above 1} {below 2}}

# ORDER

test states-order-1 {the same points in falling order give the same figures as in rising order} -body {
    lmap drawn [list $states_three $states_touch $states_deep_low [lreplace $states_falling_top 31 31 0.0]] {
        expr {[states_figures 3.3 $drawn] eq [states_figures 3.3 $drawn falling]}
    }
} -result {1 1 1 1}

test states-order-2 {a falling text that starts at VDD gives the rising sweep's two states} -body {
    set falling [states_text 3.3 $states_three falling]
    list [lindex [regexp -inline {\S+\s+(\S+)} $falling] 1] [dict get [states::figures $falling] on_states]
} -result {3.3000000000e+00 2}

# LEAST PULL

test states-least-1 {of two dips above the peak the deeper gives the least pull, in both orders} -body {
    lmap {drawn where} [list $states_deep_low 2.3 $states_deep_high 2.7] {
        set figures [states_figures 3.3 $drawn]
        list [states_near [dict get $figures least_pull_na] 3 1e-9] [states_near [dict get $figures least_pull_pg_v] $where 1e-9]
    }
} -result {{3 2.3} {3 2.7}}

test states-least-2 {the 1 nA just above the zero is not the least pull, in either direction} -body {
    lmap direction {rising falling} {
        set figures [states_figures 3.3 $states_deep_low $direction]
        states_near [dict get $figures least_pull_na] 3 1e-9
    }
} -result {3 3}

test states-least-3 {a curve that rises from its zero to the top has its least pull at the top, not next to the zero} -body {
    set figures [states_figures 3.3 {-4 -2 1 6 8 9 10 11 12 13 14 15 16 17 18 19 20}]
    list [states_near [dict get $figures least_pull_na] 20 1e-9] [states_near [dict get $figures least_pull_pg_v] 3.3 1e-9]
} -result {20 3.3}

test states-least-4 {the least pull is counted from the lowest stable zero when there are two} -body {
    set figures [states_figures 3.3 $states_three]
    list [states_near [dict get $figures least_pull_na] -3 1e-9] [states_near [dict get $figures least_pull_pg_v] 2.5 1e-9]
} -result {-3 2.5}

# TOP PULL

# On 51 points 32 mV apart, VDD - 50 mV lies 0.4375 of the way from the
# point at 3.236 V (8 nA) to the one at 3.268 V (24 nA).
test states-top-1 {the top pull is interpolated between the two points around VDD - 50 mV} -body {
    set drawn [lreplace [states_curve 51 {1.7 -5 2.0 5 3.3 30}] 48 49 8 24]
    states_near [dict get [states_figures 3.3 $drawn] top_pull_na] 15 1e-6
} -result 15

test states-top-2 {a sweep at another supply is read against its own top} -body {
    set figures [states_figures 2.7 $states_three]
    list [dict get $figures on_states] [states_near [dict get $figures on_pg_v] 1.25 1e-6] \
        [states_near [dict get $figures top_pull_na] 14.5 1e-6]
} -result {2 1.25 14.5}

# LIMITS

set states_plain [states_text 3.3 [states_curve 801 {1.7 -4.1 2.5 11.9 3.3 20}]]

# Changes one column of one line of the plain sweep
proc states_changed {line column value} {
    set lines [split $::states_plain \n]
    set fields [regexp -all -inline {\S+} [lindex $lines $line]]
    lset fields $column $value
    join [lreplace $lines $line $line [join $fields]] \n
}

test states-limit-1 {a supply that moves by 2 uV at one point fails, by 0.5 uV passes} -body {
    list [refusal {states::figures [states_changed 400 5 3.300002]}] \
        [refusal {states::figures [states_changed 400 5 3.3000005]}]
} -result {{{OMERIS STATES} {the supply moves from 3.3000000000e+00 V to 3.300002 V during the sweep}} accepted}

test states-limit-2 {a point off its place by 1.5 % of the step fails, by 0.5 % passes} -body {
    list [lindex [refusal {states::figures [states_changed 400 1 2.50003]}] 0] \
        [refusal {states::figures [states_changed 400 1 2.50001]}]
} -result {{OMERIS STATES} accepted}

test states-limit-3 {a sweep shifted by 0.6 of a step fails, by 0.4 of a step passes} -body {
    set drawn [states_curve 801 {1.7 -4.1 2.5 11.9 3.3 20}]
    lmap shift {0.0012 0.0008} {
        set lines [lmap line [split [states_text 3.3 $drawn] \n] {
            set fields [regexp -all -inline {\S+} $line]
            lset fields 1 [expr {[lindex $fields 1] - $shift}]
            join $fields
        }]
        lindex [refusal {states::figures [join $lines \n]}] 0
    }
} -result {{OMERIS STATES} accepted}

test states-limit-4 {three points make a sweep} -body {
    dict get [states_figures 3.3 {-5 5 10}] on_states
} -result 1

test states-limit-5 {nan, inf and an overflowing number are refused in any column} -body {
    lmap {column value} {3 nan 3 -nan 1 NaN 3 inf 5 -Inf 3 1e400} {
        refusal {states::figures [states_changed 9 $column $value]}
    }
} -result [list {{OMERIS STATES} {line 10 holds 'nan', which is not a finite number}} \
    {{OMERIS STATES} {line 10 holds '-nan', which is not a finite number}} \
    {{OMERIS STATES} {line 10 holds 'NaN', which is not a finite number}} \
    {{OMERIS STATES} {line 10 holds 'inf', which is not a finite number}} \
    {{OMERIS STATES} {line 10 holds '-Inf', which is not a finite number}} \
    {{OMERIS STATES} {line 10 holds '1e400', which is not a finite number}}]

# REFUSALS

test states-refuse-1 {a missing file fails with exit status 1 and no figures} -body {
    states_run [list [file join $cases states_absent.txt]]
} -result {1 {} {states: cannot read FILE: couldn't open "FILE": no such file or directory}}

test states-refuse-2 {a word instead of a number fails} -body {
    states_run [list [file join $cases states_garbled.txt]]
} -result {1 {} {states: FILE: line 9 holds 'failed', which is not a finite number}}

test states-refuse-3 {a nan value fails} -body {
    states_run [list [file join $cases states_nan.txt]]
} -result {1 {} {states: FILE: line 9 holds 'nan', which is not a finite number}}

test states-refuse-4 {an inf value fails} -body {
    states_run [list [file join $cases states_inf.txt]]
} -result {1 {} {states: FILE: line 9 holds 'inf', which is not a finite number}}

test states-refuse-5 {a line of five fields fails} -body {
    states_run [list [file join $cases states_fields.txt]]
} -result {1 {} {states: FILE: line 9 has 5 fields, not the six of PG, drawn current and supply}}

test states-refuse-6 {a point deleted from the middle fails} -body {
    states_run [list [states_write missing_point [states_lines $states_plain 400 400]]]
} -result {1 {} {states: FILE: PG steps by 0.004 V before point 400, not the sweep's 0.002003 V}}

test states-refuse-7 {a sweep without its last 10 points fails} -body {
    states_run [list [states_write early_end [states_lines $states_plain end-9 end]]]
} -result {1 {} {states: FILE: PG runs from 1.7000000000e+00 V to 3.2800000000e+00 V, not from VDD - 1.6 V to VDD = 3.3000000000e+00 V}}

test states-refuse-8 {a supply that moves by 1 mV fails} -body {
    states_run [list [states_write moving_supply [states_changed 600 5 3.299]]]
} -result {1 {} {states: FILE: the supply moves from 3.3000000000e+00 V to 3.299 V during the sweep}}

test states-refuse-9 {two points fail} -body {
    states_run [list [states_write two_points [states_text 3.3 {-5 5}]]]
} -result {1 {} {states: FILE: 2 points, too few for a sweep}}

# COMMAND LINE

test states-command-1 {two arguments give exit status 2} -body {
    set path [file join $cases states_garbled.txt]
    states_run [list $path $path]
} -result {2 {} {usage: states.tcl ?POINTS?}}

test states-command-2 {without a file the script reads loop_points.txt in SIGNOFF_DIR, and without either it gives exit status 2} -body {
    set folder [file join $states_scratch signoff]
    file mkdir $folder
    set channel [open [file join $folder loop_points.txt] w]
    puts $channel [states_text 3.3 $states_three]
    close $channel
    list [states_run {} [list env SIGNOFF_DIR=$folder]] [states_run {} {env -u SIGNOFF_DIR}]
} -result {{0 {top_pull_na = 14.5
least_pull_na = -3
least_pull_pg_v = 2.5
on_states = 2
on_pg_v = 1.85} {}} {2 {} {states: no file named and no SIGNOFF_DIR}}}
