set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root design arrays arrays.tcl]
source [file join $root layout draw.tcl]

set build [file join $root build]
file mkdir [file join $build mag] [file join $build gds]
addpath [file join $root layout leaf]

if {[catch {
    foreach name [arrays::names] {
        set plan [arrays::plan $name]
        tile $plan [file join $build gds $name.gds] [file join $build mag]
        puts "array $name [floorplan::area_um2 $plan] um2"
    }
} message]} {
    puts stderr "tile: $message"
    exit 1
}

quit -noprompt
