# Give every edge in nm. Magic rescales its internal grid when it reads a
# cell written at another scale, so internal units are never used here.
proc rect {layer x0 y0 x1 y1} {
    floorplan::on_grid $layer [list $x0 $y0 $x1 $y1]
    box ${x0}nm ${y0}nm ${x1}nm ${y1}nm
    paint $layer
}

# Magic's internal unit changes with the scale of the cells it has read,
# so measure it against a drawn micron before reading a box back.
proc drawn_bbox {} {
    box 0 0 1000nm 1000nm
    set per_um [lindex [box values] 2]
    select top cell
    set bbox {}
    foreach value [box values] {
        lappend bbox [expr {round($value * 1000.0 / $per_um)}]
    }
    select clear
    return $bbox
}

proc tile {plan gds folder} {
    set name [dict get $plan name]
    load $name

    # LEAF INSTANCES
    foreach instance [dict get $plan instances] {
        lassign $instance cell orient x y
        getcell $cell $orient child 0 0 parent ${x}nm ${y}nm
    }

    # WIRING
    foreach shape [dict get $plan paint] {
        rect {*}$shape
    }

    # PINS
    set index 0
    foreach pin [dict get $plan labels] {
        lassign $pin text layer x0 y0 x1 y1
        rect $layer $x0 $y0 $x1 $y1
        label $text c $layer
        port make [incr index]
    }
    floorplan::check_pins $name [lmap pin [dict get $plan labels] {lindex $pin 0}] [dict get $plan ports]

    # NET NAMES
    if {[dict exists $plan names]} {
        foreach net [dict get $plan names] {
            lassign $net text layer x0 y0 x1 y1
            rect $layer $x0 $y0 $x1 $y1
            label $text c $layer
        }
    }

    # OUTLINE CHECK
    floorplan::check_outline $name [drawn_bbox] [dict get $plan bbox]

    # Write the GDS first, since saving under a path renames the cell
    gds write $gds
    file mkdir $folder
    save [file join $folder $name]
}
