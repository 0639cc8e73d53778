source [file join [file dirname [info script]] acm.tcl]
source [file join [file dirname [info script]] char.tcl]
source [file join [file dirname [info script]] block.tcl]

namespace eval sbcs {
    variable temperature 27
    variable supply 3.3

    # DESIGN CENTRE
    variable defaults {
        -iref 4.8 -if2 3 -vs 75 -ifp 0.1 -ifx 0.01 -if4 0.005
        -scheme long -width {m12 3 m34 5 mx 10 mp 5}
    }

    # CIRCUIT
    # Drain, gate, source and bulk of each device, in the thesis's names.
    variable devices {
        M1  {n m12 VX   G12 VSS VSS}
        M2  {n m12 G12  G12 VX  VSS}
        M3  {n m34 VS9  G34 VSS VSS}
        M4  {n m34 G34  G34 VS9 VSS}
        M8  {n mx  PG   NG  VX  VSS}
        M9  {n mx  NG   NG  VS9 VSS}
        M7  {p mp  PG   PG  VDD VDD}
        M5  {p mp  G12  PG  VDD VDD}
        M6  {p mp  NG   PG  VDD VDD}
        M10 {p mp  G34  PG  VDD VDD}
        M11 {p mp  IREF PG  VDD VDD}
    }
    # START-UP CIRCUIT
    # Type, drain, gate, source, bulk, unit W and L in um, series units.
    # Six equal pMOS diodes, each in a well of its own, divide VDD, so BIAS
    # sits VDD/6 below VDD at every corner whatever their small current. MS7
    # has its source at PG, so it lifts KICK while PG sits near VDD. MS10
    # copies the core's current onto KICK, and MS8 and MS11 take KICK back to
    # VSS only once NG and G34 have caught up with that current. The large
    # gates on NG and G34 lag far behind PG at a low current, so KICK stays
    # high, and MS9 pulls PG down until they are charged. MS11 is kept weak
    # so that KICK turns on before the core's own pull on a held PG fades,
    # but it must still outrun MS10 at the on-state.
    variable starter {
        MS1  {p BIAS   BIAS   VDD    VDD    0.3 10 12}
        MS2  {p CHAIN1 CHAIN1 BIAS   BIAS   0.3 10 12}
        MS3  {p CHAIN2 CHAIN2 CHAIN1 CHAIN1 0.3 10 12}
        MS4  {p CHAIN3 CHAIN3 CHAIN2 CHAIN2 0.3 10 12}
        MS5  {p CHAIN4 CHAIN4 CHAIN3 CHAIN3 0.3 10 12}
        MS6  {p VSS    VSS    CHAIN4 CHAIN4 0.3 10 12}
        MS7  {p KICK   BIAS   PG     VDD    10  0.5 1}
        MS10 {p KICK   PG     VDD    VDD    0.3 10 8}
        MS8  {n KICK   NG     SENSE  VSS    2   10 1}
        MS11 {n SENSE  G34    VSS    VSS    0.4 8.75 2}
        MS9  {n PG     KICK   VSS    VSS    0.5 4  1}
    }
    variable starter_bias {BIAS CHAIN1 CHAIN2 CHAIN3 CHAIN4}

    variable groups {m12 m34 mx mp}
    variable schemes {long stack}
    variable variants {finger stack}
    variable ports {VDD VSS IREF}
    variable columns {device variant type s if w_um l_um series parallel unit_w_um unit_l_um}

    # THESIS CASES
    variable thesis_phit 0.0259
    variable thesis_if2 3
    variable thesis_iref 0.25
    variable thesis_isq {n 58.929 p 17.756}
    variable thesis_levels {ifp 0.1 ifx 0.01 if4 0.005}

    # Table 5.2 as printed, digits and exponents unchanged
    variable thesis_table {
        25 {if1 5.420  S1 3.50E-003 S2 1.40E-003 S3 1.00E+000 if3 0.013 S4 8.48E-001 SP 1.40E-001 SX 4.24E-001}
        50 {if1 10.150 S1 1.18E-03  S2 1.41E-03  S3 2.20E-01  if3 0.043 S4 8.40E-01  SP 1.40E-01  SX 4.24E-01}
        75 {if1 13.750 S1 7.89E-004 S2 1.41E-003 S3 1.00E-001 if3 0.089 S4 8.48E-001 SP 1.40E-001 SX 4.24E-001}
    }

    # The worked example of section 5.4 follows from 26 mV rather than the
    # 25.9 mV of equation 5.12, so the cases are solved at both
    variable thesis_phit_worked 0.026

    # SOLVER
    variable solve_steps 200
    variable solve_tolerance 1e-12
    variable mismatch_step 1e-4
}

proc sbcs::fail {message} {
    return -level 2 -code error -errorcode {OMERIS SBCS} $message
}

proc sbcs::positive {value what} {
    if {![string is double -strict $value] || $value <= 0} {
        fail "$what '$value' is not above zero"
    }
    return [expr {double($value)}]
}

proc sbcs::device_names {} {
    variable devices
    return [dict keys $devices]
}

proc sbcs::type_of {device} {
    variable devices
    return [lindex [dict get $devices $device] 0]
}

proc sbcs::group_of {device} {
    variable devices
    return [lindex [dict get $devices $device] 1]
}

# GEOMETRY

# Every unit is as long as the model allows, up to 10 um, because line
# sensitivity needs long nMOS. A form is long (one device, fingers in
# parallel), finger (two or more fingers of equal width at one L, for M3),
# stack (two or more series units) or pair (an even number of series units
# in one column each side, for M1 and M2).
proc sbcs::geometry {type ratio unit_width form} {
    set length_max [expr {$floorplan::length_max / 1000.0}]
    set grid $floorplan::grid
    set w [floorplan::nm $unit_width "unit W"]
    if {$w < $floorplan::width_min} {
        fail "unit W $unit_width um is below the hv model's [floorplan::um $floorplan::width_min] um"
    }
    if {$w > $floorplan::width_max} {
        fail "unit W $unit_width um is above the hv model's [floorplan::um $floorplan::width_max] um"
    }
    set width [expr {$w / 1000.0}]
    set ratio [positive $ratio "aspect ratio"]

    # Exact lengths are compared before rounding, so that a device just
    # past 10 um is refused rather than rounded into range.
    set single [expr {$width / $ratio}]
    switch -- $form {
        long {
            if {$single > $length_max * (1.0 + 1e-12)} {
                fail "S = [format %.5g $ratio] at unit W $unit_width um needs L [format %.4f $single] um, above the hv model's 10 um for one long device"
            }
            set series 1
        }
        finger {
            set series 1

            # Two fingers of the group's width may need more than 10 um, so the
            # fingers narrow until two fit at 10 um
            if {2.0 * $width / $ratio > $length_max * (1.0 + 1e-12)} {
                set w [expr {$grid * int(floor($ratio * $length_max * 1000.0 / (2 * $grid) + 1e-9))}]
                if {$w < $floorplan::width_min} {
                    fail "S = [format %.5g $ratio] leaves two fingers of W [floorplan::um $w] um at 10 um, below the hv model's [floorplan::um $floorplan::width_min] um"
                }
                set width [expr {$w / 1000.0}]
            }
        }
        stack {
            set series [expr {max(2, int(ceil($single / $length_max - 1e-12)))}]
        }
        pair {
            set series [expr {2 * max(1, int(ceil($single / (2 * $length_max) - 1e-12)))}]
        }
        default {
            fail "unknown device form '$form', expected long, finger, stack or pair"
        }
    }

    # M1 and M2 keep one column each side, with shorter units if need be
    set parallel [expr {max(1, int(floor($length_max * $series * $ratio / $width + 1e-12)))}]
    switch -- $form {
        pair { set parallel 1 }
        finger { set parallel [expr {max(2, $parallel)}] }
    }
    set exact [expr {$parallel * $width / ($series * $ratio)}]
    set length_min [expr {[dict get $floorplan::length_min $type] / 1000.0}]
    if {$exact < $length_min * (1.0 - 1e-12)} {
        fail "S = [format %.5g $ratio] at unit W $unit_width um needs units of L [format %.4f $exact] um, below the hv model's [format %g $length_min] um"
    }
    set unit_length [expr {$grid * round($exact * 1000.0 / $grid)}]

    set device [floorplan::device $type [floorplan::um [expr {$parallel * $w}]] \
        [floorplan::um [expr {$series * $unit_length}]] -series $series -parallel $parallel]
    set built [expr {double($parallel * $w) / ($series * $unit_length)}]
    return [dict create s $built w_um [floorplan::um [dict get $device width]] \
        l_um [floorplan::um [dict get $device length]] series $series parallel $parallel \
        unit_w_um [floorplan::um $w] unit_l_um [floorplan::um $unit_length]]
}

# MODEL

proc sbcs::model {table celsius} {
    foreach {key device column} {
        isq_n_na nmos isq_na isq_p_na pmos isq_na n_n nmos n n_p pmos n
        vt0_n_v nmos vt0_v vt0_p_v pmos vt0_v
    } {
        if {![dict exists $table devices $device $celsius $column]} {
            fail "characterisation table has no $column for $device at $celsius C"
        }
        dict set model $key [dict get $table devices $device $celsius $column]
    }
    dict set model process [dict get $table process]
    dict set model temperature $celsius
    dict set model phit_v [acm::thermal_voltage $celsius]
    return $model
}

# Pelgrom constants of the kit, in V um and um
proc sbcs::mismatch_constants {kit_root} {
    set path [file join $kit_root libs.tech ngspice models sg13g2_moshv_mismatch.lib]
    set text [files::read_text $path "mismatch library"]
    set constants [dict create]
    foreach {type device} {n nmos p pmos} {
        foreach {key parameter} {vt delvto_mm beta factuo_mm} {
            set name sg13g2_hv_${device}_$parameter
            if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $text -> value]
                    || ![string is double -strict $value] || $value <= 0} {
                fail "mismatch library $path has no readable $name"
            }
            dict set constants $type $key $value
        }
    }
    return $constants
}

# SIZING

proc sbcs::options {arguments} {
    variable defaults
    if {[llength $arguments] % 2 != 0} {
        fail "options come in pairs, got '$arguments'"
    }
    set options [dict merge $defaults {-kit {} -table {} -out {}}]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            fail "unknown option '$key', expected one of [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    return $options
}

proc sbcs::widths {value} {
    variable groups
    if {[string is double -strict $value]} {
        set widths [dict create]
        foreach group $groups {
            dict set widths $group $value
        }
        return $widths
    }
    if {![string is list $value] || [llength $value] % 2 != 0} {
        fail "unit W '$value' is neither one width nor pairs of group and width"
    }
    foreach group $groups {
        if {![dict exists $value $group]} {
            fail "unit W '$value' has no width for group $group"
        }
    }
    foreach group [dict keys $value] {
        if {$group ni $groups} {
            fail "unit W names group '$group', expected [join $groups {, }]"
        }
    }
    return $value
}

# The engine proper. Currents are in nA, voltages in V.
proc sbcs::size {model constants args} {
    variable schemes
    variable variants
    set options [options $args]
    set iref [positive [dict get $options -iref] "Iref"]
    set if2 [positive [dict get $options -if2] "if2"]
    set vs [expr {[positive [dict get $options -vs] "VS"] / 1000.0}]
    set ifp [positive [dict get $options -ifp] "ifP"]
    set ifx [positive [dict get $options -ifx] "ifX"]
    set if4 [positive [dict get $options -if4] "if4"]
    set scheme [dict get $options -scheme]
    if {$scheme ni $schemes} {
        fail "unknown stacking scheme '$scheme', expected long or stack"
    }
    set widths [widths [dict get $options -width]]
    set phit [dict get $model phit_v]
    set isq_n [dict get $model isq_n_na]
    set isq_p [dict get $model isq_p_na]

    # Self-cascode M1/M2, thesis equations 3.9 to 3.11
    set if1 [acm::level [expr {[acm::pinch_off $if2] + $vs / $phit}]]
    set ratio21 [expr {($if1 - $if2) / (2.0 * $if2)}]
    set s2 [expr {$iref / ($isq_n * $if2)}]
    set s1 [expr {$s2 / $ratio21}]

    # Self-cascode M3/M4 from the full relation, not equation 5.17
    set if3 [acm::level [expr {[acm::pinch_off $if4] + $vs / $phit}]]
    set ratio43 [expr {($if3 - $if4) / (2.0 * $if4)}]
    set s4 [expr {$iref / ($isq_n * $if4)}]
    set s3 [expr {$s4 / $ratio43}]

    # Mirrors and loop pair
    set sp [expr {$iref / ($isq_p * $ifp)}]
    set sx [expr {$iref / ($isq_n * $ifx)}]

    set targets [dict create M1 [list $s1 $if1] M2 [list $s2 $if2] \
        M3 [list $s3 $if3] M4 [list $s4 $if4] M8 [list $sx $ifx] M9 [list $sx $ifx]]
    foreach device {M7 M5 M6 M10 M11} {
        dict set targets $device [list $sp $ifp]
    }

    set rows {}
    foreach device [device_names] {
        lassign [dict get $targets $device] ratio level
        set forms [list both $scheme]
        switch -- $device {
            M1 - M2 { set forms {both pair} }
            M3 { set forms {finger finger stack stack} }
        }
        foreach {variant form} $forms {
            set shape [geometry [type_of $device] $ratio [dict get $widths [group_of $device]] $form]
            lappend rows [dict merge [dict create device $device variant $variant \
                type [type_of $device] target $ratio if $level] $shape]
        }
    }

    set sizing [dict create inputs [dict create iref_na $iref if2 $if2 \
        vs_mv [expr {$vs * 1000.0}] ifp $ifp ifx $ifx if4 $if4 scheme $scheme widths $widths] \
        model $model rows $rows]
    foreach variant $variants {
        set sizes [sizes $sizing $variant]
        set state [solve $model $sizes]
        dict set sizing predicted $variant [dict create iref_na [dict get $state iref] \
            vx_mv [expr {1000.0 * [dict get $state vx]}] vs9_mv [expr {1000.0 * [dict get $state vs9]}]]
        dict set sizing mismatch $variant [mismatch $model $sizes $constants]
        dict set sizing shorts $variant [shorts $model $sizes]
    }
    return $sizing
}

# Aspect ratio, area and unit counts of each device of one variant
proc sbcs::sizes {sizing variant} {
    set sizes [dict create]
    foreach row [dict get $sizing rows] {
        if {[dict get $row variant] in [list both $variant]} {
            dict set sizes [dict get $row device] [device_size $row]
        }
    }
    return $sizes
}

proc sbcs::device_size {row} {
    set w [dict get $row w_um]
    set l [dict get $row l_um]
    return [dict create s [expr {double($w) / $l}] area [expr {double($w) * $l}] \
        series [dict get $row series] parallel [dict get $row parallel]]
}

# FORWARD SOLUTION

# Operating point of the SBCS in the ACM with ideal output resistance.
# Offsets are threshold shifts in V and current-factor errors as fractions,
# per device. The loop current I8 is found by bisection in ln I8 on the
# ratio of M1's current to what the mirrors feed it, which must cross one
# between 1 fA and 1 mA.
proc sbcs::solve {model sizes {offsets {}}} {
    variable solve_steps
    variable solve_tolerance
    set phit [dict get $model phit_v]
    set n [dict get $model n_n]
    set np [dict get $model n_p]
    foreach device [device_names] {
        set isq [dict get $model [expr {[type_of $device] eq "n" ? "isq_n_na" : "isq_p_na"}]]
        set vt($device) 0.0
        set beta 0.0
        if {[dict exists $offsets $device]} {
            lassign [dict get $offsets $device] vt($device) beta
        }
        set is($device) [expr {$isq * [dict get $sizes $device s] * (1.0 + $beta)}]
        if {!($is($device) > 0)} {
            fail "$device has no positive specific current"
        }
    }

    set low [expr {log(1e-6)}]
    set high [expr {log(1e6)}]
    set residual_low [residual $low $phit $n $np is vt]
    set residual_high [residual $high $phit $n $np is vt]
    if {$residual_low <= 0 || $residual_high >= 0} {
        fail "the SBCS equations have no operating point between 1 fA and 1 mA"
    }
    for {set step 0} {$step < $solve_steps} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[residual $middle $phit $n $np is vt] > 0} {
            set low $middle
        } else {
            set high $middle
        }
        if {$high - $low < $solve_tolerance} {
            return [state [expr {0.5 * ($low + $high)}] $phit $n $np is vt $model]
        }
    }
    fail "the SBCS equations did not converge in $solve_steps steps"
}

proc sbcs::branch {log_current phit n np isName vtName} {
    upvar 1 $isName is $vtName vt
    set i8 [expr {exp($log_current)}]

    # pMOS mirrors from the diode M7
    set vpp [expr {$phit * [acm::pinch_off [expr {$i8 / $is(M7)}]] + $vt(M7) / $np}]
    foreach device {M5 M6 M10 M11} {
        set current($device) [expr {$is($device) * [acm::level [expr {($vpp - $vt($device) / $np) / $phit}]]}]
    }

    # M3/M4 give VS9
    set i10 $current(M10)
    set i6 $current(M6)
    set saturated [expr {$phit * [acm::pinch_off [expr {$i10 / $is(M4)}]] + ($vt(M4) - $vt(M3)) / $n}]
    set forward [expr {($i6 + $i10) / $is(M3) + [acm::level [expr {$saturated / $phit}]]}]
    set vp3 [expr {$phit * [acm::pinch_off $forward]}]
    set vs9 [expr {$vp3 - $saturated}]

    # M9 and M8 give VX
    set vpx [expr {$vs9 + $phit * [acm::pinch_off [expr {$i6 / $is(M9)}]] + $vt(M9) / $n}]
    set vx [expr {$vpx - $vt(M8) / $n - $phit * [acm::pinch_off [expr {$i8 / $is(M8)}]]}]

    # M2 sets the common pinch-off voltage, M1 must carry both branches
    set i5 $current(M5)
    set vp12 [expr {$vx + $phit * [acm::pinch_off [expr {$i5 / $is(M2)}]] + $vt(M2) / $n}]
    set vp1 [expr {$vp12 - $vt(M1) / $n}]
    set i1 [expr {$is(M1) * ([acm::level [expr {$vp1 / $phit}]] - [acm::level [expr {($vp1 - $vx) / $phit}]])}]

    return [dict create i8 $i8 i5 $i5 i6 $i6 i10 $i10 iref $current(M11) i1 $i1 \
        vx $vx vs9 $vs9 vpp $vpp vp12 $vp12 vp34 [expr {$vp3 + $vt(M3) / $n}] vpx $vpx]
}

proc sbcs::residual {log_current phit n np isName vtName} {
    upvar 1 $isName is $vtName vt
    if {[catch {branch $log_current $phit $n $np is vt} point]} {
        fail "the SBCS equations fail at I8 = [format %.3g [expr {exp($log_current)}]] nA: $point"
    }
    return [expr {log([dict get $point i1] / ([dict get $point i5] + [dict get $point i8]))}]
}

proc sbcs::state {log_current phit n np isName vtName model} {
    upvar 1 $isName is $vtName vt
    set point [branch $log_current $phit $n $np is vt]
    set vt0n [dict get $model vt0_n_v]
    set vt0p [dict get $model vt0_p_v]
    dict set point nodes [dict create \
        VX [dict get $point vx] VS9 [dict get $point vs9] \
        G12 [expr {$vt0n + $n * [dict get $point vp12]}] \
        G34 [expr {$vt0n + $n * [dict get $point vp34]}] \
        NG [expr {$vt0n + $n * [dict get $point vpx]}] \
        PG_DROP [expr {$vt0p + $np * [dict get $point vpp]}]]
    return $point
}

# MISMATCH

# Sigma over mean of Iref from the kit's Pelgrom constants. Each composite
# device counts with its whole gate area, which is what averaging over its
# units gives, and the sensitivities come from the forward solution.
proc sbcs::mismatch {model sizes constants} {
    variable mismatch_step
    set total 0.0
    set parts [dict create]
    foreach device [device_names] {
        set area [dict get $sizes $device area]
        set type [type_of $device]
        set sigma_vt [expr {[dict get $constants $type vt] / sqrt($area)}]
        set sigma_beta [expr {[dict get $constants $type beta] / sqrt($area)}]
        set sum 0.0
        foreach {index sigma} [list 0 $sigma_vt 1 $sigma_beta] {
            set change [list 0.0 0.0]
            lset change $index $mismatch_step
            set up [dict get [solve $model $sizes [dict create $device $change]] iref]
            lset change $index -$mismatch_step
            set down [dict get [solve $model $sizes [dict create $device $change]] iref]
            set slope [expr {log($up / $down) / (2.0 * $mismatch_step)}]
            set sum [expr {$sum + pow($slope * $sigma, 2)}]
        }
        dict set parts $device [expr {100.0 * sqrt($sum)}]
        set total [expr {$total + $sum}]
    }
    return [dict create sigma_mean_pct [expr {100.0 * sqrt($total)}] devices $parts]
}

# SHORTED UNITS

# Predicted Iref change when one unit of one column of a stacked device is
# shorted, so that the column keeps series - 1 units
proc sbcs::shorts {model sizes} {
    set nominal [dict get [solve $model $sizes] iref]
    set result [dict create]
    foreach device [device_names] {
        set series [dict get $sizes $device series]
        set parallel [dict get $sizes $device parallel]
        if {$series < 2} {
            continue
        }
        set scale [expr {($parallel - 1 + double($series) / ($series - 1)) / $parallel}]
        set shorted [dict replace $sizes $device [dict replace [dict get $sizes $device] \
            s [expr {[dict get $sizes $device s] * $scale}]]]
        if {[catch {dict get [solve $model $shorted] iref} current]} {
            dict set result $device none
        } else {
            dict set result $device [expr {100.0 * ($current / $nominal - 1.0)}]
        }
    }
    return $result
}

proc sbcs::largest_short {shorts} {
    set best {}
    set size -1.0
    dict for {device change} $shorts {
        set magnitude [expr {$change eq "none" ? Inf : abs($change)}]
        if {$magnitude > $size} {
            set best $device
            set size $magnitude
        }
    }
    return $best
}

# Predicted changes of one variant as the sizing file records them, in %,
# or none where the forward solution was lost
proc sbcs::recorded_shorts {path variant} {
    lassign [files::read_values $path sizing predicted] predicted
    if {![dict exists $predicted $variant shorts_pct]} {
        fail "sizing $path has no shorts_pct for variant $variant"
    }
    set shorts [dict get $predicted $variant shorts_pct]
    if {![string is list $shorts] || [llength $shorts] % 2 != 0} {
        fail "sizing $path: shorts_pct '$shorts' of variant $variant is not pairs of device and change"
    }
    set seen {}
    foreach {device change} $shorts {
        if {$device ni [device_names]} {
            fail "sizing $path: shorts_pct of variant $variant names '$device', which the circuit does not have"
        }
        if {$device in $seen} {
            fail "sizing $path: shorts_pct of variant $variant names $device twice"
        }
        if {$change ne "none" && ![string is double -strict $change]} {
            fail "sizing $path: shorts_pct of variant $variant gives $device a change of '$change'"
        }
        lappend seen $device
    }
    return $shorts
}

# SIZING FILE

proc sbcs::number {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    return [format %.6g $value]
}

proc sbcs::sizing_text {sizing source command {note {}}} {
    variable columns
    variable variants
    set lines [list \
        "# Generated by omeris size (lib/sbcs.tcl) from $source." \
        "# Rerun it rather than edit. Aspect ratios are those built on the 5 nm grid," \
        "# levels are the engine's targets, lengths are in um."]
    if {$note ne ""} {
        lappend lines "#" {*}[lmap line [wrap $note 74] {string cat "# " $line}]
    }
    lappend lines \
        "set command [list $command]" \
        "set inputs [list [dict get $sizing inputs]]" \
        "set model [list [dict map {key value} [dict get $sizing model] {number $value}]]" \
        "set columns [list $columns]" \
        "set devices \{"
    foreach row [dict get $sizing rows] {
        set fields {}
        foreach column $columns {
            set value [dict get $row $column]
            lappend fields [expr {$column in {s if} ? [number $value] : $value}]
        }
        lappend lines "    [list $fields]"
    }
    lappend lines "\}" "set predicted \{"
    foreach variant $variants {
        set predicted [dict get $sizing predicted $variant]
        dict set predicted sigma_mean_pct [dict get $sizing mismatch $variant sigma_mean_pct]
        dict set predicted shorts_pct [dict map {device change} [dict get $sizing shorts $variant] {
            expr {$change eq "none" ? $change : [format %.1f $change]}
        }]
        set predicted [dict map {key value} $predicted {
            expr {$key eq "shorts_pct" ? $value : [number $value]}
        }]
        lappend lines "    $variant [list $predicted]"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc sbcs::wrap {text width} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    return $lines
}

# One row of a file as a dict of its columns
proc sbcs::record {where what columns fields} {
    if {[llength $fields] != [llength $columns]} {
        fail "$where: $what '$fields' does not have [llength $columns] fields"
    }
    set row [dict create]
    foreach column $columns value $fields {
        dict set row $column $value
    }
    return $row
}

proc sbcs::load_sizing {path} {
    variable columns
    variable variants
    lassign [files::read_values $path sizing {model columns devices}] model names rows
    if {$names ne $columns} {
        fail "sizing $path has columns '$names', expected '$columns'"
    }
    foreach key {phit_v isq_n_na isq_p_na n_n n_p vt0_n_v vt0_p_v} {
        if {![dict exists $model $key]} {
            fail "sizing $path has no model value $key"
        }
        positive [dict get $model $key] "sizing model value $key"
    }

    set table [dict create]
    foreach fields $rows {
        set row [record "sizing $path" row $columns $fields]
        dict with row {}
        if {$device ni [device_names] || $variant ni [list both {*}$variants]} {
            fail "sizing $path: row '$fields' names no known device and variant"
        }
        if {$type ne [type_of $device]} {
            fail "sizing $path: $device is type '$type', the circuit has [type_of $device]"
        }
        foreach name {s if w_um l_um unit_w_um unit_l_um} {
            positive [dict get $row $name] "sizing $path: $device $name"
        }
        if {[catch {floorplan::device $type $w_um $l_um -series $series -parallel $parallel} shape]} {
            fail "sizing $path: $device: $shape"
        }
        if {[floorplan::nm $unit_w_um "unit W"] != [dict get $shape unit_width]
                || [floorplan::nm $unit_l_um "unit L"] != [dict get $shape unit_length]} {
            fail "sizing $path: $device units $unit_w_um by $unit_l_um um do not make $w_um by $l_um um in $series by $parallel"
        }
        if {abs($s * $l_um / $w_um - 1.0) > 1e-5} {
            fail "sizing $path: $device aspect ratio $s is not W / L = $w_um / $l_um"
        }
        foreach name [expr {$variant eq "both" ? $variants : [list $variant]}] {
            if {$device eq "M3"} {
                m3_form "sizing $path" $name $series $parallel
            }
            if {[dict exists $table $name $device]} {
                fail "sizing $path has two rows for $device in variant $name"
            }
            dict set table $name $device $row
        }
    }
    foreach variant $variants {
        foreach device [device_names] {
            if {![dict exists $table $variant $device]} {
                fail "sizing $path has no row for $device in variant $variant"
            }
        }
    }
    return [dict create model $model devices $table]
}

# M3 of the finger variant is two or more fingers at one L, and of the
# stack variant two or more series units, so that the two differ
proc sbcs::m3_form {where variant series parallel} {
    if {$variant eq "finger" && ($series != 1 || $parallel < 2)} {
        fail "$where: M3 of the finger variant is $parallel in parallel by $series in series, it needs two or more fingers at one L"
    }
    if {$variant eq "stack" && $series < 2} {
        fail "$where: M3 of the stack variant has $series series unit, it needs two or more"
    }
}

proc sbcs::built_sizes {loaded variant} {
    return [dict map {device row} [dict get $loaded devices $variant] {device_size $row}]
}

# COMMANDS

proc sbcs::shown {root path} {
    set root [file normalize $root]
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc sbcs::run_size {root args} {
    return [write_sizing $root [options $args]]
}

# The command recorded in the file is the one given, or else the design
# options written out in full
proc sbcs::write_sizing {root options {note {}} {command {}}} {
    variable temperature
    variable defaults
    set table [char::load_table [dict get $options -table]]
    set model [model $table $temperature]
    set constants [mismatch_constants [files::kit_root [dict get $options -kit]]]
    set sizing [size $model $constants {*}[dict filter $options key {*}[dict keys $defaults]]]

    set out [dict get $options -out]
    set source [shown $root [dict get $options -table]]
    if {$command eq ""} {
        set command [list omeris size]
        foreach key [dict keys $defaults] {
            lappend command $key [dict get $options $key]
        }
    }
    file mkdir [file dirname $out]
    files::write_file $out [sizing_text $sizing "$source at $temperature C" $command $note]
    return [size_report $sizing [shown $root $out]]
}

proc sbcs::size_report {sizing out} {
    variable variants
    set model [dict get $sizing model]
    set inputs [dict get $sizing inputs]
    set lines [list [format "Sizing for Iref %s nA at %s and %s C (Isq %s nA nMOS, %s nA pMOS), written to %s" \
        [dict get $inputs iref_na] [dict get $model process] [dict get $model temperature] \
        [dict get $model isq_n_na] [dict get $model isq_p_na] $out] ""]
    lappend lines [format "%-6s %-7s %-11s %-9s %-8s %-8s %-8s %-6s %s" \
        device variant S if "W um" "L um" parallel series "unit W x L um"]
    foreach row [dict get $sizing rows] {
        dict with row {}
        lappend lines [format "%-6s %-7s %-11s %-9s %-8s %-8s %-8s %-6s %s x %s" \
            $device $variant [number $s] [format %.4g $if] $w_um $l_um $parallel $series $unit_w_um $unit_l_um]
    }
    lappend lines "" [format "%-8s %-14s %-8s %-8s %-14s %s" variant "Iref nA (ACM)" "VX mV" "VS9 mV" "sigma/mean %" "largest short"]
    foreach variant $variants {
        set predicted [dict get $sizing predicted $variant]
        set shorts [dict get $sizing shorts $variant]
        set largest [largest_short $shorts]
        set change [expr {$largest eq "" ? "none" : [format "%s %+.1f %%" $largest [dict get $shorts $largest]]}]
        lappend lines [format "%-8s %-14.4f %-8.2f %-8.2f %-14.2f %s" $variant \
            [dict get $predicted iref_na] [dict get $predicted vx_mv] [dict get $predicted vs9_mv] \
            [dict get $sizing mismatch $variant sigma_mean_pct] $change]
    }
    lappend lines "" [format "%-6s %-22s %-22s" device "sigma/mean % (finger stack)" "short Iref % (finger stack)"]
    foreach device [device_names] {
        set cells {}
        foreach what {mismatch shorts} {
            set pair {}
            foreach variant $variants {
                if {$what eq "mismatch"} {
                    lappend pair [format %.2f [dict get $sizing mismatch $variant devices $device]]
                } elseif {![dict exists $sizing shorts $variant $device]} {
                    lappend pair -
                } elseif {[set change [dict get $sizing shorts $variant $device]] eq "none"} {
                    lappend pair none
                } else {
                    lappend pair [format %+.1f $change]
                }
            }
            lappend cells [join $pair " "]
        }
        lappend lines [format "%-6s %-27s %s" $device {*}$cells]
    }
    return [join $lines \n]
}

# The three cases of the thesis's section 5.4, with its Isq of the
# 0.5 um process and its Iref of 250 pA
proc sbcs::run_thesis {} {
    variable thesis_phit
    variable thesis_phit_worked
    variable thesis_if2
    variable thesis_iref
    variable thesis_isq
    variable thesis_levels
    variable thesis_table
    set rows {
        if1 if1 {VS of if1} vs_mv S1 {ratios M1} S2 {ratios M2} S3 {ratios M3} {S3 eq 5.17} {weak S3}
        if3 if3 {if3 eq 5.18} {weak if3} S4 {ratios M4} SP {ratios MP} SX {ratios MX}
    }
    set table [dict map {vs printed} $thesis_table {dict merge [list VS $vs] $printed}]
    set lines [list \
        [format "Thesis cases beside Table 5.2, Iref %g pA, Isq %s nA nMOS and %s nA pMOS" \
            [expr {$thesis_iref * 1000}] [dict get $thesis_isq n] [dict get $thesis_isq p]] \
        [format "if2 = %s, if4 = %s, ifP = %s, ifX = %s, N = J = K = 1" $thesis_if2 \
            [dict get $thesis_levels if4] [dict get $thesis_levels ifp] [dict get $thesis_levels ifx]] \
        "S3 and if3 from the full self-cascode relation, S3 eq 5.17 and if3 eq 5.18 from the weak-inversion form" \
        "VS of if1 is the VS at which the self-cascode relation gives the thesis's if1"]

    foreach {phit source} [list $thesis_phit " (equation 5.12 at 300 K)" $thesis_phit_worked ""] {
        lappend lines "" [format "phit = %.1f mV%s" [expr {$phit * 1000}] $source]
        set header [format %-12s "VS mV"]
        set columns [format %-12s ""]
        set cases {}
        dict for {vs printed} $table {
            append header [format %-32s $vs]
            append columns [format "%-11s%-10s%-11s" ours thesis difference]
            dict set cases $vs [thesis_case $vs $phit]
            dict set cases $vs vs_mv [expr {1000.0 * $phit * \
                ([acm::pinch_off [dict get $printed if1]] - [acm::pinch_off $thesis_if2])}]
        }
        lappend lines [string trimright $header] [string trimright $columns]
        foreach {row key} $rows {
            set line [format %-12s $row]
            dict for {vs printed} $table {
                set ours [dict get $cases $vs {*}$key]
                set theirs [dict get $printed [lindex $row 0]]
                append line [format "%-11s%-10s%-11s" [format %#.5g $ours] $theirs \
                    [format "%+.1f %%" [expr {100.0 * ($ours / $theirs - 1.0)}]]]
            }
            lappend lines [string trimright $line]
        }
    }
    return [join $lines \n]
}

# weak holds S3 and if3 from equations 5.17 and 5.18, which take M3 and M4
# as deep in weak inversion
proc sbcs::thesis_case {vs {phit {}}} {
    variable thesis_phit
    variable thesis_if2
    variable thesis_iref
    variable thesis_isq
    variable thesis_levels
    if {$phit eq ""} {
        set phit $thesis_phit
    }
    set x [expr {$vs / 1000.0 / $phit}]
    set if2 $thesis_if2
    set if4 [dict get $thesis_levels if4]
    set if1 [acm::level [expr {[acm::pinch_off $if2] + $x}]]
    set if3 [acm::level [expr {[acm::pinch_off $if4] + $x}]]
    set isq [dict get $thesis_isq n]
    set s2 [expr {$thesis_iref / ($isq * $if2)}]
    set s1 [expr {2.0 * $thesis_iref / ($isq * ($if1 - $if2))}]
    set s4 [expr {$thesis_iref / ($isq * $if4)}]
    set s3 [expr {2.0 * $thesis_iref / ($isq * ($if3 - $if4))}]
    set sp [expr {$thesis_iref / ([dict get $thesis_isq p] * [dict get $thesis_levels ifp])}]
    set sx [expr {$thesis_iref / ($isq * [dict get $thesis_levels ifx])}]

    # Equations 5.17 and 5.18 with J = N = 1
    set weak_ratio [expr {(exp($x) - 1.0) / 2.0}]
    set weak [dict create S3 [expr {$s4 / $weak_ratio}] if3 [expr {$if4 * (1.0 + 2.0 * $weak_ratio)}]]

    return [dict create if1 $if1 if3 $if3 \
        ratios [dict create M1 $s1 M2 $s2 M3 $s3 M4 $s4 MP $sp MX $sx] weak $weak]
}

source [file join [file dirname [info script]] sbcs_netlist.tcl]
source [file join [file dirname [info script]] sbcs_layout.tcl]
