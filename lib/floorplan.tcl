source [file join [file dirname [info script]] geometry.tcl]

namespace eval floorplan {
    namespace upvar ::geometry \
        width_min width_min width_max width_max length_min length_min \
        length_max length_max grid grid \
        source_drain source_drain endcap endcap head head \
        head_offset head_offset strip_inset strip_inset contact contact \
        strip_height strip_height pad_width pad_width pad_height pad_height \
        column_gap column_gap strap_gap strap_gap link_low link_low \
        link_high link_high dummy_gap_low dummy_gap_low \
        dummy_gap_high dummy_gap_high strip_length_min strip_length_min \
        row_pitch_gap row_pitch_gap row_dummy_gap row_dummy_gap \
        track_low track_low track_high track_high \
        track_two_low track_two_low track_two_high track_two_high \
        ring_width ring_width ring_gap_n ring_gap_n ring_gap_p ring_gap_p \
        nwell_margin nwell_margin thick_oxide_margin thick_oxide_margin \
        pair_gap pair_gap array_gap array_gap
}

proc floorplan::fail {message} {
    return -level 2 -code error -errorcode {OMERIS FLOORPLAN} $message
}

# NUMBERS

proc floorplan::nm {value what} {
    variable grid
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)$} $value]} {
        fail "$what '$value' is not a length in um"
    }
    set exact [expr {$value * 1000.0}]
    set rounded [expr {round($exact)}]
    if {abs($exact - $rounded) > 1e-6 || $rounded % $grid != 0} {
        fail "$what $value um is not on the $grid nm grid"
    }
    if {$rounded <= 0} {
        fail "$what $value um is not above zero"
    }
    return $rounded
}

proc floorplan::count {value what} {
    if {![regexp {^[1-9][0-9]*$} $value]} {
        fail "$what '$value' is not a positive whole number"
    }
    return $value
}

proc floorplan::um {nm} {
    return [format %g [expr {$nm / 1000.0}]]
}

proc floorplan::tag {nm} {
    return [format %dp%03d [expr {$nm / 1000}] [expr {$nm % 1000}]]
}

# DEVICES

proc floorplan::device {type width length args} {
    variable grid
    variable width_min
    variable width_max
    variable length_min
    variable length_max

    if {[llength $args] % 2 != 0} {
        fail "options come in pairs, got '$args'"
    }
    set options [dict create -series 1 -parallel 1]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            fail "unknown option '$key', expected -series or -parallel"
        }
        dict set options $key $value
    }
    if {$type ni {n p}} {
        fail "unknown device type '$type', expected n or p"
    }
    set w [nm $width W]
    set l [nm $length L]
    set series [count [dict get $options -series] "series count"]
    set parallel [count [dict get $options -parallel] "parallel count"]

    if {$w % ($parallel * $grid) != 0} {
        fail "W $width um does not split into $parallel units on the $grid nm grid"
    }
    if {$l % ($series * $grid) != 0} {
        fail "L $length um does not split into $series units on the $grid nm grid"
    }
    set unit_w [expr {$w / $parallel}]
    set unit_l [expr {$l / $series}]

    if {$unit_w < $width_min} {
        fail "unit W [um $unit_w] um is below the hv model's [um $width_min] um"
    }
    if {$unit_w > $width_max} {
        fail "unit W [um $unit_w] um is above the hv model's [um $width_max] um, use more parallel units"
    }
    set l_min [dict get $length_min $type]
    if {$unit_l < $l_min} {
        fail "unit L [um $unit_l] um is below the hv model's [um $l_min] um"
    }
    if {$unit_l > $length_max} {
        fail "unit L [um $unit_l] um is above the hv model's [um $length_max] um, use more series units"
    }

    return [dict create type $type width $w length $l series $series \
        parallel $parallel units [expr {$series * $parallel}] \
        unit_width $unit_w unit_length $unit_l]
}

# Stacked devices are split into two equal columns, so the series count
# of a stack is even.
proc floorplan::series {length scheme} {
    variable length_max
    set l [nm $length L]
    switch -- $scheme {
        long {
            return 1
        }
        stack {
            set columns_pair [expr {2 * $length_max}]
            return [expr {2 * max(1, ($l + $columns_pair - 1) / $columns_pair)}]
        }
        default {
            fail "unknown stacking scheme '$scheme', expected long or stack"
        }
    }
}

proc floorplan::unit_height {unit_l} {
    variable source_drain
    return [expr {2 * $source_drain + $unit_l}]
}

# Source and drain strips run from edge to edge of the active area, less
# the inset, and narrow units get strips that reach out on both sides.
proc floorplan::strip_span {unit_w} {
    variable strip_inset
    variable strip_length_min
    variable grid
    set short [expr {$strip_length_min - ($unit_w - 2 * $strip_inset)}]
    if {$short <= 0} {
        return [list $strip_inset [expr {$unit_w - $strip_inset}]]
    }
    set left [expr {(($short + 2 * $grid - 1) / (2 * $grid)) * $grid}]
    return [list [expr {$strip_inset - $left}] [expr {$unit_w - $strip_inset + $short - $left}]]
}

proc floorplan::unit_footprint {unit_w unit_l} {
    variable endcap
    variable head
    return [list [expr {$endcap + $unit_w + $head}] [unit_height $unit_l]]
}

# LEAF NAMES

proc floorplan::unit_name {type unit_w unit_l} {
    return hv${type}_unit_w[tag $unit_w]_l[tag $unit_l]
}

proc floorplan::dummy_name {type unit_w unit_l reach} {
    return dummy_end_${type}_w[tag $unit_w]_l[tag $unit_l]_r[tag $reach]
}

proc floorplan::strap_name {unit_w} {
    return stack_strap_w[tag $unit_w]
}

proc floorplan::guard_name {type width height} {
    return guard_segment_${type}_[tag $width]x[tag $height]
}

# PLACEMENT

# Magic places a cell by its origin, which is the lower left corner of
# the unit's active area, so a mirrored unit is placed by its far corner.
proc floorplan::reference {orient x y unit_w height} {
    switch -- $orient {
        0   { return [list $x $y] }
        h   { return [list [expr {$x + $unit_w}] $y] }
        v   { return [list $x [expr {$y + $height}]] }
        180 { return [list [expr {$x + $unit_w}] [expr {$y + $height}]] }
    }
}

proc floorplan::place {planName cell orient x y unit_w height} {
    upvar 1 $planName plan
    lassign [reference $orient $x $y $unit_w $height] rx ry
    dict lappend plan instances [list $cell $orient $rx $ry]
}

proc floorplan::leaf {planName spec} {
    upvar 1 $planName plan
    if {$spec ni [dict get $plan leaves]} {
        dict lappend plan leaves $spec
    }
}

proc floorplan::ring {planName type x0 y0 x1 y1} {
    upvar 1 $planName plan
    variable ring_width
    set t $ring_width
    set across [expr {$x1 - $x0}]
    set side [expr {$y1 - $y0 - 2 * $t}]
    set horizontal [guard_name $type $across $t]
    set vertical [guard_name $type $t $side]
    leaf plan [list guard $type $across $t]
    leaf plan [list guard $type $t $side]
    dict lappend plan instances \
        [list $horizontal 0 $x0 $y0] \
        [list $horizontal 0 $x0 [expr {$y1 - $t}]] \
        [list $vertical 0 $x0 [expr {$y0 + $t}]] \
        [list $vertical 0 [expr {$x1 - $t}] [expr {$y0 + $t}]]
    dict set plan ring [list $x0 $y0 $x1 $y1]
    dict set plan bbox [list $x0 $y0 $x1 $y1]
}

# Round the gate centre down to the grid, so that an L of an odd number
# of grid steps still puts the gate contact on the grid.
proc floorplan::gate_centre {unit_l} {
    variable source_drain
    variable grid
    return [expr {$source_drain + ($unit_l / (2 * $grid)) * $grid}]
}

proc floorplan::pad_span {unit_l y} {
    variable pad_height
    set centre [expr {$y + [gate_centre $unit_l]}]
    set half [expr {$pad_height / 2}]
    return [list [expr {$centre - $half}] [expr {$centre + $half}]]
}

# NMOS SERIES STACK

proc floorplan::stack_array {name device} {
    variable strip_inset
    variable strip_height
    variable endcap
    variable head_offset
    variable pad_width
    variable contact
    variable column_gap
    variable strap_gap
    variable link_low
    variable link_high
    variable dummy_gap_low
    variable dummy_gap_high
    variable ring_width
    variable ring_gap_n
    variable thick_oxide_margin

    dict with device {}
    if {$type ne "n" || $parallel != 1 || $series % 2 != 0} {
        fail "a stack array takes one nMOS with an even series count, got $type, $series in series, $parallel in parallel"
    }
    set w $unit_width
    set l $unit_length
    set h [unit_height $l]
    set rows [expr {$series / 2}]
    set column_two [expr {$w + $column_gap}]
    set pitch [expr {$h + $strap_gap}]
    set top [expr {($rows - 1) * $pitch + $h}]
    set reach [expr {$ring_gap_n + $ring_width / 2}]

    set unit [unit_name n $w $l]
    set dummy [dummy_name n $w $l $reach]
    set strap [strap_name $w]
    set plan [dict create name $name type n ports {D G S VSS} device $device \
        instances {} paint {} labels {} leaves {} units {} dummies 0]
    leaf plan [list unit n $w $l]
    leaf plan [list dummy n $w $l $reach]
    if {$rows > 1} {
        leaf plan [list strap $w]
    }

    # units, up the first column and down the second
    for {set k 0} {$k < $series} {incr k} {
        if {$k < $rows} {
            set x 0
            set y [expr {$k * $pitch}]
            set orient 0
        } else {
            set x $column_two
            set y [expr {($series - 1 - $k) * $pitch}]
            set orient 180
        }
        place plan $unit $orient $x $y $w $h
        dict lappend plan units [list $x $y]
    }

    # straps inside each column
    for {set row 0} {$row < $rows - 1} {incr row} {
        set y [expr {$row * $pitch + $h}]
        dict lappend plan instances [list $strap 0 0 $y] [list $strap 0 $column_two $y]
    }

    # link over the top row
    set left [expr {$strip_inset}]
    set right [expr {$column_two + $w - $strip_inset}]
    set strip_low [expr {$top - $strip_inset - $strip_height}]
    dict lappend plan paint \
        [list m1 $left $strip_low [expr {$w - $strip_inset}] [expr {$top + $link_high}]] \
        [list m1 [expr {$column_two + $strip_inset}] $strip_low $right [expr {$top + $link_high}]] \
        [list m1 $left [expr {$top + $link_low}] $right [expr {$top + $link_high}]]

    # gate bus between the columns
    set bus_left [expr {$w + $head_offset - ($pad_width - $contact) / 2}]
    set bus_right [expr {$bus_left + $pad_width}]
    set bus_low [lindex [pad_span $l 0] 0]
    set bus_high [lindex [pad_span $l [expr {($rows - 1) * $pitch}]] 1]
    dict lappend plan paint [list m1 $bus_left $bus_low $bus_right $bus_high]

    # dummy ends
    set low_dummy [expr {-$dummy_gap_low - $h}]
    set high_dummy [expr {$top + $dummy_gap_high}]
    place plan $dummy 0 0 $low_dummy $w $h
    place plan $dummy h $column_two $low_dummy $w $h
    place plan $dummy v 0 $high_dummy $w $h
    place plan $dummy 180 $column_two $high_dummy $w $h
    dict set plan dummies 4

    # ptap ring
    set x0 [expr {-$endcap - $ring_gap_n - $ring_width}]
    set x1 [expr {$column_two + $w + $endcap + $ring_gap_n + $ring_width}]
    set y0 [expr {$low_dummy - $ring_gap_n - $ring_width}]
    set y1 [expr {$high_dummy + $h + $ring_gap_n + $ring_width}]
    ring plan p $x0 $y0 $x1 $y1
    set margin $thick_oxide_margin
    dict set plan footprint [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] \
        [expr {$x1 + $margin}] [expr {$y1 + $margin}]]

    # pins
    set strip_top [expr {$strip_inset + $strip_height}]
    dict lappend plan labels \
        [list D m1 [expr {$column_two + $strip_inset}] $strip_inset $right $strip_top] \
        [list G m1 $bus_left $bus_low $bus_right $bus_high] \
        [list S m1 $left $strip_inset [expr {$w - $strip_inset}] $strip_top] \
        [list VSS m1 $x0 $y0 $x1 [expr {$y0 + $ring_width}]]
    return $plan
}

# INTERDIGITATED PMOS PAIR

proc floorplan::pair_array {name device} {
    variable strip_inset
    variable strip_height
    variable head
    variable head_offset
    variable pad_width
    variable contact
    variable row_pitch_gap
    variable row_dummy_gap
    variable track_low
    variable track_high
    variable track_two_low
    variable track_two_high
    variable ring_width
    variable ring_gap_p
    variable nwell_margin

    dict with device {}
    if {$type ne "p" || $parallel != 1 || $series != 2} {
        fail "a pair array takes one pMOS of two series units per side, got $type, $series in series, $parallel in parallel"
    }
    set w $unit_width
    set l $unit_length
    set h [unit_height $l]
    set pitch [expr {$w + $row_pitch_gap}]
    set reach [expr {$ring_gap_p + $ring_width / 2}]

    set unit [unit_name p $w $l]
    set dummy [dummy_name p $w $l $reach]
    set plan [dict create name $name type p ports {DA DB G VDD} device $device \
        instances {} paint {} labels {} leaves {} units {} dummies 0]
    leaf plan [list unit p $w $l]
    leaf plan [list dummy p $w $l $reach]

    # row A B B A between two dummies
    set dummy_left 0
    set a1 [expr {$w + $row_dummy_gap}]
    set b1 [expr {$a1 + $pitch}]
    set b2 [expr {$a1 + 2 * $pitch}]
    set a2 [expr {$a1 + 3 * $pitch}]
    set dummy_right [expr {$a2 + $w + $row_dummy_gap}]
    place plan $dummy h $dummy_left 0 $w $h
    foreach x [list $a1 $b1] {
        place plan $unit 0 $x 0 $w $h
        dict lappend plan units [list $x 0]
    }
    foreach x [list $b2 $a2] {
        place plan $unit v $x 0 $w $h
        dict lappend plan units [list $x 0]
    }
    place plan $dummy 0 $dummy_right 0 $w $h
    dict set plan dummies 2

    # links over the row
    set strip_low [expr {$h - $strip_inset - $strip_height}]
    foreach {x high} [list $b1 $track_high $b2 $track_high $a1 $track_two_high $a2 $track_two_high] {
        dict lappend plan paint [list m1 [expr {$x + $strip_inset}] $strip_low \
            [expr {$x + $w - $strip_inset}] [expr {$h + $high}]]
    }
    dict lappend plan paint \
        [list m1 [expr {$b1 + $strip_inset}] [expr {$h + $track_low}] \
            [expr {$b2 + $w - $strip_inset}] [expr {$h + $track_high}]] \
        [list m1 [expr {$a1 + $strip_inset}] [expr {$h + $track_two_low}] \
            [expr {$a2 + $w - $strip_inset}] [expr {$h + $track_two_high}]]

    # sources to the ring
    set strip_top [expr {$strip_inset + $strip_height}]
    foreach x [list $a1 $b1] {
        dict lappend plan paint [list m1 [expr {$x + $strip_inset}] [expr {-$reach}] \
            [expr {$x + $w - $strip_inset}] $strip_top]
    }

    # ntap ring in NWell
    set x0 [expr {$dummy_left - $head - $ring_gap_p - $ring_width}]
    set x1 [expr {$dummy_right + $w + $head + $ring_gap_p + $ring_width}]
    set y0 [expr {-$ring_gap_p - $ring_width}]
    set y1 [expr {$h + $track_two_high + $ring_gap_p + $ring_width}]
    ring plan n $x0 $y0 $x1 $y1
    dict lappend plan paint [list nwell [expr {$x0 - $nwell_margin}] [expr {$y0 - $nwell_margin}] \
        [expr {$x1 + $nwell_margin}] [expr {$y1 + $nwell_margin}]]
    dict set plan bbox [list [expr {$x0 - $nwell_margin}] [expr {$y0 - $nwell_margin}] \
        [expr {$x1 + $nwell_margin}] [expr {$y1 + $nwell_margin}]]
    dict set plan footprint [dict get $plan bbox]

    # pins
    set pad_left [expr {$a2 + $w + $head_offset - ($pad_width - $contact) / 2}]
    lassign [pad_span $l 0] pad_low pad_high
    dict lappend plan labels \
        [list DA m1 [expr {$a2 + $strip_inset}] $strip_inset [expr {$a2 + $w - $strip_inset}] $strip_top] \
        [list DB m1 [expr {$b2 + $strip_inset}] $strip_inset [expr {$b2 + $w - $strip_inset}] $strip_top] \
        [list G m1 $pad_left $pad_low [expr {$pad_left + $pad_width}] $pad_high] \
        [list VDD m1 $x0 $y0 $x1 [expr {$y0 + $ring_width}]]
    return $plan
}

# The footprint holds the layers that Magic generates when it writes GDS,
# so it is the box that the sign-off area figure measures.
proc floorplan::area_um2 {plan} {
    lassign [dict get $plan footprint] x0 y0 x1 y1
    return [expr {($x1 - $x0) * ($y1 - $y0) / 1.0e6}]
}

# CHECKS

proc floorplan::on_grid {layer values} {
    variable grid
    foreach value $values {
        if {![string is entier -strict $value]} {
            fail "$layer edge '$value' is not a whole number of nm"
        }
        if {$value % $grid != 0} {
            fail "$layer edge at $value nm is off the $grid nm grid"
        }
    }
    return $values
}

proc floorplan::check_outline {name drawn planned} {
    if {![string is list $drawn] || [llength $drawn] != 4} {
        fail "$name: drawn box '$drawn' is not four edges"
    }
    foreach value $drawn {
        if {![string is entier -strict $value]} {
            fail "$name: drawn box '$drawn' is not four edges"
        }
    }
    foreach edge {left bottom right top} a $drawn b $planned {
        if {$a != $b} {
            fail "$name: drawn $edge edge at $a nm, the floorplan has $b nm"
        }
    }
}

proc floorplan::check_pins {name pins ports} {
    if {$pins ne $ports} {
        fail "$name: pins '$pins' differ from ports '$ports'"
    }
}
