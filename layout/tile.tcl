set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root design arrays arrays.tcl]
source [file join $root layout draw.tcl]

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

proc tile {plan folder} {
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

    # OUTLINE CHECK
    floorplan::check_outline $name [drawn_bbox] [dict get $plan bbox]

    # Write the GDS first, since saving under a path renames the cell
    gds write [file join $folder gds $name.gds]
    save [file join $folder mag $name]
    puts "array $name [floorplan::area_um2 $plan] um2"
}

set build [file join $root build]
file mkdir [file join $build mag] [file join $build gds]
addpath [file join $root layout leaf]

if {[catch {
    foreach name [arrays::names] {
        tile [arrays::plan $name] $build
    }
} message]} {
    puts stderr "tile: $message"
    exit 1
}

quit -noprompt
