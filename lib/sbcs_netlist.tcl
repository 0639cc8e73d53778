# NETLIST

proc sbcs::device_lines {loaded variant device} {
    variable devices
    set row [dict get $loaded devices $variant $device]
    lassign [dict get $devices $device] type group drain gate source bulk
    return [list "* $device, S [dict get $row s], [dict get $row parallel] in parallel by [dict get $row series] in series" \
        {*}[unit_lines $device $type $drain $gate $source $bulk [dict get $row unit_w_um] [dict get $row unit_l_um] \
            [dict get $row series] [dict get $row parallel]]]
}

# One instance per unit, inner nodes of a column named after the device
proc sbcs::unit_lines {device type drain gate source bulk unit_w unit_l series parallel} {
    set model [kit::model $type]
    set size "w=${unit_w}u l=${unit_l}u ng=1"
    set lines {}
    for {set column 1} {$column <= $parallel} {incr column} {
        set node $source
        for {set unit 1} {$unit <= $series} {incr unit} {
            set name [expr {$series * $parallel == 1 ? "X$device" : "X${device}_${column}_$unit"}]
            set next [expr {$unit == $series ? $drain : "${device}_${column}_$unit"}]
            lappend lines "$name $next $gate $node $bulk $model $size"
            set node $next
        }
    }
    return $lines
}

proc sbcs::starter_lines {} {
    variable starter
    set lines {}
    dict for {device fields} $starter {
        lassign $fields type drain gate source bulk unit_w unit_l series
        lappend lines "* $device, start-up, $series in series" \
            {*}[unit_lines $device $type $drain $gate $source $bulk $unit_w $unit_l $series 1]
    }
    return $lines
}

# The search scores the core alone, so it leaves the starter out
proc sbcs::netlist_text {loaded variant source {name sbcs} {starter 1}} {
    variable ports
    set lines [list "* sbcs, variant $variant, written by omeris netlist from $source" \
        ".subckt $name [join $ports]"]
    foreach device [device_names] {
        lappend lines {*}[device_lines $loaded $variant $device]
    }
    if {$starter} {
        lappend lines {*}[starter_lines]
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# Named nodes of the on-state from the forward solution, PG as its drop
# below VDD
proc sbcs::on_state {loaded variant} {
    set state [solve [dict get $loaded model] [built_sizes $loaded $variant]]
    set nodes [dict get $state nodes]
    set values [dict create]
    foreach node {VX VS9 G12 G34 NG PG_DROP} {
        dict set values $node [dict get $nodes $node]
    }
    return [dict create iref [dict get $state iref] nodes $values]
}

# ON-STATE GUESSES

# Bench-level nodeset for an instance xsbcs at 3.3 V, where every bench
# solves its first operating point, with one block of guesses per
# temperature. The file's control lines set sbcs_celsius to the run's
# temperature, and .if picks the nearest block. The guesses come from the
# slow process, since from its slightly stronger on-state Newton came down
# to the solution at every corner, while from the tt on-state it fell into
# gmin stepping at ss_cold.
proc sbcs::nodeset_lines {loaded variant table source} {
    # Characterised temperatures and halfway between them
    set points {}
    set states {}
    foreach celsius $char::temperatures {
        set state [guess_state $loaded $variant [model $table $celsius]]
        if {[llength $points] > 0} {
            set previous [lindex $states end]
            lappend points [expr {([lindex $points end] + $celsius) / 2.0}]
            lappend states [dict map {node value} $state {expr {($value + [dict get $previous $node]) / 2.0}}]
        }
        lappend points $celsius
        lappend states $state
    }

    set lines [list \
        "* on-state guesses of sbcs $variant at 3.3 V for an instance xsbcs, written by omeris netlist from $source" \
        "* process [dict get $table process] at [join [lmap point $points {format %g $point}] {, }] C, each for the temperatures nearest to it" \
        ".param sbcs_celsius=[lindex $char::temperatures 1]"]

    # Plain numbers, since ngspice stops the run on a formula for a node
    # that the netlist lacks but only warns of a number, and an extracted
    # netlist may leave inner nodes unnamed
    set last [expr {[llength $points] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        if {$index < $last} {
            set bound [format %g [expr {([lindex $points $index] + [lindex $points $index+1]) / 2.0}]]
            lappend lines [expr {$index == 0 ? ".if (sbcs_celsius < $bound)" : ".elseif (sbcs_celsius < $bound)"}]
        } else {
            lappend lines .else
        }
        set settings [lmap {node value} [lindex $states $index] {
            string cat v(xsbcs.[string tolower $node])= [format %.5f $value]
        }]
        for {set first 0} {$first < [llength $settings]} {incr first 6} {
            lappend lines ".nodeset [join [lrange $settings $first [expr {$first + 5}]]]"
        }
    }
    lappend lines .endif

    # A new value of a parameter reaches the circuit only through a reset,
    # which also restores the fallback that the benches turn off after it.
    # The reset reads the whole netlist again, about a second of every
    # extracted run, so it is left out at the temperature parsed first.
    lappend lines ".control" "if \$temp <> [lindex $char::temperatures 1]" \
        "alterparam sbcs_celsius=\$temp" "reset" "end" ".endc"
    return $lines
}

# Every node of the block but SENSE, which the solver finds from its
# neighbours, at the ACM's on-state for the model and 3.3 V
proc sbcs::guess_state {loaded variant model} {
    variable devices
    variable starter
    variable supply
    set state [solve $model [built_sizes $loaded $variant]]
    set known [dict create]
    dict for {node value} [dict get $state nodes] {
        if {$node eq "PG_DROP"} {
            dict set known PG [expr {$supply - $value}]
        } else {
            dict set known $node $value
        }
    }
    set known [dict merge $known [divider_state]]
    set values $known
    dict set known VSS 0.0
    dict set known VDD $supply

    foreach device [device_names] {
        set row [dict get $loaded devices $variant $device]
        lassign [dict get $devices $device] type group drain gate source bulk
        set values [dict merge $values [inner_nodes $model $known $device $type $drain $gate $source $bulk \
            [dict get $row series] [dict get $row parallel]]]
    }
    dict for {device fields} $starter {
        lassign $fields type drain gate source bulk unit_w unit_l series
        set values [dict merge $values [inner_nodes $model $known $device $type $drain $gate $source $bulk $series 1]]
    }
    return $values
}

# The divider's taps at equal shares of the supply, since its diodes are
# equal, and KICK at VSS
proc sbcs::divider_state {} {
    variable starter
    variable supply
    set chain [dict filter $starter script {device fields} {expr {[lindex $fields 1] eq [lindex $fields 2]}}]
    set values [dict create]
    set step 0
    dict for {device fields} $chain {
        incr step
        set node [lindex $fields 1]
        if {$node ne "VSS"} {
            dict set values $node [expr {$supply * (1.0 - double($step) / [dict size $chain])}]
        }
    }
    dict set values KICK 0.0
    return $values
}

# Inner nodes of a series stack from the UICM. The units of a column carry
# one current, so the forward level falls in equal steps from the level at
# the source to the level at the drain. The drain of M11 lies outside the
# block and counts as saturated.
proc sbcs::inner_nodes {model known device type drain gate source bulk series parallel} {
    if {$series < 2} {
        return [dict create]
    }
    set phit [dict get $model phit_v]
    if {$type eq "n"} {
        set sign 1.0
        set slope [dict get $model n_n]
        set threshold [dict get $model vt0_n_v]
    } else {
        set sign -1.0
        set slope [dict get $model n_p]
        set threshold [dict get $model vt0_p_v]
    }

    # Voltages from the bulk, upwards for nMOS and downwards for pMOS
    set base [dict get $known $bulk]
    set pinch [expr {($sign * ([dict get $known $gate] - $base) - $threshold) / $slope}]
    set at_source [acm::level [expr {($pinch - $sign * ([dict get $known $source] - $base)) / $phit}]]
    set at_drain 0.0
    if {[dict exists $known $drain]} {
        set at_drain [acm::level [expr {($pinch - $sign * ([dict get $known $drain] - $base)) / $phit}]]
    }

    set voltages {}
    for {set unit 1} {$unit < $series} {incr unit} {
        set level [expr {$at_source + ($at_drain - $at_source) * $unit / double($series)}]
        lappend voltages [expr {$base + $sign * ($pinch - $phit * [acm::pinch_off $level])}]
    }
    set nodes [dict create]
    for {set column 1} {$column <= $parallel} {incr column} {
        for {set unit 1} {$unit < $series} {incr unit} {
            dict set nodes ${device}_${column}_$unit [lindex $voltages [expr {$unit - 1}]]
        }
    }
    return $nodes
}

# FORCED STARTS

# Every node of the block falls in one class, and the unique bench moves
# the classes with alterparam. The bias nodes of the starter each get their
# own parameter, which the bench sets to its operating point.
proc sbcs::node_classes {text} {
    variable starter
    variable starter_bias
    set classes [dict create]
    foreach {- line} [regexp -all -inline -line {^(X\S+ .*)$} $text] {
        lassign $line name drain gate source
        foreach node [list $drain $gate $source] {
            if {$node in {VDD VSS}} {
                continue
            }
            if {$node in $starter_bias || [regexp {^MS[1-6]_\d+_\d+$} $node]} {
                dict set classes $node bias
            } elseif {$node eq "KICK"} {
                dict set classes $node kick
            } elseif {$node eq "PG"} {
                dict set classes $node pg
            } elseif {[regexp {^(M\d+)_\d+_\d+$} $node -> device] && [type_of $device] eq "p"} {
                dict set classes $node pmos
            } elseif {[regexp {^(MS\d+)_\d+_\d+$} $node -> device] && [lindex [dict get $starter $device] 0] eq "p"} {
                dict set classes $node pmos
            } elseif {$node eq "IREF"} {
                continue
            } else {
                dict set classes $node core
            }
        }
    }
    return $classes
}

proc sbcs::starts_text {text variant source} {
    set classes [node_classes $text]
    set bias [lsort [dict keys [dict filter $classes value bias]]]
    set lines [list "* forced starts of sbcs $variant for an instance xsbcs, written by omeris netlist from $source" \
        ".param start_core=0 start_pmos=0 start_pg=0 start_kick=0" \
        ".param [join [lmap node $bias {string cat start_[string tolower $node]=0}]]"]
    set settings {}
    dict for {node class} $classes {
        set parameter [expr {$class eq "bias" ? "start_[string tolower $node]" : "start_$class"}]
        lappend settings "v(xsbcs.[string tolower $node])=\{$parameter\}"
    }
    for {set first 0} {$first < [llength $settings]} {incr first 8} {
        lappend lines ".ic [join [lrange $settings $first [expr {$first + 7}]]]"
    }
    lappend lines ".control" "set sbcs_bias_nodes = ( [string tolower $bias] )" ".endc"
    return [join $lines \n]\n
}

# COMMANDS

proc sbcs::run_netlist {root args} {
    variable variants
    set options $args
    set loaded [load_sizing [dict get $options -sizing]]
    set slow [file join $root tests cases char_ss.tcl]
    set table [char::load_table $slow]
    set source [shown $root [dict get $options -sizing]]
    set guesses "$source and [shown $root $slow]"
    set out [dict get $options -out]
    file mkdir $out
    set files {}
    set lines {}
    foreach variant $variants {
        set netlist [file join $out sbcs_$variant.spice]
        set starts [file join $out sbcs_$variant.starts]
        set nodeset [file join $out sbcs_$variant.nodeset]
        set text [netlist_text $loaded $variant $source]
        lappend files $netlist $text $starts [starts_text $text $variant $source] \
            $nodeset [join [nodeset_lines $loaded $variant $table $guesses] \n]\n
        set count [llength [regexp -all -inline -line {^X} $text]]
        lappend lines "netlist [shown $root $netlist], $count transistors, forced starts in [file tail $starts], on-state guesses in [file tail $nodeset]"
    }
    files::write_file {*}$files
    return [join $lines \n]
}
