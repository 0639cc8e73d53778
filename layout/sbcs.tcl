set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib sbcs.tcl]
source [file join $root layout draw.tcl]

# Magic takes no script arguments, so the make rule names the variant
# in the environment.
set build [file join $root build]
addpath [file join $root layout leaf]

if {[catch {
    if {![info exists env(OMERIS_VARIANT)] || $env(OMERIS_VARIANT) ni $sbcs::variants} {
        error "OMERIS_VARIANT must be one of $sbcs::variants"
    }
    set variant $env(OMERIS_VARIANT)
    set sizing [expr {[info exists env(OMERIS_SIZING)] ? $env(OMERIS_SIZING) : [file join $root design sbcs sizing.tcl]}]
    set plan [sbcs::layout_plan [sbcs::load_sizing $sizing] $variant]
    file mkdir [file join $build gds]
    tile $plan [file join $build gds sbcs_$variant.gds] [file join $build mag sbcs_$variant]
    puts "block sbcs $variant [dict get $plan units] units, [dict get $plan dummies] dummies, [format %.0f [floorplan::area_um2 $plan]] um2"
} message]} {
    puts stderr "layout: $message"
    exit 1
}

quit -noprompt
