namespace eval suite {
    variable here [file dirname [file normalize [info script]]]
    variable folder $here
    variable current {}
    variable records {}
    variable problems {}
}

# The folder comes off argv before tcltest reads argv as its own options
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh tests/all.tcl ?FOLDER?"
    exit 1
}
if {[llength $argv] == 1} {
    set suite::folder [file normalize [lindex $argv 0]]
}
set argv {}
set argc 0

package require tcltest 2.5

# RECORDING
# Every test call is recorded with its file, its outcome and the stretch of
# the report it wrote, so that a failure can be told apart by its kind.
rename ::tcltest::test ::tcltest::UnrecordedTest

proc ::tcltest::test {name args} {
    variable numTests
    set before [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
    set start [tell [outputChannel]]
    uplevel 1 [list ::tcltest::UnrecordedTest $name {*}$args]
    set after [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
    ::suite::record $name $args $before $after $start [tell [outputChannel]]
}

proc suite::record {name arguments before after start end} {
    variable records
    variable current
    set outcome uncounted
    foreach kind {passed failed skipped} was $before now $after {
        if {$now > $was} {
            set outcome $kind
        }
    }
    set entry [dict create name $name file $current outcome $outcome start $start end $end]
    if {![catch {body_of $arguments} body]} {
        dict set entry body $body
    }
    lappend records $entry
}

# Finds the body as tcltest does for the option form and the old positional
# forms. The braced single-argument form is substituted by tcltest in the
# caller's frame, so its body stays unknown and its failures unparsed.
proc suite::body_of {arguments} {
    set options [lrange $arguments 1 end]
    if {[llength $options] == 1} {
        error "braced option list"
    }
    if {[llength $options] == 0 || [string match -* [lindex $options 0]]} {
        if {[llength $options] % 2} {
            error "odd option list"
        }
        if {[dict exists $options -body]} {
            return [dict get $options -body]
        }
        return {}
    }
    return [lindex $options end-1]
}

# FAILURE KIND
# Returns assertion when the block holds only a result that differs from
# the expected one, and otherwise the first section tcltest wrote.
proc suite::failure_kind {entry block} {
    set name [dict get $entry name]
    set head "\n\n==== $name "
    set tail "==== $name FAILED\n\n"
    if {![string equal -length [string length $head] $head $block]
            || [string range $block end-[expr {[string length $tail] - 1}] end] ne $tail} {
        return "unparsed report"
    }
    set block [string range $block [string length $head] end-[string length $tail]]
    set close [string first " FAILED\n" $block]
    if {$close < 0} {
        return "unparsed report"
    }
    set block [string range $block [expr {$close + 8}] end]

    set contents "==== Contents of test case:\n"
    if {[string equal -length [string length $contents] $contents $block]} {
        if {![dict exists $entry body]} {
            return "unparsed report"
        }
        set printed "$contents[dict get $entry body]\n"
        if {![string equal -length [string length $printed] $printed $block]} {
            return "unparsed report"
        }
        set block [string range $block [string length $printed] end]
    }

    set sections [lsearch -all -inline -glob [split $block \n] "---- *"]
    if {[llength $sections] == 2
            && [string match "---- Result was:\n*" $block]
            && [string match "---- Result should have been (* matching):" [lindex $sections 1]]} {
        return assertion
    }
    foreach section $sections {
        if {![string match "---- Result *" $section]} {
            return [string trimright [string range $section 5 end] :]
        }
    }
    return "unparsed report"
}

# MISSES
proc suite::read_misses {path} {
    variable problems
    set misses {}
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            lappend problems "garbled misses row: $line"
            continue
        }
        if {[dict exists $misses $name]} {
            lappend problems "misses row given twice: $name"
            continue
        }
        dict set misses $name $reason
    }
    return $misses
}

# RUN
proc suite::run {} {
    variable here
    variable folder
    variable current
    variable records
    variable problems

    if {![file isdirectory $folder]} {
        puts "no test folder: $folder"
        puts "0 passed, 0 failed"
        return 1
    }
    if {$folder eq $here} {
        set report [file join [file dirname $here] build test.out]
    } else {
        set report [file join $folder test.out]
    }
    set files [lsort [glob -nocomplain -directory $folder -types f *.test]]
    if {[llength $files] == 0} {
        lappend problems "no test files in $folder"
    }

    file mkdir [file dirname $report]
    file delete $report
    tcltest::configure -testdir $folder -outfile $report -verbose {body error}
    set output [tcltest::outputChannel]
    fconfigure $output -encoding utf-8 -translation lf

    set count 0
    foreach file $files {
        set current [file tail $file]
        set start [clock milliseconds]
        if {[catch {uplevel #0 [list source $file]} message options]} {
            puts $output "\n==== $current stopped with an error\n[dict get $options -errorinfo]\n"
            lappend problems "test file error: $current: [lindex [split $message \n] 0]"
        }
        incr count
        set seconds [expr {round(([clock milliseconds] - $start) / 1000.0)}]
        puts "tests: $count of [llength $files] files, $current, $seconds s"
        flush stdout
    }

    close $output

    set channel [open $report rb]
    set bytes [read $channel]
    close $channel
    puts -nonewline [encoding convertfrom utf-8 $bytes]

    set misses_path [file join $folder misses]
    set shown_path [file join [file tail $folder] misses]
    set misses [read_misses $misses_path]

    set passed 0
    set failed 0
    set listed {}
    set seen {}
    foreach entry $records {
        set name [dict get $entry name]
        dict lappend seen $name [dict get $entry file]
        switch -- [dict get $entry outcome] {
            passed {
                incr passed
                if {[dict exists $misses $name]} {
                    lappend problems "listed miss passed: $name, drop its row from $shown_path"
                }
            }
            failed {
                incr failed
                set block [encoding convertfrom utf-8 [string range $bytes [dict get $entry start] [dict get $entry end]-1]]
                set kind [failure_kind $entry $block]
                if {![dict exists $misses $name]} {
                    lappend problems "failed: $name"
                } elseif {$kind eq "assertion"} {
                    lappend listed "listed miss: $name"
                } else {
                    lappend problems "listed miss failed without its assertion: $name ($kind)"
                }
            }
            skipped {
                lappend problems "skipped: $name"
            }
            default {
                lappend problems "not counted by tcltest: $name"
            }
        }
    }
    dict for {name places} $seen {
        if {[llength $places] > 1} {
            lappend problems "test name not unique: $name in [join $places {, }]"
        }
    }
    foreach name [dict keys $misses] {
        if {![dict exists $seen $name]} {
            lappend problems "misses row names no test: $name"
        }
    }

    foreach line [lsort -unique $listed] {
        puts $line
    }
    set printed {}
    foreach line $problems {
        if {$line ni $printed} {
            puts $line
            lappend printed $line
        }
    }
    puts "$passed passed, $failed failed"
    return [expr {[llength $problems] > 0}]
}

exit [suite::run]
