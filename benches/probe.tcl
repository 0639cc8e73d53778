#!/usr/bin/env tclsh
proc fail {message} {
    puts stderr "probe: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# NETLISTS

# Instance lines of the first subcircuit named sbcs, continuation lines
# joined, as name, model, drain, gate, source, size
proc devices {text what} {
    regsub -all {\n\+} $text { } text
    set inside 0
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+sbcs\s} $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            return $found
        }
        if {!$inside || ![regexp -nocase {^x} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set model [lsearch -inline -regexp $fields {^sg13_hv_[np]mos$}]
        if {$model eq "" || [llength $fields] < 6} {
            continue
        }
        if {![regexp -nocase {\mw=([0-9.e+-]+u?)} $line - w] || ![regexp -nocase {\ml=([0-9.e+-]+u?)} $line - l]} {
            fail "$what: no w and l on '$line'"
        }
        lassign $fields name drain gate source
        lappend found [list [string tolower $name] $model [net $drain] [net $gate] [net $source] [size $w] [size $l]]
    }
    fail "$what has no subcircuit sbcs"
}

# Pieces of a net that resistance extraction splits off carry a suffix
proc net {name} {
    regsub {__.*$} [string tolower $name] {} name
    return $name
}

proc size {value} {
    regsub -nocase {u$} $value {e-6} value
    if {![string is double -strict $value]} {
        fail "size '$value' is not a number"
    }
    return [format %.4g $value]
}

# The one extracted device that stands for a schematic unit
proc counterpart {unit extracted named} {
    lassign $unit name model drain gate source w l
    set ends [lsort [lmap node [list $drain $source] {expr {$node in $named ? $node : "-"}}]]
    set matches {}
    foreach device $extracted {
        lassign $device other other_model other_drain other_gate other_source other_w other_l
        if {$other_model ne $model || $other_gate ne $gate || $other_w ne $w || $other_l ne $l} {
            continue
        }
        set other_ends [lsort [lmap node [list $other_drain $other_source] {expr {$node in $named ? $node : "-"}}]]
        if {$other_ends eq $ends} {
            lappend matches $other
        }
    }
    if {[llength $matches] != 1} {
        fail "[llength $matches] devices of the netlist stand for $name, which needs exactly one"
    }
    return [lindex $matches 0]
}

# RUN

# An extracted netlist numbers its devices afresh, so each unit that the
# deck probes is found there by its model, size, gate and the named nets
# at its ends.
if {[llength $argv] != 2} {
    fail "usage: tclsh benches/probe.tcl DECK SCHEMATIC"
}
lassign $argv deck schematic
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        fail "$name is not set; signoff runs this command"
    }
}
set root [pwd]
set deck_text [read_text $deck]
set schematic_units [devices [read_text $schematic] $schematic]
set extracted [devices [read_text $env(SIGNOFF_NETLIST)] $env(SIGNOFF_NETLIST)]

# Nets that keep their name in both netlists
set schematic_nets [lsort -unique [concat {*}[lmap unit $schematic_units {lrange $unit 2 4}]]]
set extracted_nets [lsort -unique [concat {*}[lmap device $extracted {lrange $device 2 4}]]]
set named [lmap node $schematic_nets {expr {$node in $extracted_nets ? $node : [continue]}}]

# Includes are read here and written out whole, since the deck runs in
# the run folder rather than beside its includes
proc expanded {text folder root} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line - path]} {
            set path [string map [list {$ROOT} $root] $path]
            if {[file pathtype $path] eq "relative"} {
                set path [file join $folder $path]
            }
            lappend lines "* from [file tail $path]" [expanded [read_text $path] [file dirname $path] $root]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}
set body [expanded $deck_text [file dirname [file normalize $deck]] $root]
set body [join [lrange [split $body \n] 1 end] \n]
regsub -all -line {^\.end\s*$} $body {} body

# probes
set renamed {}
foreach probe [lsort -unique [regexp -all -inline -nocase {@n\.xsbcs\.(x[a-z0-9_]+)\.} $body]] {
    if {![regexp -nocase {^@n\.xsbcs\.(x[a-z0-9_]+)\.$} $probe - instance]} {
        continue
    }
    set instance [string tolower $instance]
    set unit [lsearch -inline -index 0 $schematic_units $instance]
    if {$unit eq ""} {
        fail "the deck probes $instance, which the schematic does not have"
    }
    lappend renamed "@n.xsbcs.$instance." "@n.xsbcs.[counterpart $unit $extracted $named]."
}
set body [string map -nocase $renamed $body]

set run [file join $env(SIGNOFF_DIR) probe.sp]
set channel [open $run w]
puts $channel "* [lindex [split $deck_text \n] 0]"
puts $channel ".include $env(SIGNOFF_HEADER)"
puts $channel ".include $env(SIGNOFF_NETLIST)"
puts $channel $body
puts $channel ".end"
close $channel

set status [catch {exec ngspice -b $run 2>@1} output]
puts $output
if {$status || [regexp -line -nocase {^\s*error\M} $output]} {
    fail "ngspice failed on $run"
}
