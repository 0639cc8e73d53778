package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set report [file join [file dirname $here] build test.out]
file mkdir [file dirname $report]
file delete $report
tcltest::configure -testdir $here -outfile $report -verbose {body error}

foreach file [lsort [glob -directory $here *.test]] {
    source $file
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
close [tcltest::outputChannel]

set channel [open $report r]
set text [read $channel]
close $channel
puts -nonewline $text

# Known misses fail without failing the run, and are printed as such
set misses {}
set missing_file [file join $here misses]
if {[file exists $missing_file]} {
    set channel [open $missing_file r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^([^#\s]\S*)} $line -> name]} {
            lappend misses $name
        }
    }
    close $channel
}

set unexpected {}
foreach {-> name} [regexp -all -inline -line {^==== (\S+) FAILED} $text] {
    if {$name in $misses} {
        puts "listed miss: $name"
    } else {
        lappend unexpected $name
    }
}
if {$skipped > 0} {
    puts "skipped: $skipped"
    lappend unexpected skipped
}

puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]
