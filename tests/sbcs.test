source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib sbcs.tcl]

set sizing_scratch [file join $root build tests sbcs]
file delete -force $sizing_scratch
file mkdir $sizing_scratch
set committed [file join $root design sbcs sizing.tcl]

# Tests of the engine's structure read the fixed sizing of the first design
# centre, with its twenty-unit M1 and one-unit M4, so that a new committed
# sizing does not change what they check
set centre [file join $cases sizing_centre.tcl]

proc tt_model {} {
    sbcs::model [char::load_table [file join $::cases char_tt.tcl]] 27
}

proc kit_constants {} {
    sbcs::mismatch_constants [files::kit_root ihp-sg13g2]
}

proc slow_table {} {
    char::load_table [file join $::cases char_ss.tcl]
}

# Sizes with the engine and reads the result back through the sizing file
proc sized {name args} {
    set sizing [sbcs::size [tt_model] [kit_constants] {*}$args]
    set path [file join $::sizing_scratch $name.tcl]
    files::write_file $path [sbcs::sizing_text $sizing test "omeris size $args"]
    return [sbcs::load_sizing $path]
}

# NGSPICE

# Runs one deck in its own folder and returns what ngspice printed
proc ngspice_output {name deck} {
    set folder [file join $::sizing_scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join [files::kit_root ihp-sg13g2] libs.tech ngspice .spiceinit] $folder
    files::write_file [file join $folder deck.cir] $deck
    exec env -C $folder PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.cir 2>@1
}

# The "name = value" lines that the deck prints, failing on a missing or
# garbled figure
proc simulate {name deck figures} {
    set output [ngspice_output $name $deck]
    set values [dict create]
    foreach figure $figures {
        if {![regexp -line "^$figure = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            error "$name: ngspice printed no $figure"
        }
        dict set values $figure $value
    }
    return $values
}

proc self_cascode_deck {loaded variant iref} {
    set lines [list "* M3 and M4 self-cascode fed by the M10 and M6 currents" \
        ".lib cornerMOShv.lib mos_tt" ".temp 27" ".option abstol=1e-16 reltol=1e-5" \
        "VSS VSS 0 0" "I10 0 G34 ${iref}n" "I6 0 VS9 ${iref}n"]
    foreach device {M3 M4} {
        lappend lines {*}[sbcs::device_lines $loaded $variant $device]
    }
    lappend lines ".control" "op" "let vs9_mv = v(VS9) * 1000" "print vs9_mv" ".endc" ".end"
    return [join $lines \n]\n
}

# The nodeset file holds the on-state guesses, and the fallback of ngspice
# to a short transient is off so that a failed solution fails
proc sbcs_deck {netlist nodeset {process tt} {celsius 27}} {
    return [join [list "* sbcs at $process, $celsius C and 3.3 V from the on-state guesses" \
        ".lib cornerMOShv.lib mos_$process" ".include $netlist" ".include $nodeset" \
        ".temp $celsius" ".option abstol=1e-16 reltol=1e-5 gmin=1e-15" \
        "VDD VDD 0 3.3" "xsbcs VDD 0 IREF sbcs" "VLOAD IREF LOAD 0" \
        "XLOAD LOAD LOAD 0 0 sg13_hv_nmos w=10u l=10u ng=1" \
        ".control" "optran 1 1 0 0 1u 0" "op" "let iref_na = i(VLOAD) * 1e9" "let supply_na = -i(VDD) * 1e9" \
        "let vx_mv = v(xsbcs.vx) * 1000" "let vs9_mv = v(xsbcs.vs9) * 1000" \
        "print iref_na supply_na vx_mv vs9_mv" ".endc" ".end"] \n]\n
}

# GEOMETRY

test sbcs-geometry-1 {one long device needing L just above 10 um is refused, 10 um is built} -body {
    list [lindex [refusal {sbcs::geometry n [expr {1.0 / 10.001}] 1 long}] 1] \
        [dict get [sbcs::geometry n 0.1 1 long] l_um] [dict get [sbcs::geometry n 0.1 1 long] series]
} -result {{S = 0.09999 at unit W 1 um needs L 10.0010 um, above the hv model's 10 um for one long device} 10 1}

test sbcs-geometry-2 {a unit W just below 0.3 um or just above 10 um is refused} -body {
    list [lindex [refusal {sbcs::geometry n 0.1 0.295 long}] 1] \
        [lindex [refusal {sbcs::geometry p 1 10.005 long}] 1] \
        [dict get [sbcs::geometry n 0.1 0.3 long] unit_w_um]
} -result {{unit W 0.295 um is below the hv model's 0.3 um} {unit W 10.005 um is above the hv model's 10 um} 0.3}

test sbcs-geometry-3 {a pair gets an even series count, a stack the least above 10 um per unit} -body {
    lmap form {pair stack} {
        set shape [sbcs::geometry n [expr {1.0 / 20.5}] 1 $form]
        list [dict get $shape series] [dict get $shape unit_l_um]
    }
} -result {{4 5.125} {3 6.835}}

test sbcs-geometry-6 {a pair keeps one column with shorter units, and refuses units just below 0.45 um} -body {
    set shape [sbcs::geometry n 0.06 0.3 pair]
    list [dict get $shape parallel] [dict get $shape series] [dict get $shape unit_l_um] \
        [lindex [refusal {sbcs::geometry n [expr {0.3 / 0.899}] 0.3 pair}] 1] \
        [dict get [sbcs::geometry n [expr {0.3 / 0.9}] 0.3 pair] unit_l_um]
} -result {1 2 2.5 {S = 0.3337 at unit W 0.3 um needs units of L 0.4495 um, below the hv model's 0.45 um} 0.45}

test sbcs-geometry-4 {units are as long as 10 um allows, with fingers in parallel} -body {
    set shape [sbcs::geometry n 2.5 5 long]
    list [dict get $shape parallel] [dict get $shape unit_l_um] [format %.4f [dict get $shape s]]
} -result {5 10 2.5000}

test sbcs-geometry-5 {an unknown form, a unit W off the grid or a zero aspect ratio is refused} -body {
    list [lindex [refusal {sbcs::geometry n 1 1 spiral}] 1] \
        [lindex [refusal {sbcs::geometry n 1 0.3001 long}] 1] \
        [lindex [refusal {sbcs::geometry n 0 1 long}] 1]
} -result {{unknown device form 'spiral', expected long, finger, stack or pair} {unit W 0.3001 um is not on the 5 nm grid} {aspect ratio '0' is not above zero}}

# ENGINE INPUTS

test sbcs-inputs-1 {if2 at or below zero, and other levels that are not above zero, are refused} -body {
    set model [tt_model]
    set constants [kit_constants]
    lmap option {{-if2 0} {-if2 -1} {-vs 0} {-iref -4.8} {-if4 abc} {-ifx {}}} {
        lindex [refusal [list sbcs::size $model $constants {*}$option]] 1
    }
} -result {{if2 '0' is not above zero} {if2 '-1' is not above zero} {VS '0' is not above zero} {Iref '-4.8' is not above zero} {if4 'abc' is not above zero} {ifX '' is not above zero}}

test sbcs-inputs-2 {a wrong scheme, a width list without a group or with an unknown group is refused} -body {
    set model [tt_model]
    set constants [kit_constants]
    lmap option {{-scheme spiral} {-width {m12 3 m34 5 mx 10}} {-width {m12 3 m34 5 mx 10 mp 5 m56 5}} {-depth 3}} {
        lindex [refusal [list sbcs::size $model $constants {*}$option]] 1
    }
} -result {{unknown stacking scheme 'spiral', expected long or stack} {unit W 'm12 3 m34 5 mx 10' has no width for group mp} {unit W names group 'm56', expected m12, m34, mx, mp} {unknown option '-depth', expected one of -iref, -if2, -vs, -ifp, -ifx, -if4, -scheme, -width, -kit, -table, -out}}

test sbcs-inputs-3 {an ifX whose MX needs L just above 10 um as one long device is refused, 10 um is built} -body {
    set model [tt_model]
    set constants [kit_constants]
    set isq [dict get $model isq_n_na]
    set past [expr {10.001 * 4.8 / ($isq * 10)}]
    set edge [expr {10.0 * 4.8 / ($isq * 10)}]
    set sizing [sbcs::size $model $constants -ifx $edge]
    list [string match {*needs L 10.0010 um, above*} [lindex [refusal {sbcs::size $model $constants -ifx $past}] 1]] \
        [lmap row [dict get $sizing rows] {
            if {[dict get $row device] ne "M8"} continue
            list [dict get $row l_um] [dict get $row parallel]
        }]
} -result {1 {{10 1}}}

test sbcs-inputs-4 {the same device is accepted as a stack of two units of 5 um} -body {
    set model [tt_model]
    set past [expr {10.001 * 4.8 / ([dict get $model isq_n_na] * 10)}]
    set sizing [sbcs::size $model [kit_constants] -ifx $past -scheme stack]
    lmap row [dict get $sizing rows] {
        if {[dict get $row device] ne "M8"} continue
        list [dict get $row series] [dict get $row unit_l_um]
    }
} -result {{2 5}}

test sbcs-inputs-5 {a garbled table, the kit nokit or a unit W below range stops omeris size} -body {
    set out [file join $::sizing_scratch refused.tcl]
    list [command size -table [file join $::cases table_garbled.tcl] -out $out] \
        [command size -kit nokit -out $out] \
        [command size -width 0.295 -out $out] \
        [file exists $out]
} -match glob -result {{1 {omeris size: characterisation table * does not read: *}} {1 {omeris size: kit 'nokit' is not installed under PDK_ROOT*}} {1 {omeris size: unit W 0.295 um is below the hv model's 0.3 um}} 0}

# HAND CALCULATION

# VS = 75 mV, phit = 25.9 mV, if2 = 3, N = 1, Iref 250 pA, Isq 58.929 nA.
# pinch_off(3) = 2 - 2 + ln 1 = 0, so sqrt(1 + if1) = s solves
# s - 2 + ln(s - 1) = 75 / 25.9 = 2.89575. Newton from s = 3 gives
# s = 3.84884 and if1 = s^2 - 1 = 13.8136.
# S2 = 0.25 / (58.929 x 3) = 1.41413e-3
# S1 = 2 x 0.25 / (58.929 x (13.8136 - 3)) = 7.84642e-4, so S2/S1 = 1.80226
test sbcs-hand-1 {S1 and S2 of the 75 mV thesis case against a hand calculation} -body {
    set case [sbcs::thesis_case 75]
    set ratios [dict get $case ratios]
    list [near [dict get $case if1] 13.8136 1e-5] \
        [near [dict get $ratios M2] 1.41413e-3 1e-5] \
        [near [dict get $ratios M1] 7.84642e-4 1e-5] \
        [near [expr {[dict get $ratios M2] / [dict get $ratios M1]}] 1.80226 1e-5]
} -result {1 1 1 1}

# THESIS CASES

# sympy's nsolve solves VS / phit = F(if1) - F(if2) and F(if3) - F(if4)
# apart from acm::level, and tests/acm_sympy.py --thesis prints one line
# of VS, if1 and if3 per case
proc sympy_output {{python {}}} {
    if {$python eq ""} {
        set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    }
    exec $python [file join $::root tests acm_sympy.py] --thesis 2>@1
}

proc sympy_levels {text} {
    set levels [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ni {25 50 75}} {
            continue
        }
        lassign $fields vs if1 if3
        if {[llength $fields] != 3 || ![string is double -strict $if1] || ![string is double -strict $if3]} {
            error "sympy printed '$line' where 'VS if1 if3' was expected"
        }
        if {[dict exists $levels $vs]} {
            error "sympy printed VS = $vs mV twice"
        }
        dict set levels $vs [dict create if1 $if1 if3 $if3]
    }
    foreach vs {25 50 75} {
        if {![dict exists $levels $vs]} {
            error "sympy printed no levels for VS = $vs mV"
        }
    }
    return $levels
}

proc level_misses {levels tolerance} {
    set misses {}
    dict for {vs expected} $levels {
        set case [sbcs::thesis_case $vs]
        foreach name {if1 if3} {
            if {![near [dict get $case $name] [dict get $expected $name] $tolerance]} {
                lappend misses "$name at $vs mV"
            }
        }
    }
    return $misses
}

proc scaled_levels {levels scale} {
    dict map {vs row} $levels {
        dict map {name value} $row {expr {$value * $scale}}
    }
}

# The first if1 and if3 lines belong to phit = 25.9 mV. Each holds ours,
# the thesis's and the difference for 25, 50 and 75 mV.
test sbcs-thesis-1 {omeris thesis prints sympy's if1 and if3 beside Table 5.2 with the differences} -body {
    set text [exec tclsh $::omeris thesis]
    set levels [sympy_levels [sympy_output]]
    set table {if1 {5.420 10.150 13.750} if3 {0.013 0.043 0.089}}
    set misses {}
    foreach name {if1 if3} {
        set fields [lrange [lsearch -all -inline -not -exact [regexp -all -inline {\S+} \
            [lindex [regexp -line -inline "^$name .*\$" $text] 0]] %] 1 end]
        foreach vs {25 50 75} printed [dict get $table $name] {ours theirs difference} $fields {
            set value [dict get $levels $vs $name]
            set expected [list [format %#.5g $value] $printed [format %+.1f [expr {100.0 * ($value / $printed - 1.0)}]]]
            if {[list $ours $theirs $difference] ne $expected} {
                lappend misses [list $name $vs [list $ours $theirs $difference] $expected]
            }
        }
    }
    set misses
} -result {}

test sbcs-thesis-2 {omeris thesis takes no options} -body {
    catch {exec tclsh $::omeris thesis -vs 50 2>@1} output options
    lindex [dict get $options -errorcode] 2
} -result 2

test sbcs-thesis-3 {if1 and if3 of the three cases agree with sympy's nsolve within 1e-6} -body {
    level_misses [sympy_levels [sympy_output]] 1e-6
} -result {}

test sbcs-thesis-4 {sympy's levels moved by 1.1e-6 either way are misses, by 0.9e-6 they are not} -body {
    set levels [sympy_levels [sympy_output]]
    lmap scale {1.0000011 1.0000009 0.9999991 0.9999989} {
        llength [level_misses [scaled_levels $levels $scale] 1e-6]
    }
} -result {6 0 0 6}

test sbcs-thesis-5 {a missing case, a garbled or repeated line, or an interpreter that fails stops the comparison} -body {
    set good "VS mV if1 if3\n25 5.43 0.0131\n50 8.99 0.0342\n75 13.8 0.0886\n"
    list [lindex [refusal {sympy_levels [string map [list "50 8.99 0.0342\n" ""] $good]}] 1] \
        [lindex [refusal {sympy_levels [string map {8.99 8.9x9} $good]}] 1] \
        [lindex [refusal {sympy_levels [string map {0.0342 {0.0342 1}} $good]}] 1] \
        [lindex [refusal {sympy_levels "$good 25 5.43 0.0131\n"}] 1] \
        [lindex [refusal {sympy_levels ""}] 1] \
        [expr {[lindex [refusal {sympy_output nopython}] 0] ne "accepted"}] \
        [expr {[lindex [refusal {sympy_output false}] 0] ne "accepted"}]
} -result {{sympy printed no levels for VS = 50 mV} {sympy printed '50 8.9x9 0.0342' where 'VS if1 if3' was expected} {sympy printed '50 8.99 0.0342 1' where 'VS if1 if3' was expected} {sympy printed VS = 25 mV twice} {sympy printed no levels for VS = 25 mV} 1 1}

# Section 5.4 works the design through at 75 mV, though its text names
# 50 mV, and prints S1 = 7.8927E-04, S4/S3 = 8.4483, S3 = 1.0043E-01 and
# if3 = 8.9483E-02. At phit = 26 mV the self-cascode relation for S1 and
# equations 5.17 and 5.18 for M3 give all four to the printed digits.
test sbcs-thesis-6 {at phit = 26 mV the 75 mV case gives the worked example of section 5.4} -body {
    set case [sbcs::thesis_case 75 0.026]
    set s4 [dict get $case ratios M4]
    set s3 [dict get $case weak S3]
    list [format %.4e [dict get $case ratios M1]] [format %.4f [expr {$s4 / $s3}]] \
        [format %.4e $s3] [format %.4e [dict get $case weak if3]]
} -result {7.8927e-04 8.4483 1.0043e-01 8.9483e-02}

# FORWARD SOLUTION

test sbcs-solve-1 {the sized circuit solves back to its Iref within the grid rounding, and VX to VS} -body {
    set model [tt_model]
    set constants [kit_constants]
    set misses {}
    foreach inputs {{} {-vs 50 -if4 0.1 -scheme stack -width 3} {-iref 3 -if2 5 -vs 60 -if4 0.02 -width 2}} {
        set sizing [sbcs::size $model $constants {*}$inputs]
        foreach variant {finger stack} {
            set iref [dict get $sizing inputs iref_na]
            set predicted [dict get $sizing predicted $variant]
            if {![near [dict get $predicted iref_na] $iref 0.003]
                    || abs([dict get $predicted vx_mv] - [dict get $sizing inputs vs_mv]) > 0.05} {
                lappend misses [list $inputs $variant $predicted]
            }
        }
    }
    set misses
} -result {}

test sbcs-solve-2 {M1 and M2 get an even series count at every unit W} -body {
    set model [tt_model]
    set constants [kit_constants]
    set odd {}
    foreach width {0.3 0.85 1.7 3 4.4 10} {
        foreach row [dict get [sbcs::size $model $constants -width $width -scheme stack] rows] {
            if {[dict get $row device] in {M1 M2} && [dict get $row series] % 2 != 0} {
                lappend odd [list $width [dict get $row device] [dict get $row series]]
            }
        }
    }
    set odd
} -result {}

test sbcs-solve-3 {S2/S1 follows equation 3.9, positive for if1 above if2} -body {
    set sizing [sbcs::size [tt_model] [kit_constants] -vs 50]
    foreach row [dict get $sizing rows] {
        set level([dict get $row device]) [dict get $row if]
        set target([dict get $row device]) [dict get $row target]
    }
    set expected [expr {($level(M1) - $level(M2)) / (2.0 * $level(M2))}]
    list [expr {$level(M1) > $level(M2)}] [near [expr {$target(M2) / $target(M1)}] $expected 1e-9]
} -result {1 1}

# The weight of VX in Iref is the thesis's equation 5.4. An M8 threshold
# shift moves VX by -dVT / n at fixed currents.
test sbcs-solve-4 {the Iref weight of VX from the forward solution against equation 5.4} -body {
    set loaded [sbcs::load_sizing $::committed]
    set model [dict get $loaded model]
    set sizes [sbcs::built_sizes $loaded finger]
    set step 1e-4
    set up [sbcs::solve $model $sizes [dict create M8 [list $step 0]]]
    set down [sbcs::solve $model $sizes [dict create M8 [list -$step 0]]]
    set weight [expr {log([dict get $up iref] / [dict get $down iref]) / ([dict get $up vx] - [dict get $down vx])}]
    set if1 [dict get $loaded devices finger M1 if]
    set ratio [expr {[dict get $sizes M2 s] / [dict get $sizes M1 s]}]
    set phit [dict get $model phit_v]
    set equation [expr {2.0 / $phit / (sqrt(1 + $if1) - sqrt(1 + $if1 / (1 + 2 * $ratio)))}]
    near $weight $equation 0.01
} -result 1

test sbcs-solve-5 {a circuit with no operating point, or a device without a size, fails} -body {
    set loaded [sbcs::load_sizing $::committed]
    set model [dict get $loaded model]
    set sizes [sbcs::built_sizes $loaded finger]
    set broken [dict replace $sizes M1 [dict replace [dict get $sizes M1] s 1e3]]
    set empty [dict replace $sizes M4 [dict replace [dict get $sizes M4] s 0]]
    list [lindex [refusal {sbcs::solve $model $broken}] 1] [lindex [refusal {sbcs::solve $model $empty}] 1]
} -result {{the SBCS equations have no operating point between 1 fA and 1 mA} {M4 has no positive specific current}}

# MISMATCH AND SHORTS

test sbcs-mismatch-1 {the kit's Pelgrom constants} -body {
    kit_constants
} -result {n {vt 0.007 beta 0.005} p {vt 0.0045 beta 0.004}}

test sbcs-mismatch-2 {a garbled or missing constant fails} -body {
    list [lindex [refusal {sbcs::mismatch_constants [file join $::cases kit_garbled]}] 1] \
        [lindex [refusal {sbcs::mismatch_constants [file join $::cases kit_missing]}] 1] \
        [lindex [refusal {sbcs::mismatch_constants [file join $::cases nokit]}] 1]
} -match glob -result {{mismatch library */kit_garbled/* has no readable sg13g2_hv_pmos_factuo_mm} {mismatch library */kit_missing/* has no readable sg13g2_hv_pmos_delvto_mm} {mismatch library */nokit/* is missing}}

# Quadrupling every gate area halves every sigma
test sbcs-mismatch-3 {sigma/mean scales with one over the square root of the gate area} -body {
    set loaded [sbcs::load_sizing $::committed]
    set model [dict get $loaded model]
    set sizes [sbcs::built_sizes $loaded finger]
    set larger [dict map {device size} $sizes {dict replace $size area [expr {4 * [dict get $size area]}]}]
    set constants [kit_constants]
    near [dict get [sbcs::mismatch $model $sizes $constants] sigma_mean_pct] \
        [expr {2 * [dict get [sbcs::mismatch $model $larger $constants] sigma_mean_pct]}] 1e-9
} -result 1

test sbcs-shorts-1 {a short in M1 raises Iref and one in M2 lowers it, as in the planning run} -body {
    set loaded [sbcs::load_sizing $::centre]
    set shorts [sbcs::shorts [dict get $loaded model] [sbcs::built_sizes $loaded finger]]
    list [expr {[dict get $shorts M1] > 0}] [expr {[dict get $shorts M2] < 0}] [dict exists $shorts M4]
} -result {1 1 0}

test sbcs-shorts-2 {a short of one unit of twenty is the forward solution at 20/19 of S1} -body {
    set loaded [sbcs::load_sizing $::centre]
    set model [dict get $loaded model]
    set sizes [sbcs::built_sizes $loaded finger]
    set series [dict get $sizes M1 series]
    set shorted [dict replace $sizes M1 [dict replace [dict get $sizes M1] \
        s [expr {[dict get $sizes M1 s] * $series / ($series - 1.0)}]]]
    set expected [expr {100.0 * ([dict get [sbcs::solve $model $shorted] iref] / [dict get [sbcs::solve $model $sizes] iref] - 1)}]
    list $series [near [dict get [sbcs::shorts $model $sizes] M1] $expected 1e-9]
} -result {20 1}

test sbcs-shorts-3 {the largest short is found in either order, and a lost solution counts as largest} -body {
    list [sbcs::largest_short {M1 11.3 M2 -12.1}] [sbcs::largest_short {M2 -12.1 M1 11.3}] \
        [sbcs::largest_short {M1 12.1 M2 -11.3}] [sbcs::largest_short {M1 40 M3 none M2 -9}] \
        [sbcs::largest_short {}]
} -result {M2 M2 M1 M3 {}}

# SIZING FILE

test sbcs-sizing-1 {the committed sizing reads back with both variants of M3} -body {
    set loaded [sbcs::load_sizing $::committed]
    list [dict get $loaded devices finger M3 series] [dict get $loaded devices stack M3 series] \
        [dict size [dict get $loaded devices finger]] [dict size [dict get $loaded devices stack]]
} -result {1 2 11 11}

test sbcs-sizing-2 {a garbled, incomplete or inconsistent sizing fails} -body {
    lmap name {garbled columns missing_row ratio range twice type units} {
        regsub {^sizing \S+ } [lindex [refusal [list sbcs::load_sizing [file join $::cases sizing_$name.tcl]]] 1] {}
    }
} -result {{does not read: missing close-brace} {has columns 'device variant type ratio if w_um l_um series parallel unit_w_um unit_l_um', expected 'device variant type s if w_um l_um series parallel unit_w_um unit_l_um'} {has no row for M11 in variant finger} {M2 aspect ratio 0.0299519 is not W / L = 3 / 103.62} {M8: unit L 10.005 um is above the hv model's 10 um, use more series units} {has two rows for M5 in variant finger} {M7 is type 'n', the circuit has p} {M4 units 4 by 9.79 um do not make 170 by 9.79 um in 1 by 34}}

test sbcs-sizing-5 {M3 as one finger in the finger variant, or as one unit in the stack variant, is refused} -body {
    lmap name {one_finger one_unit} {
        regsub {^sizing \S+: } [lindex [refusal [list sbcs::load_sizing [file join $::cases sizing_$name.tcl]]] 1] {}
    }
} -result {{M3 of the finger variant is 1 in parallel by 1 in series, it needs two or more fingers at one L} {M3 of the stack variant has 1 series unit, it needs two or more}}

test sbcs-sizing-3 {a missing sizing fails} -body {
    regsub {sizing \S+} [lindex [refusal {sbcs::load_sizing [file join $::cases sizing_none.tcl]}] 1] {sizing FILE}
} -result {sizing FILE is missing}

test sbcs-sizing-4 {the committed sizing is what omeris size writes from its own command} -body {
    set recorded [lindex [files::read_values $::committed sizing command] 0]
    set out [file join $::sizing_scratch again.tcl]
    exec tclsh $::omeris {*}[lrange $recorded 1 end] -out $out
    string equal [files::read_text $::committed sizing] [files::read_text $out sizing]
} -result 1

# NETLIST

test sbcs-netlist-1 {the netlist repeats units, has no m= and holds every unit and starter unit once} -body {
    set loaded [sbcs::load_sizing $::committed]
    set results {}
    foreach variant {finger stack} {
        set text [sbcs::netlist_text $loaded $variant sizing]
        set units 0
        dict for {device row} [dict get $loaded devices $variant] {
            incr units [expr {[dict get $row series] * [dict get $row parallel]}]
        }
        dict for {device fields} $sbcs::starter {
            incr units [lindex $fields 7]
        }
        lappend results [expr {[llength [regexp -all -inline -line {^X} $text]] == $units}] \
            [regexp {\mm=} $text] [regexp -line {^\.subckt sbcs VDD VSS IREF$} $text]
    }
    set results
} -result {1 0 1 1 0 1}

test sbcs-netlist-2 {a series stack runs from its source to its drain through its own nodes} -body {
    set loaded [sbcs::load_sizing $::centre]
    set lines [sbcs::device_lines $loaded stack M3]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines end]
} -result {{XM3_1_1 M3_1_1 G34 VSS VSS sg13_hv_nmos w=5u l=9.67u ng=1} {XM3_1_2 VS9 G34 M3_1_1 VSS sg13_hv_nmos w=5u l=9.67u ng=1} {XM3_8_2 VS9 G34 M3_8_1 VSS sg13_hv_nmos w=5u l=9.67u ng=1}}

test sbcs-netlist-3 {omeris netlist writes both variants, and stops on a garbled sizing} -body {
    set out [file join $::sizing_scratch netlist]
    file delete -force $out
    list [lindex [command netlist -out $out] 0] [lsort [glob -tails -directory $out *]] \
        [command netlist -sizing [file join $::cases sizing_garbled.tcl] -out [file join $::sizing_scratch none]] \
        [file exists [file join $::sizing_scratch none sbcs_finger.spice]]
} -match glob -result {0 {sbcs_finger.nodeset sbcs_finger.spice sbcs_finger.starts sbcs_stack.nodeset sbcs_stack.spice sbcs_stack.starts} {1 {omeris netlist: sizing * does not read: *}} 0}

# NODESET

test sbcs-nodeset-1 {each block of the nodeset names every inner node of the netlist but SENSE once, and the netlist holds no nodeset} -body {
    set out [file join $::sizing_scratch guesses]
    exec tclsh $::omeris netlist -out $out
    set results {}
    foreach variant {finger stack} {
        set netlist [files::read_text [file join $out sbcs_$variant.spice] netlist]
        set inner {}
        foreach {- line} [regexp -all -inline -line {^(X\S+ .*)$} $netlist] {
            foreach node [lrange $line 1 4] {
                if {$node ni $sbcs::ports} {
                    lappend inner [string tolower $node]
                }
            }
        }
        set inner [lsort -unique $inner]

        # One block of guesses per temperature, between .if, .elseif, .else and .endif
        set blocks {}
        set named {}
        foreach line [split [files::read_text [file join $out sbcs_$variant.nodeset] nodeset] \n] {
            if {[regexp {^\.(if|elseif|else|endif)\M} $line]} {
                if {[llength $named] > 0} {
                    lappend blocks $named
                }
                set named {}
            } elseif {[string match .nodeset* $line]} {
                lappend named {*}[lmap {- node} [regexp -all -inline {v\(xsbcs\.([^)]+)\)} $line] {set node}]
            }
        }
        set checks {}
        foreach named $blocks {
            set absent {}
            foreach node $named {
                if {$node ni $inner} {
                    lappend absent $node
                }
            }
            set unnamed {}
            foreach node $inner {
                if {$node ni $named} {
                    lappend unnamed $node
                }
            }
            lappend checks [list [expr {[llength $named] == [llength [lsort -unique $named]]}] $absent $unnamed]
        }
        lappend results [regexp -line {^\.nodeset} $netlist] [llength $blocks] [lsort -unique $checks]
    }
    set results
} -result {0 5 {{1 {} sense}} 0 5 {{1 {} sense}}}

test sbcs-nodeset-2 {a garbled or missing sizing stops omeris netlist before it writes a nodeset} -body {
    set out [file join $::sizing_scratch refused]
    file delete -force $out
    list [command netlist -sizing [file join $::cases sizing_garbled.tcl] -out $out] \
        [command netlist -sizing [file join $::cases sizing_absent.tcl] -out $out] \
        [glob -nocomplain -directory $out *.nodeset]
} -match glob -result {{1 {omeris netlist: sizing * does not read: *}} {1 {omeris netlist: sizing *sizing_absent.tcl is missing}} {}}

# In weak inversion the UICM spaces the n units of a diode stack as
# V_k = top - phit ln(n / (n - k)), and the divider at ss and 27 C is there
test sbcs-nodeset-3 {the divider's inner nodes lie within 0.5 mV of the weak-inversion spacing} -body {
    set model [sbcs::model [slow_table] 27]
    set state [sbcs::guess_state [sbcs::load_sizing $::committed] finger $model]
    set phit [dict get $model phit_v]
    set top $sbcs::supply
    set misses {}
    dict for {device fields} $sbcs::starter {
        lassign $fields type drain gate source bulk unit_w unit_l series
        if {$drain ne $gate} {
            continue
        }
        for {set unit 1} {$unit < $series} {incr unit} {
            set spacing [expr {$top - $phit * log(double($series) / ($series - $unit))}]
            set guess [dict get $state ${device}_1_$unit]
            if {abs($guess - $spacing) > 0.5e-3} {
                lappend misses [list ${device}_1_$unit $guess $spacing]
            }
        }
        set top [expr {$drain eq "VSS" ? 0.0 : [dict get $state $drain]}]
    }
    set misses
} -result {}

test sbcs-nodeset-4 {from the guesses Newton reaches the on-state without gmin stepping at tt, ss_cold and ff_hot, with a reset only away from 27 C} -body {
    set out [file join $::sizing_scratch guesses]
    exec tclsh $::omeris netlist -out $out
    set results {}
    foreach variant {finger stack} {
        foreach {process celsius} {tt 27 ss -20 ff 85} {
            set output [ngspice_output guesses_${variant}_$process$celsius [sbcs_deck [file join $out sbcs_$variant.spice] \
                [file join $out sbcs_$variant.nodeset] $process $celsius]]
            regexp -line {^iref_na = (\S+)$} $output -> iref
            puts "sbcs-nodeset-4: $variant at $process and $celsius C, Iref [format %.3f $iref] nA"
            lappend results [regexp {gmin stepping|source stepping} $output] [regexp -all {Reset re-loads circuit} $output]
        }
    }
    set results
} -result {0 0 0 1 0 1 0 0 0 1 0 1}

# NGSPICE CHECKS

test sbcs-vs9-1 {VS9 of the M3/M4 self-cascode in ngspice within 1 mV of 50 mV at if4 = 0.005 and 0.1} -body {
    set results {}
    foreach if4 {0.005 0.1} {
        set loaded [sized vs9_$if4 -vs 50 -if4 $if4 -scheme stack -width {m12 3 m34 3 mx 10 mp 5}]
        foreach variant {finger stack} {
            set vs9 [dict get [simulate vs9_${if4}_$variant [self_cascode_deck $loaded $variant 4.8] vs9_mv] vs9_mv]
            puts "sbcs-vs9-1: if4 = $if4, M3 $variant, VS9 [format %.2f $vs9] mV against 50 mV"
            lappend results [expr {abs($vs9 - 50.0) <= 1.0}]
        }
    }
    set results
} -result {1 1 1 1}

# Equation 5.17 assumes weak inversion. At if4 = 0.1 its S4/S3 puts VS9
# several mV above the target, which is why the engine does not use it.
test sbcs-vs9-2 {S4/S3 from equation 5.17 at if4 = 0.1 misses 50 mV by more than 2 mV in ngspice} -body {
    set model [tt_model]
    set phit [dict get $model phit_v]
    set s4 [expr {4.8 / ([dict get $model isq_n_na] * 0.1)}]
    set s3 [expr {$s4 / ((exp(0.050 / $phit) - 1.0) / 2.0)}]
    set loaded [dict create devices [dict create finger [dict create \
        M3 [dict merge {device M3 variant finger type n if 0} [sbcs::geometry n $s3 3 stack]] \
        M4 [dict merge {device M4 variant finger type n if 0.1} [sbcs::geometry n $s4 3 stack]]]]]
    set vs9 [dict get [simulate vs9_equation [self_cascode_deck $loaded finger 4.8] vs9_mv] vs9_mv]
    puts "sbcs-vs9-2: equation 5.17 at if4 = 0.1, VS9 [format %.2f $vs9] mV against 50 mV"
    expr {$vs9 - 50.0 > 2.0}
} -result 1

test sbcs-iref-1 {the committed SBCS in ngspice from its on-state gives Iref within 15 % of 4.8 nA} -body {
    set out [file join $::sizing_scratch iref]
    exec tclsh $::omeris netlist -out $out
    set results {}
    foreach variant {finger stack} {
        set values [simulate iref_$variant [sbcs_deck [file join $out sbcs_$variant.spice] \
            [file join $out sbcs_$variant.nodeset]] {iref_na supply_na vx_mv vs9_mv}]
        dict with values {}
        puts [format "sbcs-iref-1: %s, Iref %.3f nA against 4.8 nA (%+.1f %%), supply %.2f nA, VX %.2f mV, VS9 %.2f mV" \
            $variant $iref_na [expr {100.0 * ($iref_na / 4.8 - 1)}] $supply_na $vx_mv $vs9_mv]
        lappend results [expr {abs($iref_na / 4.8 - 1.0) <= 0.15}]
    }
    set results
} -result {1 1}

# The engine takes Isq from 10 um wide devices. M1 and M2 are built of
# narrower units, whose current per square is measured here at the
# characterisation's bias point, VGS = VT0 and VDS = 1.65 V.
test sbcs-width-1 {the M2 unit carries within 10 % of the characterised current per square} -body {
    set loaded [sbcs::load_sizing $::committed]
    set row [dict get $loaded devices finger M2]
    set w [dict get $row unit_w_um]
    set l [dict get $row unit_l_um]
    set vt0 [dict get $loaded model vt0_n_v]
    set deck [join [list "* current per square of the M2 unit and of the characterised device" \
        ".lib cornerMOShv.lib mos_tt" ".temp 27" ".option abstol=1e-16 reltol=1e-5" \
        "VG G 0 $vt0" "VD D 0 1.65" "VREFERENCE D DR 0" "VUNIT D DU 0" \
        "XREFERENCE DR G 0 0 sg13_hv_nmos w=10u l=10u ng=1" \
        "XUNIT DU G 0 0 sg13_hv_nmos w=${w}u l=${l}u ng=1" \
        ".control" "op" "let ratio = i(VUNIT) * $l / $w / i(VREFERENCE)" "print ratio" ".endc" ".end"] \n]\n
    set ratio [dict get [simulate width $deck ratio] ratio]
    puts [format "sbcs-width-1: the %s um by %s um unit carries %.3f of the characterised current per square" $w $l $ratio]
    expr {abs($ratio - 1.0) <= 0.10}
} -result 1

# Drops the first unit of the first column and ties its drain node to the
# unit's source, which is what a shorted unit does
proc shorted {text device} {
    set lines {}
    set source {}
    foreach line [split $text \n] {
        if {[string match "X${device}_1_1 *" $line]} {
            set source [lindex $line 3]
            continue
        }
        lappend lines $line
    }
    if {$source eq ""} {
        error "the netlist has no unit X${device}_1_1"
    }
    return [regsub -all "\\m${device}_1_1\\M" [join $lines \n] $source]
}

test sbcs-shorts-4 {the predicted Iref change of a shorted unit against ngspice of the shorted schematic} -body {
    set loaded [sbcs::load_sizing $::committed]
    set model [dict get $loaded model]
    set folder [file join $::sizing_scratch shorts]
    file mkdir $folder
    set results {}
    foreach {variant device} {finger M1 stack M3} {
        set text [sbcs::netlist_text $loaded $variant sizing]
        set nodeset [file join $folder sbcs_$variant.nodeset]
        files::write_file [file join $folder sbcs_$variant.spice] $text \
            [file join $folder sbcs_${variant}_shorted.spice] [shorted $text $device] \
            $nodeset [join [sbcs::nodeset_lines $loaded $variant [slow_table] sizing] \n]\n
        set currents {}
        foreach name [list sbcs_$variant sbcs_${variant}_shorted] {
            lappend currents [dict get [simulate shorts_$name \
                [sbcs_deck [file join $folder $name.spice] $nodeset] iref_na] iref_na]
        }
        set measured [expr {100.0 * ([lindex $currents 1] / [lindex $currents 0] - 1)}]
        set predicted [dict get [sbcs::shorts $model [sbcs::built_sizes $loaded $variant]] $device]
        puts [format "sbcs-shorts-4: %s, one %s unit shorted, Iref %+.1f %% in ngspice, %+.1f %% predicted" \
            $variant $device $measured $predicted]
        lappend results [expr {abs($measured - $predicted) <= 2.0}]
    }
    set results
} -result {1 1}
