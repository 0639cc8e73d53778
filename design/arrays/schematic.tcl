source [file join [file dirname [info script]] arrays.tcl]
source [file join [file dirname [info script]] .. .. lib files.tcl]

proc device_line {name drain gate source bulk type unit_w unit_l} {
    set model [kit::model $type]
    return "$name $drain $gate $source $bulk $model w=[floorplan::um $unit_w]u l=[floorplan::um $unit_l]u ng=1"
}

proc chain {prefix source drain gate bulk type unit_w unit_l count} {
    set lines {}
    set node $source
    for {set k 1} {$k <= $count} {incr k} {
        set next [expr {$k == $count ? $drain : "${prefix}_$k"}]
        lappend lines [device_line X${prefix}$k $next $gate $node $bulk $type $unit_w $unit_l]
        set node $next
    }
    return $lines
}

proc netlist {plan} {
    set name [dict get $plan name]
    dict with plan device {}
    set lines [list "* $name, written by design/arrays/schematic.tcl from design/arrays/arrays.tcl" \
        ".subckt $name [dict get $plan ports]"]

    # ACTIVE DEVICES
    if {$type eq "n"} {
        set rail VSS
        lappend lines {*}[chain U S D G $rail n $unit_width $unit_length $series]
    } else {
        set rail VDD
        lappend lines {*}[chain A $rail DA G $rail p $unit_width $unit_length $series]
        lappend lines {*}[chain B $rail DB G $rail p $unit_width $unit_length $series]
    }

    # DUMMIES
    for {set k 1} {$k <= [dict get $plan dummies]} {incr k} {
        lappend lines [device_line XDUMMY$k $rail $rail $rail $rail $type $unit_width $unit_length]
    }

    lappend lines ".ends $name"
    return [join $lines \n]\n
}

foreach name [arrays::names] {
    set path [file join [file dirname [info script]] $name.spice]
    set channel [open $path w]
    puts -nonewline $channel [netlist [arrays::plan $name]]
    close $channel
    puts "schematic $path"
}
