source [file join [file dirname [info script]] floorplan.tcl]

namespace eval block {
    namespace upvar ::geometry \
        grid grid strip_inset strip_inset strip_height strip_height \
        endcap endcap head head pad_width pad_width pad_height pad_height \
        column_gap column_gap strap_gap strap_gap link_low link_low link_high link_high \
        ring_width ring_width ring_gap_n ring_gap_n ring_gap_p ring_gap_p \
        nwell_margin nwell_margin thick_oxide_margin thick_oxide_margin \
        pair_gap pair_gap array_gap array_gap

    # Lengths in nm. Every wire between arrays is 0.3 um wide, so neither
    # Metal1 nor Metal2 counts as wide, and tracks sit 0.6 um apart.
    variable wire 300
    variable via 200
    variable track 600
    variable pad_left [expr {$::geometry::head_offset - ($::geometry::pad_width - $::geometry::contact) / 2}]
    variable tab_length_min 1500
    variable dummy_space 740
    variable channel_margin 600

    # Narrow units give their strip ports a flag of Metal1 out past the
    # diffusion, so that the ports of one element have room for separate
    # columns. An element with flags keeps a margin clear of them.
    variable flag 800
    variable flag_width_max 2000
    variable flag_margin 700
    variable open_gap 2000
}

proc block::fail {message} {
    return -level 2 -code error -errorcode {OMERIS FLOORPLAN} $message
}

# ELEMENTS

# A device is laid out as elements: two facing columns that share a gate
# bus, or one column where the parallel count is odd. A device of one
# parallel chain with an even series count folds, up the first column and
# down the second, so that both of its ends sit at the bottom.
proc block::elements {name shape nets} {
    dict with shape {}
    set base [dict create device $name type $type unit_width $unit_width \
        unit_length $unit_length nets $nets]
    if {$parallel == 1 && $series % 2 == 0} {
        return [list [dict merge $base [dict create form folded columns 2 rows [expr {$series / 2}]]]]
    }
    set elements {}
    for {set column 0} {$column + 1 < $parallel} {incr column 2} {
        lappend elements [dict merge $base [dict create form parallel columns 2 rows $series]]
    }
    if {$parallel % 2 == 1} {
        lappend elements [dict merge $base [dict create form parallel columns 1 rows $series]]
    }
    return $elements
}

# M1 and M2 must each make exactly two equal columns
proc block::two_columns {name shape} {
    dict with shape {}
    if {$parallel != 1 || $series % 2 != 0} {
        fail "$name is $parallel in parallel by $series in series, which does not split into two equal columns"
    }
}

# Elements of several devices in one row, in an order that puts each
# device's centroid near the middle: forward, backward, forward and so on
proc block::interleave {lists} {
    set order {}
    set round 0
    while {1} {
        set taken {}
        foreach list [expr {$round % 2 ? [lreverse $lists] : $lists}] {
            if {$round < [llength $list]} {
                lappend taken [lindex $list $round]
            }
        }
        if {[llength $taken] == 0} {
            return $order
        }
        lappend order {*}$taken
        incr round
    }
}

# GEOMETRY OF ONE ELEMENT

proc block::unit_box {element} {
    dict with element {}
    set h [floorplan::unit_height $unit_length]
    return [list $unit_width $h [expr {$h + $::geometry::strap_gap}]]
}

proc block::element_top {element} {
    lassign [unit_box $element] w h pitch
    return [expr {([dict get $element rows] - 1) * $pitch + $h}]
}

# Left and right edge of the poly, relative to the first column
proc block::element_span {element} {
    variable endcap
    variable head
    variable column_gap
    lassign [unit_box $element] w
    if {[dict get $element columns] == 2} {
        return [list -$endcap [expr {2 * $w + $column_gap + $endcap}]]
    }
    return [list -$endcap [expr {$w + $head}]]
}

proc block::strip_x {x w orient} {
    lassign [floorplan::strip_span $w] s0 s1
    if {$orient in {0 v}} {
        return [list [expr {$x + $s0}] [expr {$x + $s1}]]
    }
    return [list [expr {$x + $w - $s1}] [expr {$x + $w - $s0}]]
}

proc block::pad_y {y h l orient} {
    variable pad_height
    set centre [expr {$orient in {0 h} ? $y + [floorplan::gate_centre $l] : $y + $h - [floorplan::gate_centre $l]}]
    return [list [expr {$centre - $pad_height / 2}] [expr {$centre + $pad_height / 2}]]
}

# Columns of an element placed with its first column at x: each column
# is its x, its orientation and its units' y from the bottom
proc block::columns {element x} {
    variable column_gap
    lassign [unit_box $element] w h pitch
    set ys {}
    for {set row 0} {$row < [dict get $element rows]} {incr row} {
        lappend ys [expr {$row * $pitch}]
    }
    # The second column is mirrored, not turned, even where the chain runs
    # down it, so that both gate contacts of a row coincide whatever L.
    set columns [list [list $x 0 $ys]]
    if {[dict get $element columns] == 2} {
        lappend columns [list [expr {$x + $w + $column_gap}] h $ys]
    }
    return $columns
}

# PLAN BUILDING

proc block::paint {planName layer x0 y0 x1 y1} {
    upvar 1 $planName plan
    dict lappend plan paint [list $layer $x0 $y0 $x1 $y1]
}

proc block::port {planName net x0 x1 y} {
    upvar 1 $planName plan
    variable wire
    set low [expr {$x0 + $wire / 2}]
    set high [expr {$x1 - $wire / 2}]
    if {$high < $low} {
        fail "[dict get $plan name]: the $net port from $x0 to $x1 nm is too short for a via"
    }
    dict lappend plan ports [list $net $low $high $y]
}

# Stubs from strips to a line below or above, and the line itself
proc block::join_strips {planName strips side y net} {
    upvar 1 $planName plan
    variable link_low
    variable link_high
    variable strip_inset
    variable strip_height
    set x0 [lindex $strips 0 0]
    set x1 [lindex $strips 0 1]
    foreach strip $strips {
        lassign $strip s0 s1
        set x0 [expr {min($x0, $s0)}]
        set x1 [expr {max($x1, $s1)}]
        if {$side eq "bottom"} {
            paint plan m1 $s0 [expr {$y - $link_high}] $s1 [expr {$y + $strip_inset + $strip_height}]
        } else {
            paint plan m1 $s0 [expr {$y - $strip_inset - $strip_height}] $s1 [expr {$y + $link_high}]
        }
    }
    if {$side eq "bottom"} {
        paint plan m1 $x0 [expr {$y - $link_high}] $x1 [expr {$y - $link_low}]
        set centre [expr {$y - ($link_high + $link_low) / 2}]
    } else {
        paint plan m1 $x0 [expr {$y + $link_low}] $x1 [expr {$y + $link_high}]
        set centre [expr {$y + ($link_high + $link_low) / 2}]
    }
    if {$net ne ""} {
        port plan $net $x0 $x1 $centre
    }
    return [list $x0 $x1]
}

# Units, straps and gate bus of one element; returns its strips
proc block::draw_element {planName element x y} {
    upvar 1 $planName plan
    variable strip_inset
    variable strip_height
    variable pad_width
    variable pad_left
    dict with element {}
    lassign [unit_box $element] w h pitch
    set cell [floorplan::unit_name $type $w $unit_length]
    set strap [floorplan::strap_name $w]
    floorplan::leaf plan [list unit $type $w $unit_length]
    if {$rows > 1} {
        floorplan::leaf plan [list strap $w]
    }

    set strips {}
    set pads {}
    foreach column [columns $element $x] {
        lassign $column cx orient ys
        set ys [lmap value $ys {expr {$value + $y}}]
        foreach uy $ys {
            floorplan::place plan $cell $orient $cx $uy $w $h
            lappend pads {*}[pad_y $uy $h $unit_length $orient]
            dict lappend plan unit_boxes [list $device $cx $uy [expr {$cx + $w}] [expr {$uy + $h}]]
        }
        foreach uy [lrange $ys 0 end-1] {
            dict lappend plan instances [list $strap 0 $cx [expr {$uy + $h}]]
        }
        lappend strips [strip_x $cx $w $orient]

        # Parallel chains are alike, so their inner nodes get the
        # schematic's names here, which lets a bench's .ic reach them
        if {$form eq "parallel" && $rows > 1} {
            set index [expr {[dict exists $plan columns_named $device] ? [dict get $plan columns_named $device] + 1 : 1}]
            dict set plan columns_named $device $index
            set middle [expr {$cx + ($w / 2 / $::block::grid) * $::block::grid}]
            for {set row 1} {$row < $rows} {incr row} {
                set gap [expr {[lindex $ys $row] - $::block::strap_gap / 2}]
                dict lappend plan names [list ${device}_${index}_$row m1 [expr {$middle - 100}] [expr {$gap - 100}] \
                    [expr {$middle + 100}] [expr {$gap + 100}]]
            }
        }
    }
    dict incr plan units [expr {$rows * $columns}]

    # gate bus beside the first column
    set bus_x [expr {$x + $w + $pad_left}]
    set bus [list $bus_x [tcl::mathfunc::min {*}$pads] [expr {$bus_x + $pad_width}] [tcl::mathfunc::max {*}$pads]]
    paint plan m1 {*}$bus
    return [dict create strips $strips bus $bus top [expr {$y + [element_top $element]}]]
}

# Gate port on a tab across the element's gate, or on a widened pad
# where the unit is too short for a tab to clear the strips
proc block::gate_port {planName element x y bus} {
    upvar 1 $planName plan
    variable wire
    variable strip_inset
    variable pad_height
    lassign $bus bx0 by0 bx1
    lassign [unit_box $element] w h
    set centre [expr {$y + [floorplan::gate_centre [dict get $element unit_length]]}]
    set net [dict get $element nets gate]
    if {[dict get $element unit_length] >= $::block::tab_length_min} {
        lassign [element_span $element] - right
        set right [expr {[dict get $element columns] == 2 ? $x + $right - $::geometry::endcap - $strip_inset : $bx1}]
        set left [expr {$x + $strip_inset}]
        paint plan m1 $left [expr {$centre - $wire / 2}] $right [expr {$centre + $wire / 2}]
        port plan $net $left $right $centre
    } else {
        set middle [expr {($bx0 + $bx1) / 2}]
        set x0 [expr {$middle - $wire / 2}]
        set x1 [expr {$middle + $wire / 2}]
        paint plan m1 $x0 [expr {$centre - $pad_height / 2}] $x1 [expr {$centre + $pad_height / 2}]
        port plan $net $x0 $x1 $centre
    }
}

# One tier: elements side by side from x, unit bottoms at y. Where every
# element of the tier is a parallel one with the same source, the sources
# join in one line across the tier, and likewise the drains. Otherwise
# each element links its own and gives the link a port.
proc block::tier {planName elements x y dummies} {
    upvar 1 $planName plan
    variable pair_gap
    variable dummy_space
    variable strip_inset
    variable strip_height
    variable link_high

    set forms [lsort -unique [lmap element $elements {dict get $element form}]]
    set sources [lsort -unique [lmap element $elements {dict get $element nets source}]]
    set drains [lsort -unique [lmap element $elements {dict get $element nets drain}]]
    set bottom_line [expr {$forms eq "parallel" && [llength $sources] == 1}]
    set gap [expr {$dummies ? $pair_gap : $::block::open_gap}]
    set top_line [expr {$forms eq "parallel" && [llength $drains] == 1}]
    set middle [expr {$strip_inset + $strip_height / 2}]

    if {$dummies} {
        set edge [expr {[dummy_column plan [lindex $elements 0] $x $y left] + $dummy_space}]
    } else {
        set edge $x
    }
    set edge [expr {$edge + [flag_margin [lindex $elements 0]]}]

    set bottoms {}
    set tops {}
    set top $y
    foreach element $elements {
        lassign [element_span $element] left right
        set cursor [expr {$edge - $left}]
        set drawn [draw_element plan $element $cursor $y]
        set strips [dict get $drawn strips]
        set bus [dict get $drawn bus]
        set element_top [dict get $drawn top]
        set top [expr {max($top, $element_top)}]
        set nets [dict get $element nets]
        set pair [expr {[dict get $element columns] == 2}]

        if {[dict get $element form] eq "folded"} {
            join_strips plan $strips top $element_top ""
            strip_port plan $element [lindex $strips 0] [expr {$y + $middle}] left [dict get $nets source]
            strip_port plan $element [lindex $strips 1] [expr {$y + $middle}] right [dict get $nets drain]
            gate_port plan $element $cursor $y $bus
        } else {
            if {$bottom_line} {
                lappend bottoms {*}$strips
            } elseif {$pair} {
                join_strips plan $strips bottom $y [dict get $nets source]
            } else {
                strip_port plan $element [lindex $strips 0] [expr {$y + $middle}] left [dict get $nets source]
            }
            if {$top_line} {
                lappend tops {*}$strips
            } elseif {$pair} {
                join_strips plan $strips top $element_top [dict get $nets drain]
            } else {
                strip_port plan $element [lindex $strips 0] [expr {$element_top - $middle}] left [dict get $nets drain]
            }

            # a diode's bus climbs to its drains
            if {$pair && [dict get $nets gate] eq [dict get $nets drain]} {
                lassign $bus b0 b1 b2
                paint plan m1 $b0 $b1 $b2 [expr {$element_top + $link_high}]
            } else {
                gate_port plan $element $cursor $y $bus
            }
        }
        set last $element
        set last_edge [expr {$cursor + $right + [flag_margin $element]}]
        set edge [expr {$last_edge + $gap}]
    }

    if {$bottom_line} {
        join_strips plan $bottoms bottom $y [lindex $sources 0]
    }
    if {$top_line} {
        join_strips plan $tops top $top [lindex $drains 0]
    }

    set right_edge $last_edge
    if {$dummies} {
        set right_edge [dummy_column plan $last [expr {$last_edge + $dummy_space}] $y right]
    }
    return [dict create left $x right $right_edge bottom [expr {$y - $link_high}] top [expr {$top + $link_high}]]
}

proc block::flag_margin {element} {
    variable flag_width_max
    variable flag_margin
    if {[dict get $element unit_width] < $flag_width_max
            && ([dict get $element form] eq "folded" || [dict get $element columns] == 1)} {
        return $flag_margin
    }
    return 0
}

# Port on a source or drain strip, flagged out on one side for a narrow unit
proc block::strip_port {planName element strip y side net} {
    upvar 1 $planName plan
    variable flag
    variable strip_height
    lassign $strip x0 x1
    if {[flag_margin $element] > 0} {
        if {$side eq "left"} {
            set x0 [expr {$x0 - $flag}]
        } else {
            set x1 [expr {$x1 + $flag}]
        }
        paint plan m1 $x0 [expr {$y - $strip_height / 2}] $x1 [expr {$y + $strip_height / 2}]
    }
    port plan $net $x0 $x1 $y
}

# A column of dummy units beside an element, of its unit and row count,
# whose plates join into one. On the left the column is mirrored, so its
# gate head faces the ring. Given its outer edge on the left or its inner
# edge on the right, it returns the other one.
proc block::dummy_column {planName element edge y side} {
    upvar 1 $planName plan
    variable endcap
    variable head
    variable strap_gap
    variable strip_inset
    variable pad_left
    variable pad_width
    lassign [unit_box $element] w h pitch
    set l [dict get $element unit_length]
    set type [dict get $element type]
    set rows [dict get $element rows]
    set reach $strap_gap
    set cell [floorplan::dummy_name $type $w $l $reach]
    floorplan::leaf plan [list unit $type $w $l]
    floorplan::leaf plan [list dummy $type $w $l $reach]
    if {$side eq "left"} {
        set cx [expr {$edge + $head}]
        set orient h
        set other [expr {$cx + $w + $endcap}]
        set plate [list [expr {$cx - $pad_left - $pad_width}] [expr {$cx + $w - $strip_inset}]]
    } else {
        set cx [expr {$edge + $endcap}]
        set orient 0
        set other [expr {$cx + $w + $head}]
        set plate [list [expr {$cx + $strip_inset}] [expr {$cx + $w + $pad_left + $pad_width}]]
    }
    for {set row 0} {$row < $rows} {incr row} {
        floorplan::place plan $cell $orient $cx [expr {$y + $row * $pitch}] $w $h
    }
    dict incr plan dummies $rows
    dict lappend plan plates [list $side {*}$plate [expr {$y - $reach}] [expr {$y + ($rows - 1) * $pitch + $h - $strip_inset}]]
    return $other
}

# ARRAY

# An array is a stack of tiers inside a guard ring, with a rung of the ring
# between neighbouring tiers so that every device lies near a tie. The
# dummy plates reach out to the ring's sides.
proc block::array {name type ring_net tiers dummies} {
    variable ring_width
    variable ring_gap_n
    variable ring_gap_p
    variable nwell_margin
    variable thick_oxide_margin
    variable link_high

    if {$type ni {n p}} {
        fail "$name: unknown array type '$type', expected n or p"
    }
    if {[llength $tiers] == 0} {
        fail "$name: an array needs at least one tier"
    }
    foreach elements $tiers {
        if {[llength $elements] == 0} {
            fail "$name: a tier needs at least one element"
        }
        foreach element $elements {
            if {[dict get $element type] ne $type} {
                fail "$name: [dict get $element device] is of type [dict get $element type] in an array of type $type"
            }
        }
    }
    set gap [expr {$type eq "n" ? $ring_gap_n : $ring_gap_p}]
    set plan [dict create name $name type $type instances {} paint {} labels {} leaves {} \
        ports {} plates {} unit_boxes {} names {} columns_named {} units 0 dummies 0]

    # Tiers go upward, each a track further right than the one below, so
    # that gate pads at a fixed x never meet in one Metal2 column
    set y 0
    set boxes {}
    set shift 0
    foreach elements $tiers {
        set box [tier plan $elements $shift $y $dummies]
        incr shift $::block::track
        lappend boxes $box
        set y [expr {[dict get $box top] + 2 * $gap + $ring_width + $link_high}]
    }
    set left [tcl::mathfunc::min {*}[lmap box $boxes {dict get $box left}]]
    set right [tcl::mathfunc::max {*}[lmap box $boxes {dict get $box right}]]

    # guard ring with rungs
    set x0 [expr {$left - $gap - $ring_width}]
    set x1 [expr {$right + $gap + $ring_width}]
    set y0 [expr {[dict get [lindex $boxes 0] bottom] - $gap - $ring_width}]
    set y1 [expr {[dict get [lindex $boxes end] top] + $gap + $ring_width}]
    set tap [expr {$type eq "n" ? "p" : "n"}]
    floorplan::ring plan $tap $x0 $y0 $x1 $y1
    set across [expr {$x1 - $x0 - 2 * $ring_width}]
    set rung [floorplan::guard_name $tap $across $ring_width]
    foreach box [lrange $boxes 0 end-1] {
        floorplan::leaf plan [list guard $tap $across $ring_width]
        dict lappend plan instances [list $rung 0 [expr {$x0 + $ring_width}] [expr {[dict get $box top] + $gap}]]
    }

    # plates out to the ring
    foreach plate [dict get $plan plates] {
        lassign $plate side p0 p1 q0 q1
        if {$side eq "left"} {
            paint plan m1 [expr {$x0 + $ring_width}] $q0 $p1 $q1
        } else {
            paint plan m1 $p0 $q0 [expr {$x1 - $ring_width}] $q1
        }
    }

    # ring port on the edge that faces the channel
    dict set plan ring_net $ring_net
    if {$type eq "n"} {
        set edge [expr {$y1 - $ring_width / 2}]
    } else {
        set edge [expr {$y0 + $ring_width / 2}]
    }
    port plan $ring_net [expr {$x0 + 3 * $ring_width}] [expr {$x1 - 3 * $ring_width}] $edge

    if {$type eq "p"} {
        set well [list [expr {$x0 - $nwell_margin}] [expr {$y0 - $nwell_margin}] \
            [expr {$x1 + $nwell_margin}] [expr {$y1 + $nwell_margin}]]
        paint plan nwell {*}$well
        dict set plan bbox $well
        dict set plan footprint $well
    } else {
        set margin $thick_oxide_margin
        dict set plan footprint [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] \
            [expr {$x1 + $margin}] [expr {$y1 + $margin}]]
    }
    return $plan
}

# MOVING A PLAN

proc block::moved {plan dx dy} {
    set instances [lmap instance [dict get $plan instances] {
        lassign $instance cell orient x y
        list $cell $orient [expr {$x + $dx}] [expr {$y + $dy}]
    }]
    set paint [lmap shape [dict get $plan paint] {
        lassign $shape layer x0 y0 x1 y1
        list $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
    }]
    set ports [lmap port [dict get $plan ports] {
        lassign $port net low high y
        list $net [expr {$low + $dx}] [expr {$high + $dx}] [expr {$y + $dy}]
    }]
    set names [lmap name [dict get $plan names] {
        lassign $name text layer x0 y0 x1 y1
        list $text $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
    }]
    dict set plan names $names
    set boxes [lmap box [dict get $plan unit_boxes] {
        lassign $box device x0 y0 x1 y1
        list $device [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
    }]
    dict set plan instances $instances
    dict set plan paint $paint
    dict set plan ports $ports
    dict set plan unit_boxes $boxes
    foreach key {bbox footprint ring} {
        lassign [dict get $plan $key] x0 y0 x1 y1
        dict set plan $key [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }
    return $plan
}

# ROUTING

# Each port takes a Metal2 column from its via to its trunk. Ports are
# packed from the left in the order of their spans' right ends, which
# places points with a least spacing wherever that can be done. Two
# columns may share an x where their lengths do not meet.
proc block::allocate {ports} {
    variable track
    variable wire
    variable grid
    set order [lsort -integer -index 0 [lmap port $ports {
        lassign $port net low high
        list $high $port
    }]]
    set taken {}
    set placed {}
    set clear [expr {$track - $wire}]
    set step [expr {2 * $grid}]
    foreach entry $order {
        set port [lindex $entry 1]
        lassign $port net low high y trunk
        set bottom [expr {min($y, $trunk) - $wire / 2}]
        set top [expr {max($y, $trunk) + $wire / 2}]
        set start [expr {(($low + $step - 1) / $step) * $step}]

        # neighbours that could collide, and the x just clear of each
        set near {}
        set candidates [list $start]
        foreach other $taken {
            lassign $other ox obottom otop
            if {$ox > $low - $track && $ox < $high + $track
                    && $bottom < $otop + $clear && $obottom < $top + $clear} {
                lappend near $ox
                lappend candidates [expr {$ox + $track}]
            }
        }
        set found ""
        foreach x [lsort -unique -integer $candidates] {
            if {$x < $low || $x > $high} {
                continue
            }
            set free 1
            foreach ox $near {
                if {abs($x - $ox) < $track} {
                    set free 0
                    break
                }
            }
            if {$free} {
                set found $x
                break
            }
        }
        if {$found eq ""} {
            fail "no free Metal2 column for the $net port between $low and $high nm at $y nm"
        }
        lappend taken [list $found $bottom $top]
        lappend placed [list $net $found $y $trunk]
    }
    return $placed
}

proc block::via {planName x y} {
    upvar 1 $planName plan
    variable via
    variable wire
    set half [expr {$via / 2}]
    set wide [expr {$wire / 2}]
    paint plan m1 [expr {$x - $wide}] [expr {$y - $wide}] [expr {$x + $wide}] [expr {$y + $wide}]
    paint plan m2 [expr {$x - $wide}] [expr {$y - $wide}] [expr {$x + $wide}] [expr {$y + $wide}]
    paint plan via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# BLOCK

# nMOS arrays sit in a row below a channel of Metal1 trunks, one per net,
# and the other arrays in a row above it. Metal2 columns drop from every
# port to its trunk. The pins are the trunks' left ends.
proc block::block {name low high nets pins} {
    variable array_gap
    variable channel_margin
    variable track
    variable wire

    set plan [dict create name $name ports $pins instances {} paint {} labels {} leaves {} \
        arrays {} unit_boxes {} names {} units 0 dummies 0]

    # rows
    set low_height [tcl::mathfunc::max {*}[lmap array $low {
        lassign [dict get $array footprint] x0 y0 x1 y1
        expr {$y1 - $y0}
    }]]
    set used [lsort -unique [lmap port [concat {*}[lmap array [concat $low $high] {dict get $array ports}]] {lindex $port 0}]]
    foreach net $used {
        if {$net ni $nets} {
            fail "$name: net $net has ports but no trunk"
        }
    }
    set trunks [lmap net $nets {expr {$net in $used ? $net : [continue]}}]
    set channel_low $low_height
    set channel_high [expr {$low_height + 2 * $channel_margin + [llength $trunks] * $track}]
    set placed {}
    foreach {row arrays} [list low $low high $high] {
        set x 0
        foreach array $arrays {
            lassign [dict get $array footprint] x0 y0 x1 y1
            set dy [expr {$row eq "low" ? $channel_low - $y1 : $channel_high - $y0}]
            set array [moved $array [expr {$x - $x0}] $dy]
            dict set array row $row
            lappend placed $array
            set x [expr {$x + $x1 - $x0 + $array_gap}]
        }
    }

    # arrays into the block
    set ports {}
    foreach array $placed {
        dict lappend plan instances {*}[dict get $array instances]
        dict lappend plan paint {*}[dict get $array paint]
        dict lappend plan unit_boxes {*}[dict get $array unit_boxes]
        dict lappend plan names {*}[dict get $array names]
        foreach leaf [dict get $array leaves] {
            floorplan::leaf plan $leaf
        }
        foreach port [dict get $array ports] {
            lappend ports [list {*}$port [dict get $array row]]
        }
        dict incr plan units [dict get $array units]
        dict incr plan dummies [dict get $array dummies]
        dict set plan arrays [dict get $array name] [dict create row [dict get $array row] \
            bbox [dict get $array bbox] footprint [dict get $array footprint]]
    }

    # trunks and drops
    set trunk_y [dict create]
    set index 0
    foreach net $trunks {
        dict set trunk_y $net [expr {$channel_low + $channel_margin + $index * $track + $track / 2}]
        incr index
    }
    set spans [dict create]
    foreach column [allocate [lmap port $ports {list {*}[lrange $port 0 3] [dict get $trunk_y [lindex $port 0]]}]] {
        lassign $column net x y ty
        via plan $x $y
        via plan $x $ty
        set half [expr {$wire / 2}]
        paint plan m2 [expr {$x - $half}] [expr {min($y, $ty) - $half}] [expr {$x + $half}] [expr {max($y, $ty) + $half}]
        dict lappend spans $net $x
    }
    set left [tcl::mathfunc::min {*}[lmap array $placed {lindex [dict get $array footprint] 0}]]
    foreach net $trunks {
        set xs [dict get $spans $net]
        set ty [dict get $trunk_y $net]
        set x0 [expr {($net in $pins ? $left : [tcl::mathfunc::min {*}$xs]) - ($net in $pins ? 0 : $wire / 2)}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + $wire / 2}]
        paint plan m1 $x0 [expr {$ty - $wire / 2}] $x1 [expr {$ty + $wire / 2}]
    }
    foreach net $trunks {
        if {$net ni $pins} {
            set x [tcl::mathfunc::min {*}[dict get $spans $net]]
            set ty [dict get $trunk_y $net]
            dict lappend plan names [list $net m1 [expr {$x - $wire / 2}] [expr {$ty - $wire / 2}] \
                [expr {$x + $wire / 2}] [expr {$ty + $wire / 2}]]
        }
    }
    foreach pin $pins {
        if {![dict exists $trunk_y $pin]} {
            fail "$name: pin $pin has no trunk"
        }
        set ty [dict get $trunk_y $pin]
        dict lappend plan labels [list $pin m1 $left [expr {$ty - $wire / 2}] [expr {$left + 2 * $wire}] [expr {$ty + $wire / 2}]]
    }

    # outline
    set boxes [lmap array $placed {dict get $array bbox}]
    lappend boxes {*}[lmap shape [dict get $plan paint] {lrange $shape 1 4}]
    dict set plan bbox [union $boxes]
    dict set plan footprint [union [concat [lmap array $placed {dict get $array footprint}] [list [dict get $plan bbox]]]]
    dict set plan trunks $trunks
    return $plan
}

proc block::union {boxes} {
    lassign [lindex $boxes 0] x0 y0 x1 y1
    foreach box $boxes {
        lassign $box a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}
