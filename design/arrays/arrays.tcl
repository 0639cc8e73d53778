source [file join [file dirname [info script]] .. .. lib floorplan.tcl]

namespace eval arrays {

    # FIRST ARRAYS
    variable devices {
        nmos_stack {stack_array n 1 40 -series 4}
        pmos_pair  {pair_array p 2 10 -series 2}
        nmos_stack_min {stack_array n 0.3 1.8 -series 4}
        pmos_pair_min  {pair_array p 0.3 0.8 -series 2}
        nmos_stack_max {stack_array n 10 40 -series 4}
        pmos_pair_max  {pair_array p 10 20 -series 2}
    }
}

proc arrays::names {} {
    variable devices
    return [dict keys $devices]
}

proc arrays::plan {name} {
    variable devices
    set arguments [lassign [dict get $devices $name] builder]
    return [floorplan::$builder $name [floorplan::device {*}$arguments]]
}

proc arrays::leaves {} {
    set leaves {}
    foreach name [names] {
        foreach spec [dict get [plan $name] leaves] {
            if {$spec ni $leaves} {
                lappend leaves $spec
            }
        }
    }
    return $leaves
}
