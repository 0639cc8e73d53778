namespace eval files {}

namespace eval kit {
    variable name ihp-sg13g2
    variable models {n sg13_hv_nmos p sg13_hv_pmos}
}

proc files::fail {message} {
    return -level 2 -code error -errorcode {OMERIS FILES} $message
}

# READING

proc files::read_text {path what} {
    if {![file exists $path]} {
        fail "$what $path is missing"
    }
    if {[catch {open $path r} channel]} {
        fail "$what $path does not open: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Reads the named variables of a Tcl data file in a safe interpreter
proc files::read_values {path what names} {
    set text [read_text $path $what]
    set reader [interp create -safe]
    set failed [catch {
        $reader eval $text
        lmap name $names {$reader eval [list set $name]}
    } result]
    interp delete $reader
    if {$failed} {
        fail "$what $path does not read: $result"
    }
    return $result
}

# WRITING

# Every file is written in full before any of them replaces its old copy
proc files::write_file {args} {
    foreach {path text} $args {
        set channel [open $path.partial w]
        puts -nonewline $channel $text
        close $channel
    }
    foreach {path text} $args {
        file rename -force $path.partial $path
    }
}

# KIT

proc kit::model {type} {
    variable models
    if {![dict exists $models $type]} {
        files::fail "unknown device type '$type', expected [join [dict keys $models] { or }]"
    }
    return [dict get $models $type]
}

proc files::kit_root {{kit {}}} {
    if {$kit eq ""} {
        set kit $::kit::name
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $path]} {
        fail "kit '$kit' is not installed under PDK_ROOT ($::env(PDK_ROOT))"
    }
    return $path
}
