# LAYOUT PLAN

# Shapes and nets of every device of one variant, the starter's included
proc sbcs::layout_devices {loaded variant} {
    variable devices
    variable starter
    set result [dict create]
    dict for {device row} [dict get $loaded devices $variant] {
        lassign [dict get $devices $device] type group drain gate source bulk
        set shape [floorplan::device [dict get $row type] [dict get $row w_um] [dict get $row l_um] \
            -series [dict get $row series] -parallel [dict get $row parallel]]
        dict set result $device [dict create shape $shape bulk $bulk \
            nets [dict create source $source drain $drain gate $gate]]
    }
    dict for {device fields} $starter {
        lassign $fields type drain gate source bulk unit_w unit_l series
        set shape [floorplan::device $type $unit_w [floorplan::um [expr {$series * [floorplan::nm $unit_l "unit L"]}]] -series $series]
        dict set result $device [dict create shape $shape bulk $bulk \
            nets [dict create source $source drain $drain gate $gate]]
    }
    return $result
}

# Tiers of a few elements each, as many as bring the array nearest square
proc sbcs::tiers {elements} {
    set first [lindex $elements 0]
    lassign [block::element_span $first] left right
    set width [expr {$right - $left + $::geometry::pair_gap}]
    set height [expr {[block::element_top $first] + 2 * ($::geometry::link_high + $::geometry::ring_gap_n) + $::geometry::ring_width}]
    set count [llength $elements]
    set per [expr {max(1, int(ceil(sqrt(double($count) * $height / $width))))}]
    set tiers {}
    for {set first 0} {$first < $count} {incr first $per} {
        lappend tiers [lrange $elements $first [expr {$first + $per - 1}]]
    }
    return $tiers
}

# The floorplan of one variant. The nMOS core arrays sit below the
# channel, the starter and the pMOS mirrors above it, the starter's nMOS
# over M1 and M2, whose arrays have the fewest ports. The search takes
# its area estimate from the same plan.
proc sbcs::layout_plan {loaded variant} {
    variable ports
    set m3 [dict get $loaded devices $variant M3]
    m3_form "layout of variant $variant" $variant [dict get $m3 series] [dict get $m3 parallel]
    set parts [layout_devices $loaded $variant]
    set elements [dict create]
    dict for {device part} $parts {
        if {$device in {M1 M2}} {
            block::two_columns $device [dict get $part shape]
        }
        dict set elements $device [block::elements $device [dict get $part shape] [dict get $part nets]]
    }

    # CORE NMOS
    set m12 [block::array m12 n VSS [list [concat [dict get $elements M1] [dict get $elements M2]]] 1]
    set m34 [block::array m34 n VSS [list [dict get $elements M3] {*}[tiers [dict get $elements M4]]] 1]
    set mx [block::array mx n VSS [concat [tiers [dict get $elements M9]] [tiers [dict get $elements M8]]] 1]

    # CORE PMOS
    set mirrors [block::interleave [lmap device {M5 M6 M7 M10 M11} {dict get $elements $device}]]
    set mp [block::array mp p VDD [list $mirrors] 1]

    # STARTER
    # The divider's diodes MS2 to MS6 each sit in a well of their own, tied
    # to their source.
    set starter_p [block::array starter_p p VDD [list [concat [dict get $elements MS1] [dict get $elements MS10] [dict get $elements MS7]]] 0]
    set wells {}
    foreach device {MS2 MS3 MS4 MS5 MS6} {
        lappend wells [block::array starter_[string tolower $device] p [dict get $parts $device bulk] [list [dict get $elements $device]] 0]
    }
    set starter_n [block::array starter_n n VSS [list [concat [dict get $elements MS8] [dict get $elements MS11] [dict get $elements MS9]]] 0]

    set nets {VSS VDD IREF PG G12 VX G34 VS9 NG KICK SENSE BIAS CHAIN1 CHAIN2 CHAIN3 CHAIN4}
    set plan [block::block sbcs [list $m12 $m34 $mx] [list $starter_n $mp $starter_p {*}$wells] $nets $ports]
    dict set plan variant $variant
    return $plan
}

# The tiler's block arithmetic on the built units of one variant
proc sbcs::area_estimate {loaded variant} {
    set plan [layout_plan $loaded $variant]
    lassign [dict get $plan footprint] x0 y0 x1 y1
    return [dict create bbox [dict get $plan footprint] area_um2 [floorplan::area_um2 $plan] \
        width [expr {$x1 - $x0}] height [expr {$y1 - $y0}]]
}

# COMMANDS

# Magic tiles each variant in a run of its own, since both top cells are
# named sbcs. The leaf cells must be built first (make leaf).
proc sbcs::run_layout {root args} {
    variable variants
    set options $args
    foreach variant [dict get $options -variant] {
        if {$variant ni $variants} {
            fail "unknown variant '$variant', expected one of [join $variants {, }]"
        }
    }
    load_sizing [dict get $options -sizing]
    set rc [file join [files::kit_root] libs.tech magic $::kit::name.magicrc]
    set logs [file join $root build log]
    file mkdir $logs
    set lines {}
    foreach variant [dict get $options -variant] {
        set log [file join $logs layout_$variant.log]
        set sizing [file normalize [dict get $options -sizing]]
        if {[catch {exec env OMERIS_VARIANT=$variant OMERIS_SIZING=$sizing magic -dnull -noconsole -rcfile $rc \
                [file join $root layout sbcs.tcl] > $log 2>@1} message]} {
            fail "Magic failed on variant $variant, see [shown $root $log]"
        }
        set text [files::read_text $log "Magic log"]
        if {![regexp -line {^block sbcs .*$} $text line]} {
            fail "Magic wrote no block for variant $variant, see [shown $root $log]"
        }
        lappend lines "$line, in build/gds/sbcs_$variant.gds"
    }
    return [join $lines \n]
}
