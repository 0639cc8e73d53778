package require tcltest 2.5
namespace import -force ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set omeris [file join $root bin omeris]

proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list accepted]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Runs the command line and returns its exit status and the last line on stderr
proc command {args} {
    set status 0
    if {[catch {exec tclsh $::omeris {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status [lindex [split [string trim $output] \n] end]
}
