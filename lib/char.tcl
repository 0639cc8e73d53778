source [file join [file dirname [info script]] acm.tcl]
source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] files.tcl]
source [file join [file dirname [info script]] geometry.tcl]

namespace eval char {
    variable processes {tt ss ff}
    variable temperatures {-20 27 85}
    variable suffixes {-20 _cold 27 {} 85 _hot}
    variable models [dict create nmos [kit::model n] pmos [kit::model p]]
    variable signs {nmos 1 pmos -1}

    # DEVICE AND SWEEP
    variable width 10
    variable length 10
    variable drain 1.65
    variable stop 3.3
    variable step 0.001

    # The default abstol of 1 pA lies above the sweep's first currents and
    # moved Isq at tt by 2 % in a trial run, the default reltol by 0.01 %.
    variable options "abstol=1e-16 reltol=1e-5"

    # SANITY BOUNDS
    # n outside 1.05 to 2 is no slope factor of a bulk MOS device but a sign
    # or sweep fault, and a plateau narrower than a decade of ID is no plateau.
    variable n_low 1.05
    variable n_high 2.0
    variable plateau_depth 0.02
    variable plateau_decades 1.0
    variable slope_tolerance 1e-3

    # SECOND METHOD
    variable fit_window {0.01 100}
    variable fit_points 20
    variable fit_steps 100
    variable agreement 0.10

    variable columns {device temperature n isq_na vt0_v swing_mv_dec n_fit isq_fit_na vt0_fit_v}

    # UNIT GRID
    # Each device's lengths start at the kit's least, which lib/geometry.tcl
    # holds in nm.
    variable grid_process tt
    variable grid_celsius 27
    variable grid_widths {0.3 0.5 1 2 5 10}
    variable grid_lengths {1 2 5 10}
    variable geometry_columns {device w_um l_um n isq_na vt0_v}

    # GEOMETRY FACTOR CHECK
    variable factor_corners {{ss -20} {ff 85}}
    variable factor_middle {2 2}
}

proc char::fail {message} {
    return -level 2 -code error -errorcode {OMERIS CHAR} $message
}

proc char::corner {process celsius} {
    variable suffixes
    return $process[dict get $suffixes $celsius]
}

proc char::corners {} {
    variable processes
    variable temperatures
    set list {}
    foreach process $processes {
        foreach celsius $temperatures {
            lappend list [list [corner $process $celsius] $process $celsius]
        }
    }
    return $list
}

# UNITS
# A unit is its label, its device and its W and L in um. The label names
# the unit's sources and nodes and, after the corner, its sweep file.

proc char::reference_units {} {
    variable models
    variable width
    variable length
    return [lmap device [dict keys $models] {list $device $device $width $length}]
}

proc char::unit {device w l} {
    set label [format %s_w%d_l%d $device [expr {round($w * 1000)}] [expr {round($l * 1000)}]]
    return [list $label $device $w $l]
}

proc char::least_length {device} {
    return [expr {[dict get $geometry::length_min [dict get {nmos n pmos p} $device]] / 1000.0}]
}

proc char::grid_lengths {device} {
    variable grid_lengths
    return [concat [least_length $device] $grid_lengths]
}

# The smallest unit and a middle one of each device
proc char::factor_units {} {
    variable models
    variable grid_widths
    variable factor_middle
    set units {}
    foreach device [dict keys $models] {
        lappend units [unit $device [lindex $grid_widths 0] [least_length $device]] \
            [unit $device {*}$factor_middle]
    }
    return $units
}

# JOBS
# A job is its kind, its name, the process and temperature and its units.
# Every unit of the grid and of the factor check is a deck of its own, since
# each sweep solves every device of its deck and a deck of k units takes k
# squared device sweeps.

proc char::table_jobs {} {
    return [lmap entry [corners] {
        lassign $entry name process celsius
        list table $name $process $celsius [reference_units]
    }]
}

proc char::unit_job {kind process celsius unit} {
    return [list $kind [corner $process $celsius]_[lindex $unit 0] $process $celsius [list $unit]]
}

proc char::grid_jobs {} {
    variable models
    variable grid_process
    variable grid_celsius
    variable grid_widths
    set jobs {}
    foreach device [dict keys $models] {
        foreach w $grid_widths {
            foreach l [grid_lengths $device] {
                lappend jobs [unit_job grid $grid_process $grid_celsius [unit $device $w $l]]
            }
        }
    }
    return $jobs
}

proc char::factor_jobs {} {
    variable factor_corners
    set jobs {}
    foreach entry $factor_corners {
        foreach unit [factor_units] {
            lappend jobs [unit_job factor {*}$entry $unit]
        }
    }
    return $jobs
}

# DECK

proc char::deck {process celsius {units {}}} {
    variable models
    variable signs
    variable drain
    variable stop
    variable step
    variable options

    set name [corner $process $celsius]
    if {[llength $units] == 0} {
        set units [reference_units]
    }
    set lines [list "hv device characterisation at $name" \
        ".lib cornerMOShv.lib mos_$process" \
        ".temp $celsius" \
        ".options $options"]
    foreach unit $units {
        lassign $unit label device w l
        set sign [expr {[dict get $signs $device] > 0 ? "" : "-"}]
        lappend lines "" "* [string toupper $label]" \
            "Vd$label d$label 0 $sign$drain" \
            "Vg$label g$label 0 0" \
            "Vs$label s$label 0 0" \
            "X$label d$label g$label s$label 0 [dict get $models $device] w=${w}u l=${l}u ng=1"
    }
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "option numdgt=12"
    foreach unit $units {
        lassign $unit label device
        set sign [expr {[dict get $signs $device] > 0 ? "" : "-"}]
        lappend lines "dc Vg$label 0 $sign$stop $sign$step" \
            "let id = ${sign}i(Vs$label)" \
            "let gmid = ${sign}deriv(ln(id))" \
            "wrdata ${name}_$label.txt id gmid"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# SWEEP FILES

proc char::points {} {
    variable stop
    variable step
    return [expr {round($stop / $step) + 1}]
}

# wrdata writes every number as d.dddde+dd, so a number cut short by a
# truncated file no longer matches.
proc char::read_sweep {path sign} {
    variable step
    set text [files::read_text $path "sweep file"]
    if {![string match *\n $text]} {
        fail "sweep file $path does not end with a full line"
    }
    set lines [split [string trimright $text \n] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {v-sweep id gmid}} {
        fail "sweep file $path has no 'v-sweep id gmid' header"
    }
    set number {^-?[0-9]\.[0-9]+e[-+][0-9][0-9]$}
    set vgs {}
    set id {}
    set gmid {}
    set index 0
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            fail "sweep file $path, point $index: '$line' is not three numbers"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                fail "sweep file $path, point $index: '$field' is not a number"
            }
        }
        lassign $fields gate current ratio
        if {abs($gate - $sign * $index * $step) > 1e-9} {
            fail "sweep file $path, point $index: VGS $gate V is off the sweep"
        }
        if {$current <= 0 || $ratio <= 0} {
            fail "sweep file $path, point $index: ID $current A or gm/ID $ratio 1/V is not above zero"
        }
        if {$index > 0 && $current <= [lindex $id end]} {
            fail "sweep file $path, point $index: ID does not rise with |VGS|"
        }
        lappend vgs [expr {abs($gate)}]
        lappend id $current
        lappend gmid $ratio
        incr index
    }
    if {$index != [points]} {
        fail "sweep file $path holds $index points, expected [points]"
    }
    check_slope $path $vgs $id $gmid
    return [dict create vgs $vgs id $id gmid $gmid]
}

# gm/ID must be the slope of ln ID at every inner point
proc char::check_slope {path vgs id gmid} {
    variable slope_tolerance
    for {set k 1} {$k < [llength $id] - 1} {incr k} {
        set before [expr {$k - 1}]
        set after [expr {$k + 1}]
        set slope [expr {log([lindex $id $after] / [lindex $id $before]) / ([lindex $vgs $after] - [lindex $vgs $before])}]
        if {abs([lindex $gmid $k] / $slope - 1.0) > $slope_tolerance} {
            fail [format "sweep file %s, point %d: gm/ID %.4g 1/V is not the slope of ln ID, %.4g 1/V" $path $k [lindex $gmid $k] $slope]
        }
    }
}

# FIRST METHOD

proc char::extract {sweep celsius width length} {
    variable n_low
    variable n_high
    variable plateau_depth
    variable plateau_decades

    set phit [acm::thermal_voltage $celsius]
    set vgs [dict get $sweep vgs]
    set id [dict get $sweep id]
    set gmid [dict get $sweep gmid]
    set last [expr {[llength $gmid] - 1}]

    # Weak-inversion plateau
    set peak 0
    for {set k 1} {$k <= $last} {incr k} {
        if {[lindex $gmid $k] > [lindex $gmid $peak]} {
            set peak $k
        }
    }
    set top [lindex $gmid $peak]
    set n [expr {1.0 / ($phit * $top)}]
    if {$n < $n_low || $n > $n_high} {
        fail "n [format %.4f $n] is outside the sanity range $n_low to $n_high"
    }
    set floor [expr {(1.0 - $plateau_depth) * $top}]
    set low $peak
    while {$low > 0 && [lindex $gmid [expr {$low - 1}]] >= $floor} {
        incr low -1
    }
    set high $peak
    while {$high < $last && [lindex $gmid [expr {$high + 1}]] >= $floor} {
        incr high
    }
    set decades [expr {log10([lindex $id $high] / [lindex $id $low])}]
    if {$decades < $plateau_decades} {
        fail "gm/ID stays within [expr {round($plateau_depth * 100)}] % of its peak over [format %.2f $decades] decades of ID, no weak-inversion plateau"
    }

    # if = 3, where gm/ID is two thirds of the plateau
    set target [expr {2.0 * $top / 3.0}]
    set cross [lsearch -exact -integer -start $peak [lmap value $gmid {expr {$value < $target}}] 1]
    if {$cross < 0} {
        fail "the sweep ends before gm/ID falls to 2/3 of its peak (if = 3)"
    }
    set before [expr {$cross - 1}]
    set fraction [expr {([lindex $gmid $before] - $target) / ([lindex $gmid $before] - [lindex $gmid $cross])}]
    set vt0 [interpolate [lindex $vgs $before] [lindex $vgs $cross] $fraction]
    set current [expr {exp([interpolate [expr {log([lindex $id $before])}] [expr {log([lindex $id $cross])}] $fraction])}]
    set specific [expr {$current / 3.0}]

    # Swing over one decade of ID at the middle of the plateau
    set centre [expr {sqrt([lindex $id $low] * [lindex $id $high])}]
    set swing [expr {1000.0 * ([gate_at $sweep [expr {$centre * sqrt(10.0)}]] - [gate_at $sweep [expr {$centre / sqrt(10.0)}]])}]

    return [dict create n $n is_na [expr {$specific * 1e9}] \
        isq_na [expr {$specific * 1e9 * $length / $width}] vt0_v $vt0 \
        swing_mv_dec $swing plateau_decades $decades]
}

proc char::interpolate {from to fraction} {
    return [expr {$from + $fraction * ($to - $from)}]
}

proc char::gate_at {sweep current} {
    set vgs [dict get $sweep vgs]
    set id [dict get $sweep id]
    if {$current < [lindex $id 0] || $current > [lindex $id end]} {
        fail "ID [format %.3e $current] A lies outside the sweep"
    }
    set k [lsearch -bisect -real $id $current]
    if {$k == [llength $id] - 1} {
        return [lindex $vgs end]
    }
    set next [expr {$k + 1}]
    set fraction [expr {log($current / [lindex $id $k]) / log([lindex $id $next] / [lindex $id $k])}]
    return [interpolate [lindex $vgs $k] [lindex $vgs $next] $fraction]
}

# SECOND METHOD
# Gauss-Newton on ln ID in the parameters ln IS, n and VT0, over the points
# whose level lies in the window. With q = sqrt(1 + if) - 1 the model gives
# d ln ID / dx = 2 / (q + 2) for x = (VGS - VT0) / (n phit). Saturation at
# |VDS| = 1.65 V leaves ir below 1e-20 of if, so ir is dropped.
#
# The window follows the fitted IS, and a point at its edge can flip in and
# out from one fit to the next. When a window comes back, the last fit runs
# on the points that the two windows share, which ends the cycle.

proc char::fit {sweep celsius width length seed} {
    variable fit_steps
    variable fit_points
    set phit [acm::thermal_voltage $celsius]
    set parameters [list [expr {log([dict get $seed is_na] * 1e-9)}] [dict get $seed n] [dict get $seed vt0_v]]
    set seen {}
    set window [fit_window $sweep [lindex $parameters 0]]
    for {set round 1} {$round <= $fit_steps} {incr round} {
        lappend seen $window
        set parameters [fit_fixed $sweep $window $parameters $phit]
        set next [fit_window $sweep [lindex $parameters 0]]
        if {$next eq $window} {
            break
        }
        if {$next in $seen} {
            set window [lmap k $next {expr {$k in $window ? $k : [continue]}}]
            if {[llength $window] < $fit_points} {
                fail "only [llength $window] points lie in both windows of a cycle"
            }
            set parameters [fit_fixed $sweep $window $parameters $phit]
            break
        }
        set window $next
    }
    if {$round > $fit_steps} {
        fail "the UICM fit's window did not settle in $fit_steps rounds"
    }
    lassign $parameters log_is n vt0
    set error [squares [dict get $sweep vgs] [dict get $sweep id] $window $log_is $n $vt0 $phit]
    set specific [expr {exp($log_is) * 1e9}]
    return [dict create n $n is_na $specific isq_na [expr {$specific * $length / $width}] \
        vt0_v $vt0 rms_pct [expr {100.0 * sqrt($error / [llength $window])}] \
        points [llength $window] rounds $round]
}

proc char::fit_window {sweep log_is} {
    variable fit_window
    variable fit_points
    lassign $fit_window lowest highest
    set specific [expr {exp($log_is)}]
    set window {}
    set k 0
    foreach current [dict get $sweep id] {
        set level [expr {$current / $specific}]
        if {$level >= $lowest && $level <= $highest} {
            lappend window $k
        }
        incr k
    }
    if {[llength $window] < $fit_points} {
        fail "only [llength $window] points lie between if = $lowest and $highest"
    }
    return $window
}

proc char::fit_fixed {sweep window parameters phit} {
    variable fit_steps
    set vgs [dict get $sweep vgs]
    set id [dict get $sweep id]
    lassign $parameters log_is n vt0
    for {set step 1} {$step <= $fit_steps} {incr step} {

        # Normal equations
        set normal [lrepeat 3 [lrepeat 3 0.0]]
        set gradient [lrepeat 3 0.0]
        foreach k $window {
            set x [expr {([lindex $vgs $k] - $vt0) / ($n * $phit)}]
            set level [acm::level $x]
            set q [expr {sqrt(1.0 + $level) - 1.0}]
            set slope [expr {2.0 / ($q + 2.0)}]
            set row [list 1.0 [expr {-$slope * $x / $n}] [expr {-$slope / ($n * $phit)}]]
            set residual [expr {$log_is + log($level) - log([lindex $id $k])}]
            for {set i 0} {$i < 3} {incr i} {
                lset gradient $i [expr {[lindex $gradient $i] + [lindex $row $i] * $residual}]
                for {set j 0} {$j < 3} {incr j} {
                    lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $row $i] * [lindex $row $j]}]
                }
            }
        }
        set change [solve $normal [lmap value $gradient {expr {-$value}}]]
        # Rounding in the squares sets a floor near 1e-10 on the steps
        if {[tcl::mathfunc::max {*}[lmap value $change {expr {abs($value)}}]] < 1e-8} {
            return [list $log_is $n $vt0]
        }

        # Halve the step until the squares no longer grow
        set error [squares $vgs $id $window $log_is $n $vt0 $phit]
        set scale 1.0
        for {set halving 0} {$halving < 30} {incr halving} {
            lassign [lmap value $change {expr {$scale * $value}}] d_log_is d_n d_vt0
            set trial [squares $vgs $id $window [expr {$log_is + $d_log_is}] [expr {$n + $d_n}] [expr {$vt0 + $d_vt0}] $phit]
            if {$trial <= $error} {
                break
            }
            set scale [expr {$scale / 2.0}]
        }
        if {$trial > $error} {
            fail "the UICM fit found no step that lowers its squares"
        }
        set log_is [expr {$log_is + $d_log_is}]
        set n [expr {$n + $d_n}]
        set vt0 [expr {$vt0 + $d_vt0}]
    }
    fail "the UICM fit did not converge in $fit_steps steps"
}

# A trial step that leaves the model's range counts as infinitely worse
proc char::squares {vgs id window log_is n vt0 phit} {
    if {$n <= 0} {
        return Inf
    }
    set sum 0.0
    foreach k $window {
        set x [expr {([lindex $vgs $k] - $vt0) / ($n * $phit)}]
        if {$x < -700} {
            return Inf
        }
        set level [acm::level $x]
        set sum [expr {$sum + ($log_is + log($level) - log([lindex $id $k])) ** 2}]
    }
    return $sum
}

# Gaussian elimination with partial pivoting
proc char::solve {matrix vector} {
    set size [llength $vector]
    for {set i 0} {$i < $size} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            fail "the fit's normal equations are singular"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# TABLES

proc char::row {device celsius first second} {
    return [list $device $celsius \
        [format %.4f [dict get $first n]] [format %.3f [dict get $first isq_na]] \
        [format %.4f [dict get $first vt0_v]] [format %.2f [dict get $first swing_mv_dec]] \
        [format %.4f [dict get $second n]] [format %.3f [dict get $second isq_na]] \
        [format %.4f [dict get $second vt0_v]]]
}

proc char::table_text {process rows} {
    variable width
    variable length
    variable drain
    variable stop
    variable step
    variable columns
    variable fit_window
    set lines [list \
        "# Generated by omeris char (lib/char.tcl) from the $::kit::name hv models, process $process." \
        "# Rerun it rather than edit. Each device is W $width um by L $length um, |VDS| $drain V," \
        "# source and bulk at 0 V, |VGS| from 0 to $stop V in [expr {round($step * 1000)}] mV steps." \
        "# n, isq_na and vt0_v come from gm/ID, the _fit columns from a least-squares" \
        "# UICM fit of ID over if = [join $fit_window { to }]. Isq is in nA, VT0 in V." \
        "set process $process" \
        "set columns [list $columns]" \
        "set rows \{"]
    foreach row $rows {
        lappend lines "    [list $row]"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc char::load_table {path} {
    variable columns
    variable models
    variable temperatures
    variable processes
    lassign [files::read_values $path "characterisation table" {process columns rows}] process names rows
    if {$process ni $processes} {
        fail "characterisation table $path is for process '$process', expected one of [join $processes {, }]"
    }
    if {[regexp {^char_(.*)\.tcl$} [file tail $path] -> named] && $named ne $process} {
        fail "characterisation table $path holds process '$process'"
    }
    if {$names ne $columns} {
        fail "characterisation table $path has columns '$names', expected '$columns'"
    }
    set table [dict create]
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            fail "characterisation table $path: row '$row' does not have [llength $columns] fields"
        }
        lassign $row device celsius
        if {![dict exists $models $device] || $celsius ni $temperatures} {
            fail "characterisation table $path: row '$row' names no known device and temperature"
        }
        if {[dict exists $table $device $celsius]} {
            fail "characterisation table $path has two rows for $device at $celsius C"
        }
        # Tcl reads NaN and Inf as doubles, and NaN is not below or equal
        # to zero, so only a finite number above zero passes.
        foreach name [lrange $columns 2 end] value [lrange $row 2 end] {
            if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
                fail "characterisation table $path: $name '$value' of $device at $celsius C is not a finite number above zero"
            }
            dict set table $device $celsius $name $value
        }
    }
    foreach device [dict keys $models] {
        foreach celsius $temperatures {
            if {![dict exists $table $device $celsius]} {
                fail "characterisation table $path has no row for $device at $celsius C"
            }
        }
    }
    return [dict create process $process devices $table]
}

# GEOMETRY TABLE

proc char::geometry_row {device w l first} {
    return [list $device $w $l [format %.4f [dict get $first n]] \
        [format %.3f [dict get $first isq_na]] [format %.4f [dict get $first vt0_v]]]
}

proc char::geometry_text {rows} {
    variable grid_process
    variable grid_celsius
    variable drain
    variable stop
    variable step
    variable geometry_columns
    set lines [list \
        "# Generated by omeris char (lib/char.tcl) from the $::kit::name hv models, process $grid_process at $grid_celsius C." \
        "# Rerun it rather than edit. Each unit is one finger at its own W and L, |VDS| $drain V," \
        "# source and bulk at 0 V, |VGS| from 0 to $stop V in [expr {round($step * 1000)}] mV steps." \
        "# n, isq_na and vt0_v come from gm/ID, with Isq = IS L / W. W and L are in um," \
        "# Isq in nA, VT0 in V." \
        "set columns [list $geometry_columns]" \
        "set rows \{"]
    foreach row $rows {
        lappend lines "    [list $row]"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc char::positive {value} {
    expr {[string is double -strict $value] && $value > 0 && $value < Inf}
}

# Entries are keyed by W and L as doubles, so 2 and 2.0 are one entry
proc char::load_geometry {path} {
    variable geometry_columns
    variable models
    lassign [files::read_values $path "geometry table" {columns rows}] names rows
    if {$names ne $geometry_columns} {
        fail "geometry table $path has columns '$names', expected '$geometry_columns'"
    }
    set table [dict create]
    foreach row $rows {
        if {[llength $row] != [llength $geometry_columns]} {
            fail "geometry table $path: row '$row' does not have [llength $geometry_columns] fields"
        }
        set device [lindex $row 0]
        if {![dict exists $models $device]} {
            fail "geometry table $path: row '$row' names no known device"
        }
        foreach name [lrange $geometry_columns 1 end] value [lrange $row 1 end] {
            if {![positive $value]} {
                fail "geometry table $path: $name '$value' in row '$row' is not a number above zero"
            }
        }
        lassign [lrange $row 1 end] w l n isq vt0
        set key [list [expr {double($w)}] [expr {double($l)}]]
        if {[dict exists $table $device units $key]} {
            fail "geometry table $path has two rows for $device at W $w um, L $l um"
        }
        dict set table $device units $key [dict create n $n isq_na $isq vt0_v $vt0]
    }

    # Every W at every L
    foreach device [dict keys $models] {
        if {![dict exists $table $device]} {
            fail "geometry table $path has no row for $device"
        }
        set keys [dict keys [dict get $table $device units]]
        set widths [lsort -real -unique [lmap key $keys {lindex $key 0}]]
        set lengths [lsort -real -unique [lmap key $keys {lindex $key 1}]]
        foreach l $lengths {
            foreach w $widths {
                if {![dict exists $table $device units [list $w $l]]} {
                    fail [format "geometry table %s has no row for %s at W %g um, L %g um" $path $device $w $l]
                }
            }
        }
        dict set table $device widths $widths
        dict set table $device lengths $lengths
    }
    return $table
}

# GEOMETRY FACTOR
# The factor is Isq of a unit over Isq of the 10 um by 10 um device at the
# same corner. Each is printed beside its value at tt and 27 C.

proc char::factors {extracted} {
    variable grid_process
    variable grid_celsius
    variable factor_corners
    variable width
    variable length
    set grid [corner $grid_process $grid_celsius]
    set lines [list "geometry factor, Isq of a unit over Isq of the 10 um by 10 um device at the same corner" \
        [format "%-8s %-5s %6s %6s %8s %8s %7s" corner device w_um l_um factor at_$grid diff]]
    foreach entry $factor_corners {
        set name [corner {*}$entry]
        foreach unit [factor_units] {
            lassign $unit label device w l
            set reference [lindex [unit $device $width $length] 0]
            set here [expr {[dict get $extracted $name $label isq_na] / [dict get $extracted $name $device isq_na]}]
            set there [expr {[dict get $extracted $grid $label isq_na] / [dict get $extracted $grid $reference isq_na]}]
            lappend lines [format "%-8s %-5s %6s %6s %8.4f %8.4f %+6.2f%%" \
                $name $device $w $l $here $there [expr {100.0 * ($here / $there - 1.0)}]]
        }
    }
    return $lines
}

# COMPARISON

proc char::difference {first second} {
    return [expr {abs($second / $first - 1.0)}]
}

proc char::compare {rows} {
    variable agreement
    set lines [list [format "%-8s %-5s %7s %7s %6s %9s %9s %6s %7s %7s" \
        corner device n n_fit diff isq_na fit_na diff vt0_v fit_v]]
    set misses {}
    set largest {0.0 {}}
    foreach entry $rows {
        lassign $entry name row
        lassign $row device celsius n isq vt0 swing n_fit isq_fit vt0_fit
        set n_diff [difference $n $n_fit]
        set isq_diff [difference $isq $isq_fit]
        lappend lines [format "%-8s %-5s %7.4f %7.4f %5.1f%% %9.3f %9.3f %5.1f%% %7.4f %7.4f" \
            $name $device $n $n_fit [expr {100 * $n_diff}] $isq $isq_fit [expr {100 * $isq_diff}] $vt0 $vt0_fit]
        foreach {what value} [list n $n_diff Isq $isq_diff] {
            if {$value > [lindex $largest 0]} {
                set largest [list $value "$what of $device at $name"]
            }
            if {$value > $agreement} {
                lappend misses "miss: $what of $device at $name differs by [format %.1f [expr {100 * $value}]] % between the methods"
            }
        }
    }
    lappend lines "largest difference: [format %.1f [expr {100 * [lindex $largest 0]}]] %, [lindex $largest 1]"
    return [concat $lines $misses]
}

# RUN

proc char::run {root args} {
    variable models
    variable signs
    variable processes
    variable grid_process
    variable grid_celsius
    variable grid_widths

    dict with args {}

    # Kit and simulator
    set kit_root [files::kit_root ${-kit}]
    set spiceinit [file join $kit_root libs.tech ngspice .spiceinit]
    set library [file join $kit_root libs.tech ngspice models cornerMOShv.lib]
    foreach needed [list $spiceinit $library] {
        if {![file exists $needed]} {
            fail "kit '${-kit}' has no [file tail $needed] ($needed)"
        }
    }
    set simulator [ngspice::simulator ${-ngspice}]

    set jobs [concat [table_jobs] [grid_jobs] [factor_jobs]]
    set workers [expr {min([ngspice::workers ${-workers}], [llength $jobs])}]
    set folders [ngspice::folders ${-rundir} $workers $spiceinit]

    set decks {}
    foreach job $jobs {
        lassign $job kind name process celsius units
        set corner [corner $process $celsius]
        lappend decks [list $name [deck $process $celsius $units] \
            [lmap unit $units {string cat ${corner}_[lindex $unit 0].txt}]]
    }
    set progress {{name status done total} {
        puts [format "char: %d of %d runs done, %s%s" $done $total $name [expr {$status eq "" ? "" : " failed"}]]
        flush stdout
    }}
    set started [clock milliseconds]
    set outcome [ngspice::schedule $decks $folders $simulator ${-kit} [list apply $progress]]
    set simulated [clock milliseconds]

    # Extraction per corner and unit
    set problems {}
    set table {}
    set extracted {}
    foreach job $jobs {
        lassign $job kind name process celsius units
        set corner [corner $process $celsius]
        lassign [dict get $outcome $name] folder status
        if {$status ne ""} {
            lappend problems "$name: $status (log in [file join $folder $name.log])"
            continue
        }
        foreach unit $units {
            lassign $unit label device w l
            set path [file join $folder ${corner}_$label.txt]
            if {[catch {
                set sweep [read_sweep $path [dict get $signs $device]]
                set first [extract $sweep $celsius $w $l]
                dict set extracted $corner $label $first
                if {$kind eq "table"} {
                    set second [fit $sweep $celsius $w $l $first]
                    dict lappend table $process [list $corner [row $device $celsius $first $second]]
                }
            } message]} {
                lappend problems "$corner $label: $message"
            }
        }
    }
    if {[llength $problems] > 0} {
        fail "characterisation failed, no table written:\n[join $problems \n]"
    }

    file mkdir ${-out}
    set files {}
    foreach process $processes {
        set rows [lsort -index 0 [lsort -index 1 -integer [lmap entry [dict get $table $process] {lindex $entry 1}]]]
        lappend files [file join ${-out} char_$process.tcl] [table_text $process $rows]
    }
    set grid [corner $grid_process $grid_celsius]
    set rows {}
    foreach device [dict keys $models] {
        foreach l [grid_lengths $device] {
            foreach w $grid_widths {
                set label [lindex [unit $device $w $l] 0]
                lappend rows [geometry_row $device $w $l [dict get $extracted $grid $label]]
            }
        }
    }
    lappend files [file join ${-out} char_geometry.tcl] [geometry_text $rows]
    files::write_file {*}$files

    set report [compare [concat {*}[lmap process $processes {dict get $table $process}]]]
    lappend report {*}[factors $extracted]
    set seconds [list [expr {($simulated - $started) / 1000.0}] [expr {([clock milliseconds] - $simulated) / 1000.0}]]
    lappend report [format "%d runs on %d %s, %.1f s of simulation and %.1f s of extraction" \
        [llength $jobs] $workers [expr {$workers == 1 ? "worker" : "workers"}] {*}$seconds]
    set prefix [file normalize $root]/
    foreach {path text} $files {
        set path [file normalize $path]
        if {[string first $prefix $path] == 0} {
            set path [string range $path [string length $prefix] end]
        }
        lappend report "wrote $path"
    }
    return [join $report \n]
}
