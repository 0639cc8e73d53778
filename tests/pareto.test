source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib pareto.tcl]

set pareto_scratch [file join $root build tests pareto]
file delete -force $pareto_scratch
file mkdir $pareto_scratch

# SYNTHETIC FIGURES

# Figures of a deck in which every current is 4.5 nA and every supply
# current 22.5 nA, with the sweep points where the deck puts them
proc base_figures {} {
    set figures [dict create]
    foreach corner $pareto::corners {
        foreach variant $sbcs::variants {
            foreach start $pareto::starts {
                dict set figures ${variant}_${corner}_${start}_iref_na 4.5
                dict set figures ${variant}_${corner}_${start}_supply_na 22.5
            }
        }
    }
    foreach value [pareto::sweep_order $pareto::line_supplies $sbcs::supply] index {1 2 3} {
        dict set figures tt_line${index}_vdd $value
        foreach variant $sbcs::variants {
            dict set figures ${variant}_tt_line${index}_iref_na 4.5
        }
    }
    foreach value [pareto::sweep_order $pareto::temperatures 27] index {1 2 3 4} {
        dict set figures tt_temp${index}_celsius $value
        foreach variant $sbcs::variants {
            dict set figures ${variant}_tt_temp${index}_iref_na 4.5
        }
    }
    return $figures
}

proc estimates {{sigma 3.0} {area 20000}} {
    return [dict create finger [dict create sigma_mean_pct $sigma area_um2 $area] \
        stack [dict create sigma_mean_pct $sigma area_um2 $area]]
}

# Verdict on the base figures with some of them replaced
proc verdict {changes {sigma 3.0}} {
    set verdict [pareto::judge [dict merge [base_figures] $changes] [estimates $sigma]]
    list [dict get $verdict feasible] [join [dict get $verdict reasons] "; "]
}

# Current at 85 C that gives the wanted TC when every other point is 4.5 nA
proc hot_current {tc} {
    set base 4.5
    expr {$base + $tc * $base * 105.0 / (100.0 - $tc * 105.0 / 5.0)}
}

# RANDOM NUMBERS

test pareto-random-1 {a seed gives one stream, another seed another, all in 0 to 1} -body {
    pareto::seed 7
    set first [lmap k {1 2 3 4 5} {pareto::uniform}]
    pareto::seed 7
    set again [lmap k {1 2 3 4 5} {pareto::uniform}]
    pareto::seed 8
    set other [lmap k {1 2 3 4 5} {pareto::uniform}]
    set inside 1
    foreach value [concat $first $other] {
        if {$value < 0 || $value >= 1} {
            set inside 0
        }
    }
    list [expr {$first eq $again}] [expr {$first ne $other}] $inside
} -result {1 1 1}

test pareto-random-2 {a seed that is not a whole number is refused} -body {
    lmap value {-3 1.5 seven {}} {lindex [refusal [list pareto::seed $value]] 1}
} -result {{seed '-3' is not a whole number} {seed '1.5' is not a whole number} {seed 'seven' is not a whole number} {seed '' is not a whole number}}

# GENOME

test pareto-decode-1 {the ends of every gene decode to the ends of its range} -body {
    set low [pareto::decode [lrepeat 10 0.0]]
    set high [pareto::decode [lrepeat 10 1.0]]
    list [dict values $low] [dict values $high] \
        [dict get [pareto::decode [lreplace [lrepeat 10 0.0] 9 9 0.499]] scheme] \
        [dict get [pareto::decode [lreplace [lrepeat 10 0.0] 9 9 0.5]] scheme]
} -result {{1 50 0.03 0.005 0.002 1 1 1 1 long} {10 100 0.3 0.05 0.01 10 10 10 10 stack} long stack}

test pareto-decode-2 {decoded options size with the engine and keep three figures} -body {
    set point [pareto::decode {0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.2}]
    list $point [pareto::size_options $point]
} -result {{if2 3.16 vs 75 ifp 0.0949 ifx 0.0158 if4 0.00447 m12 5.5 m34 5.5 mx 5.5 mp 5.5 scheme long} {-if2 3.16 -vs 75 -ifp 0.0949 -ifx 0.0158 -if4 0.00447 -scheme long -width {m12 5.5 m34 5.5 mx 5.5 mp 5.5}}}

test pareto-mutate-1 {a child stays inside 0 to 1 and differs from its parent in a gene} -body {
    pareto::seed 3
    set problems 0
    for {set k 0} {$k < 200} {incr k} {
        set parent [pareto::draw]
        set child [pareto::mutate $parent]
        if {$child eq $parent} {
            incr problems
        }
        foreach value $child {
            if {$value < 0 || $value > 1} {
                incr problems
            }
        }
    }
    set problems
} -result 0

# DOMINANCE

test pareto-dominance-1 {of two unequal points the better dominates, in both orders} -body {
    list [pareto::dominates {1 2 3} {2 3 4}] [pareto::dominates {2 3 4} {1 2 3}] \
        [pareto::dominates {1 5 3} {2 3 4}] [pareto::dominates {2 3 4} {1 5 3}]
} -result {1 0 0 0}

test pareto-dominance-2 {equal points do not dominate, and an equal point does not enter the archive} -body {
    set archive [pareto::insert {} [dict create index 1 objectives {1 2 3}]]
    set archive [pareto::insert $archive [dict create index 2 objectives {1 2 3}]]
    list [pareto::dominates {1 2 3} {1 2 3}] [lmap member $archive {dict get $member index}]
} -result {0 1}

test pareto-dominance-3 {points equal in one objective, in both orders} -body {
    list [pareto::dominates {1 2 3} {1 3 4}] [pareto::dominates {1 3 4} {1 2 3}] \
        [pareto::dominates {1 2 5} {1 3 4}] [pareto::dominates {1 3 4} {1 2 5}] \
        [pareto::dominates {1 2 4} {1 2 3}] [pareto::dominates {1 2 3} {1 2 4}]
} -result {1 0 0 0 0 1}

test pareto-dominance-4 {a dominating point pushes out what it dominates, in both orders} -body {
    set results {}
    foreach order {{{2 3 4} {1 2 3}} {{1 2 3} {2 3 4}}} {
        set archive {}
        foreach objectives $order {
            set archive [pareto::insert $archive [dict create objectives $objectives]]
        }
        lappend results [lmap member $archive {dict get $member objectives}]
    }
    set results
} -result {{{1 2 3}} {{1 2 3}}}

# The first points lie on a plane where none dominates another, the later
# ones above it, where none can push a point of the plane out
test pareto-archive-1 {no archived point is dominated, and the archive stops at 100} -body {
    pareto::seed 11
    set archive {}
    for {set k 0} {$k < 150} {incr k} {
        set a [pareto::uniform]
        set b [expr {(1.0 - $a) * [pareto::uniform]}]
        set archive [pareto::insert $archive [dict create index $k objectives [list $a $b [expr {1.0 - $a - $b}]]]]
    }
    for {set k 0} {$k < 50} {incr k} {
        set a [pareto::uniform]
        set b [expr {(1.0 - $a) * [pareto::uniform]}]
        set archive [pareto::insert $archive [dict create index r$k \
            objectives [list [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {1.1 - $a - $b}]]]]
    }
    set dominated 0
    foreach first $archive {
        foreach second $archive {
            incr dominated [pareto::dominates [dict get $first objectives] [dict get $second objectives]]
        }
    }
    list [llength $archive] $dominated
} -result {100 0}

# GRID

# Two points share the box at one corner of the range, the third is alone
set crowded_a [dict create index a objectives {0.0 1.0 1.0}]
set crowded_b [dict create index b objectives {0.01 0.99 0.99}]
set lone [dict create index c objectives {1.0 0.0 0.0}]

test pareto-grid-1 {two points in one box have squeeze 2, the lone point 1, in both orders} -body {
    list [pareto::squeeze [list $crowded_a $crowded_b $lone]] [pareto::squeeze [list $lone $crowded_b $crowded_a]]
} -result {{2 2 1} {1 2 2}}

test pareto-grid-2 {the tournament takes the lone point against a crowded one, in both orders} -body {
    set forward [list $crowded_a $crowded_b $lone]
    set backward [list $lone $crowded_b $crowded_a]
    list [dict get [lindex $forward [pareto::tournament $forward 0 2]] index] \
        [dict get [lindex $forward [pareto::tournament $forward 2 1]] index] \
        [dict get [lindex $backward [pareto::tournament $backward 0 2]] index] \
        [dict get [lindex $backward [pareto::tournament $backward 1 0]] index]
} -result {c c c c}

test pareto-grid-3 {truncation removes a point of the crowded box and keeps the lone one, in both orders} -body {
    pareto::seed 5
    set results {}
    foreach archive [list [list $crowded_a $crowded_b $lone] [list $lone $crowded_b $crowded_a]] {
        set kept [lsort [lmap member [pareto::truncate $archive] {dict get $member index}]]
        lappend results [expr {"c" in $kept && [llength $kept] == 2}]
    }
    set results
} -result {1 1}

test pareto-grid-4 {eight divisions per objective split a range into eight boxes} -body {
    set archive [lmap value {0.0 0.124 0.126 0.5 0.99 1.0} {dict create objectives [list $value 0 0]}]
    lmap box [pareto::boxes $archive] {lindex $box 0}
} -result {0 0 1 4 7 7}

# HYPERVOLUME

test pareto-hypervolume-1 {one point at half the reference holds an eighth of the box} -body {
    pareto::hypervolume {{0.5 0.3 4.5}} {1 0.6 9}
} -result 0.125

test pareto-hypervolume-2 {two overlapping boxes by hand, fed in both orders} -body {
    list [pareto::hypervolume {{0.5 0.5 0.5} {0.25 0.75 0.25}} {1 1 1}] \
        [pareto::hypervolume {{0.25 0.75 0.25} {0.5 0.5 0.5}} {1 1 1}]
} -result {0.203125 0.203125}

test pareto-hypervolume-3 {a point past the reference or dominated by another adds nothing} -body {
    list [pareto::hypervolume {{0.5 0.5 0.5} {1.2 0.1 0.1}} {1 1 1}] \
        [pareto::hypervolume {{0.5 0.5 0.5} {0.6 0.6 0.6}} {1 1 1}] [pareto::hypervolume {} {1 1 1}]
} -result {0.125 0.125 0.0}

# BUDGET

test pareto-budget-1 {the budget grows while the last 100 gained more than 1 %, up to the most allowed} -body {
    list [pareto::extend {300 0.1 400 0.10101} 400 2000] [pareto::extend {300 0.1 400 0.10099} 400 2000] \
        [pareto::extend {300 0 400 0} 400 2000] [pareto::extend {300 0.1 400 0.2} 400 450] \
        [pareto::extend {300 0.1 400 0.2} 400 500] [pareto::extend {24 0.05} 24 120]
} -result {500 400 500 400 500 24}

# FEASIBILITY

test pareto-feasible-1 {the base figures pass, with line, TC and power as computed by hand} -body {
    set verdict [pareto::judge [dict merge [base_figures] [dict create \
        finger_tt_line3_iref_na 4.6 finger_tt_temp4_iref_na 5.0]] [estimates]]
    list [dict get $verdict feasible] [format %.4f [dict get $verdict summary line_pct_per_v]] \
        [format %.4f [dict get $verdict summary tc_pct_per_c]] [dict get $verdict summary power_nw]
} -result {1 2.4691 0.1035 74.25}

test pareto-feasible-2 {Iref just outside 2.75 to 9 nA is rejected, just inside passes} -body {
    list [verdict {finger_ss_cold_on_iref_na 2.749 finger_ss_cold_zero_iref_na 2.749 finger_ss_cold_pg_iref_na 2.749}] \
        [lindex [verdict {finger_ss_cold_on_iref_na 2.751 finger_ss_cold_zero_iref_na 2.751 finger_ss_cold_pg_iref_na 2.751}] 0] \
        [verdict {stack_ff_hot_on_iref_na 9.001 stack_ff_hot_zero_iref_na 9.001 stack_ff_hot_pg_iref_na 9.001}] \
        [lindex [verdict {stack_ff_hot_on_iref_na 8.999 stack_ff_hot_zero_iref_na 8.999 stack_ff_hot_pg_iref_na 8.999}] 0]
} -result {{0 {finger at ss_cold: Iref 2.749 nA outside 2.75 to 9 nA}} 1 {0 {stack at ff_hot: Iref 9.001 nA outside 2.75 to 9 nA}} 1}

test pareto-feasible-3 {power just above 135 nW is rejected, just below passes} -body {
    list [verdict [list finger_tt_on_supply_na [expr {135.01 / 3.3}]]] \
        [lindex [verdict [list finger_tt_on_supply_na [expr {134.99 / 3.3}]]] 0]
} -result {{0 {finger at tt: power 135 nW above 135 nW}} 1}

test pareto-feasible-4 {starts that spread just over 1 % are rejected, just under pass} -body {
    list [verdict {stack_ss_cold_pg_iref_na 4.5452}] [lindex [verdict {stack_ss_cold_pg_iref_na 4.5448}] 0]
} -result {{0 {stack at ss_cold: the starts reach 4.5 to 4.545 nA, a spread of 1 % above 1 %}} 1}

test pareto-feasible-5 {a start in the zero state or out of the load is rejected} -body {
    list [verdict {finger_tt_zero_iref_na 0.2}] [lindex [verdict {finger_tt_zero_iref_na -3}] 1]
} -result {{0 {finger at tt: the zero start lands in the zero state (0.2 nA); finger at tt: the starts reach 0.2 to 4.5 nA, a spread of 140 % above 1 %}} {finger at tt: the zero start ends at a current out of the load, -3 nA, which is no physical state; finger at tt: the starts reach -3 to 4.5 nA, a spread of 375 % above 1 %}}

test pareto-feasible-6 {TC just above 0.6 %/C and line just above 9 %/V are rejected, just below pass} -body {
    list [verdict [list finger_tt_temp4_iref_na [hot_current 0.6001]]] \
        [lindex [verdict [list finger_tt_temp4_iref_na [hot_current 0.5999]]] 0] \
        [verdict [list stack_tt_line3_iref_na [expr {4.5 * (1 + 0.09001 * 0.9)}]]] \
        [lindex [verdict [list stack_tt_line3_iref_na [expr {4.5 * (1 + 0.08999 * 0.9)}]]] 0]
} -result {{0 {finger: temperature coefficient 0.6001 %/C above 0.6 %/C}} 1 {0 {stack: line sensitivity 9.001 %/V above 9 %/V}} 1}

test pareto-feasible-7 {sigma/mean just above 4.5 % is rejected, just below passes} -body {
    list [verdict {} 4.501] [lindex [verdict {} 4.499] 0]
} -result {{0 {finger: sigma/mean 4.501 % above 4.5 %; stack: sigma/mean 4.501 % above 4.5 %}} 1}

test pareto-feasible-8 {objectives take the worse variant, whichever it is} -body {
    set results {}
    foreach {finger stack} {30000 20000 20000 30000} {
        set figures [dict merge [base_figures] [dict create finger_tt_line3_iref_na 4.6 stack_tt_temp4_iref_na 5.0]]
        set verdict [pareto::judge $figures [dict create finger [dict create sigma_mean_pct 3 area_um2 $finger] \
            stack [dict create sigma_mean_pct 3 area_um2 $stack]]]
        lappend results [lmap value [dict get $verdict objectives] {format %.4g $value}]
        set figures [dict merge [base_figures] [dict create stack_tt_line3_iref_na 4.6 finger_tt_temp4_iref_na 5.0]]
        lappend results [lmap value [dict get [pareto::judge $figures [estimates]] objectives] {format %.4g $value}]
    }
    set results
} -result {{3e+04 0.1035 2.469} {2e+04 0.1035 2.469} {3e+04 0.1035 2.469} {2e+04 0.1035 2.469}}

test pareto-feasible-9 {the lowest and highest Iref are found over corners and variants in both orders} -body {
    set results {}
    foreach {a b} {3.0 3.2 3.2 3.0} {
        set verdict [pareto::judge [dict merge [base_figures] [dict create finger_ss_cold_on_iref_na $a \
            stack_ss_cold_on_iref_na $b finger_ff_hot_on_iref_na [expr {$a + 4}] stack_ff_hot_on_iref_na [expr {$b + 4}]]] [estimates]]
        lappend results [dict get $verdict summary iref_low_na] [dict get $verdict summary iref_high_na]
    }
    set results
} -result {3.0 7.2 3.0 7.2}

test pareto-feasible-10 {a start at 0.24 nA is the zero state, one at 0.26 nA is not} -body {
    set results {}
    foreach start {zero on} {
        foreach current {0.24 0.26} {
            set figures [dict merge [base_figures] [dict create finger_tt_${start}_iref_na $current]]
            lappend results [dict get [pareto::operating $figures finger tt] problems]
        }
    }
    set results
} -result {{{the zero start lands in the zero state (0.24 nA)}} {} {{the on start lands in the zero state (0.24 nA)}} {}}

test pareto-screen-1 {an area estimate just past 50000 um2 in either variant is not simulated, just inside is} -body {
    set results {}
    foreach {finger stack} {50001 20000 20000 50001 49999 20000 20000 49999} {
        lappend results [pareto::screen [dict create finger [dict create sigma_mean_pct 3 area_um2 $finger] \
            stack [dict create sigma_mean_pct 3 area_um2 $stack]]]
    }
    set results
} -result {{{area estimate 50001 um2 above the 50000 um2 of the area row}} {{area estimate 50001 um2 above the 50000 um2 of the area row}} {} {}}

test pareto-screen-2 {a sigma/mean estimate just past 4.5 % in either variant is not simulated, just inside is} -body {
    set results {}
    foreach {finger stack} {4.501 3 3 4.501 4.499 3 3 4.499} {
        lappend results [pareto::screen [dict create finger [dict create sigma_mean_pct $finger area_um2 20000] \
            stack [dict create sigma_mean_pct $stack area_um2 20000]]]
    }
    set results
} -result {{{sigma/mean 4.501 % above 4.5 %}} {{sigma/mean 4.501 % above 4.5 %}} {} {}}

# RESULTS

test pareto-figures-1 {a garbled, missing or repeated figure fails, a failed analysis is named} -body {
    set names {a_iref_na b_iref_na}
    list [lindex [refusal {pareto::figures "a_iref_na = 4.5\nb_iref_na = nan\n" $names}] 1] \
        [lindex [refusal {pareto::figures "a_iref_na = 4.5\n" $names}] 1] \
        [lindex [refusal {pareto::figures "a_iref_na = 4.5\nb_iref_na = 1\na_iref_na = 4.5\n" $names}] 1] \
        [lindex [refusal {pareto::figures "a_iref_na = 4.5\nanalysis tt_zero failed\n" $names}] 1] \
        [pareto::figures " a_iref_na = 4.5e+00\nb_iref_na = -1.25e-01\nother = x\n" $names]
} -result {{ngspice printed b_iref_na as 'nan'} {ngspice printed no b_iref_na} {ngspice printed a_iref_na twice} {the tt_zero analysis did not converge} {a_iref_na 4.5 b_iref_na -0.125}}

test pareto-figures-2 {a sweep point printed away from where the deck put it fails} -body {
    lindex [refusal {pareto::judge [dict merge [base_figures] {tt_line2_vdd 2.8}] [estimates]}] 1
} -result {the line sweep at tt printed point 2 at 2.8 V, not 2.7 V}

# Output of a deck that printed every base figure once
proc base_output {} {
    join [lmap {name value} [base_figures] {string cat "$name = $value"}] \n
}

test pareto-score-1 {an analysis that the deck reports as failed is infeasible, after a clean exit or not} -body {
    set names [dict keys [base_figures]]
    set output "finger_tt_on_iref_na = 4.5\nfinger_tt_on_supply_na = 22.5\nanalysis tt_zero failed\n"
    lmap status {{} {ngspice exited with status 1}} {
        pareto::score 3 /run/worker1/c0003.log $status $output $names [estimates]
    }
} -result {{feasible 0 reasons {{the tt_zero analysis did not converge (log /run/worker1/c0003.log)}}} {feasible 0 reasons {{the tt_zero analysis did not converge (log /run/worker1/c0003.log)}}}}

test pareto-score-2 {a silent, partial, garbled, repeated, failed or killed run stops the search} -body {
    set names [dict keys [base_figures]]
    set full [base_output]
    set results {}
    foreach {status output} [list \
        {} {} \
        {} "finger_tt_on_iref_na = 4.5\n" \
        {} [string map {"finger_tt_on_iref_na = 4.5" "finger_tt_on_iref_na = 4.5x"} $full] \
        {} "$full\nstack_tt_temp4_iref_na = 4.5\n" \
        {ngspice exited with status 1} $full \
        {ngspice failed: child killed: kill signal} {} \
        {} [string map {"tt_line2_vdd = 2.7" "tt_line2_vdd = 2.8"} $full]] {
        lappend results [refusal {pareto::score 3 /run/worker1/c0003.log $status $output $names [estimates]}]
    }
    join $results \n
} -result [join {
    {{OMERIS PARETO TOOL} {candidate 3: ngspice printed no finger_tt_on_iref_na (see /run/worker1/c0003.log)}}
    {{OMERIS PARETO TOOL} {candidate 3: ngspice printed no finger_tt_on_supply_na (see /run/worker1/c0003.log)}}
    {{OMERIS PARETO TOOL} {candidate 3: ngspice printed finger_tt_on_iref_na as '4.5x' (see /run/worker1/c0003.log)}}
    {{OMERIS PARETO TOOL} {candidate 3: ngspice printed stack_tt_temp4_iref_na twice (see /run/worker1/c0003.log)}}
    {{OMERIS PARETO TOOL} {candidate 3: ngspice exited with status 1 (see /run/worker1/c0003.log)}}
    {{OMERIS PARETO TOOL} {candidate 3: ngspice failed: child killed: kill signal (see /run/worker1/c0003.log)}}
    {{OMERIS PARETO TOOL} {candidate 3: the line sweep at tt printed point 2 at 2.8 V, not 2.7 V (see /run/worker1/c0003.log)}}
} \n]

test pareto-score-3 {a Tcl error while scoring goes on up as it came, not as an infeasible candidate} -body {
    set estimates [dict create finger [dict create sigma_mean_pct 3] stack [dict create sigma_mean_pct 3]]
    refusal {pareto::score 3 /run/worker1/c0003.log {} [base_output] [dict keys [base_figures]] $estimates}
} -result {{TCL READ VARNAME} {can't read "area_um2": no such variable}}

test pareto-evaluate-1 {a Tcl error while sizing goes on up as it came, not as an infeasible candidate} -body {
    set context [dict create model {} constants {} parameters {} simulator [file join $cases ngspice_pareto_silent] \
        kit ihp-sg13g2 folders {} candidates $pareto_scratch]
    refusal {pareto::evaluate $context [list [list 1 [lrepeat 10 0.5]]]}
} -match glob -result {{TCL LOOKUP DICT *} *}

test pareto-corners-1 {a corner library without a section or with a garbled value fails} -body {
    list [lindex [refusal [list pareto::corner_parameters [file join $cases corners_missing]]] 1] \
        [lindex [refusal [list pareto::corner_parameters [file join $cases corners_garbled]]] 1]
} -match regexp -result {{corner library .*/corners_missing/libs.tech/ngspice/models/cornerMOShv.lib has no section mos_ss} {corner library .*/corners_garbled/libs.tech/ngspice/models/cornerMOShv.lib: sg13g2_hv_nmos_vfbo in mos_ff is '1.0x'}}

test pareto-corners-2 {the corner table gives each margin to the nearer bound, negative once past it, in both orders} -body {
    set rows {
        {finger tt 2.76 134.9 0.0 8.99}
        {finger ss 8.99 135.1 0.0 9.01}
        {finger ff 2.74 100.0 0.0 1.00}
    }
    set coefficients {{finger tt 0.59} {finger ff 0.61}}
    lmap order [list $rows [lreverse $rows]] {
        set text [pareto::corners_text source $order [lreverse $coefficients]]
        set margins {}
        foreach line [split $text \n] {
            set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
            if {[llength $cells] == 9 && [lindex $cells 0] eq "finger"} {
                lappend margins [list [lindex $cells 1] [lindex $cells 3] [lindex $cells 5] [lindex $cells 8]]
            } elseif {[llength $cells] == 4 && [lindex $cells 0] eq "finger"} {
                lappend margins [list [lindex $cells 1] [lindex $cells 3]]
            }
        }
        lsort $margins
    }
} -result [lrepeat 2 {{ff -0.010} {ff -0.010 35.0 8.00} {ss 0.010 -0.1 -0.01} {tt 0.010} {tt 0.010 0.1 0.01}}]

# AREA ESTIMATE

test pareto-area-1 {the search's area estimate is the footprint of the tiler's plan} -body {
    set loaded [sbcs::load_sizing [file join $root design sbcs sizing.tcl]]
    lmap variant {finger stack} {
        set plan [sbcs::layout_plan $loaded $variant]
        expr {[dict get [sbcs::area_estimate $loaded $variant] area_um2] == [floorplan::area_um2 $plan]}
    }
} -result {1 1}

test pareto-area-2 {the committed sizing lays out within the area row in both variants} -body {
    set loaded [sbcs::load_sizing [file join $root design sbcs sizing.tcl]]
    lmap variant {finger stack} {
        expr {[dict get [sbcs::area_estimate $loaded $variant] area_um2] <= 50000}
    }
} -result {1 1}

# CHOICE

test pareto-choose-1 {the nearest point inside the Iref tolerance is chosen, fed in both orders} -body {
    list [dict get [pareto::choose [file join $cases archive_forward.tcl]] point index] \
        [dict get [pareto::choose [file join $cases archive_backward.tcl]] point index]
} -result {7 7}

test pareto-choose-2 {an archive with no point in the tolerance, or with garbled columns, fails} -body {
    list [lindex [refusal [list pareto::choose [file join $cases archive_outside.tcl]]] 1] \
        [lindex [refusal [list pareto::choose [file join $cases archive_columns.tcl]]] 1]
} -match regexp -result {{archive .*/archive_outside.tcl holds no point whose tt Iref lies within 15 % of 4.8 nA in both variants} {archive .*/archive_columns.tcl has columns .*}}

# Archive of the given points, written to the scratch folder
proc window_archive {name points} {
    set lines [list "set columns [list $pareto::columns]" "set points \{"]
    foreach point $points {
        lappend lines "    [list $point]"
    }
    lappend lines "\}"
    set path [file join $::pareto_scratch $name.tcl]
    files::write_file $path [join $lines \n]\n
    return $path
}

# In each archive the point nearest the origin has one Iref 15.1 % from
# 4.8 nA, the next 14.9 %, and the third sits on the target farther out.
# The areas carry a fraction, so that only the window decides here, and
# pareto-choose-4 takes the areas that the archive holds as whole numbers.
test pareto-choose-3 {an Iref just outside 15 % of 4.8 nA is passed over, just inside is chosen, in both orders} -body {
    set high {
        {1 3 75 0.1 0.01 0.005 3 5 10 5 long 15000.5 0.45 3.0 5.525 4.8 3.0 6.0 100 0.001 3.5}
        {2 3 75 0.1 0.01 0.005 3 5 10 5 long 16000.5 0.45 3.0 5.515 4.8 3.0 6.0 100 0.001 3.5}
        {3 3 75 0.1 0.01 0.005 3 5 10 5 long 30000.5 0.45 3.0 4.8 4.8 3.0 6.0 100 0.001 3.5}
    }
    set low {
        {4 3 75 0.1 0.01 0.005 3 5 10 5 long 15000.5 0.45 3.0 4.8 4.075 3.0 6.0 100 0.001 3.5}
        {5 3 75 0.1 0.01 0.005 3 5 10 5 long 16000.5 0.45 3.0 4.8 4.085 3.0 6.0 100 0.001 3.5}
        {6 3 75 0.1 0.01 0.005 3 5 10 5 long 30000.5 0.45 3.0 4.8 4.8 3.0 6.0 100 0.001 3.5}
    }
    set results {}
    foreach {name points} [list high $high high_backward [lreverse $high] low $low low_backward [lreverse $low]] {
        set choice [pareto::choose [window_archive window_$name $points]]
        regexp {among the (\d+) of (\d+)} [dict get $choice reason] -> qualified count
        lappend results [dict get $choice point index] $qualified/$count
    }
    set results
} -result {2 2/3 2 2/3 5 2/3 5 2/3}

test pareto-choose-4 {an area that the archive holds as a whole number counts in the distance, in both orders} -body {
    set points {
        {1 3 75 0.1 0.01 0.005 3 5 10 5 long 40000 0.45 3.0 4.8 4.8 3.0 6.0 100 0.001 3.5}
        {2 3 75 0.1 0.01 0.005 3 5 10 5 long 10000.5 0.46 3.0 4.8 4.8 3.0 6.0 100 0.001 3.5}
    }
    lmap {name list} [list forward $points backward [lreverse $points]] {
        dict get [pareto::choose [window_archive whole_$name $list]] point index
    }
} -result {2 2}

# NGSPICE

# A second simulation beside the deck's first figures. The deck moves to
# ss with alterparam and reset, the plain deck loads mos_ss itself.
proc plain_deck {process celsius netlist {nodeset {}}} {
    return [join [list "* sbcs in a plain deck" ".lib cornerMOShv.lib mos_$process" \
        ".include $netlist" {*}$nodeset ".temp $celsius" \
        ".option $pareto::spice_options" "VDD VDD 0 3.3" "xsbcs VDD 0 IREF sbcs" "VLOAD IREF LOAD 0" \
        "XLOAD LOAD LOAD 0 0 sg13_hv_nmos $pareto::load" ".control" "op" \
        "let iref_na = i(VLOAD) * 1e9" "print iref_na" ".endc" ".end"] \n]\n
}

proc run_deck {name text} {
    set folder [file join $::pareto_scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join [files::kit_root ihp-sg13g2] libs.tech ngspice .spiceinit] $folder
    files::write_file [file join $folder deck.cir] $text
    exec env -C $folder PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.cir 2>@1
}

test pareto-deck-1 {the deck's Iref at tt and ss_cold equals a plain deck of the core at each corner} -body {
    set committed [file join $root design sbcs sizing.tcl]
    set loaded [sbcs::load_sizing $committed]
    set netlists [file join $pareto_scratch netlist]
    file mkdir $netlists
    files::write_file [file join $netlists sbcs_finger.spice] [sbcs::netlist_text $loaded finger $committed sbcs 0]
    set core [dict remove [dict get [sbcs::on_state $loaded finger] nodes] PG_DROP]
    set nodeset [list ".nodeset [join [lmap {node value} $core {format v(xsbcs.%s)=%.5f [string tolower $node] $value}]]"]
    set parameters [pareto::corner_parameters [files::kit_root ihp-sg13g2]]
    lassign [pareto::deck "deck-1" $loaded $parameters $pareto::corners tt tt] text names
    set figures [pareto::figures [run_deck search $text] $names]
    set results {}
    foreach {corner process celsius} {tt tt 27 ss_cold ss -20} {
        set output [run_deck plain_$corner [plain_deck $process $celsius [file join $netlists sbcs_finger.spice] $nodeset]]
        regexp -line {^iref_na = (\S+)$} $output -> plain
        lappend results [near [dict get $figures finger_${corner}_on_iref_na] $plain 1e-4]
    }
    set results
} -result {1 1}

test pareto-deck-2 {after each DC sweep the deck asks for every point of it, not only a first one} -body {
    set loaded [sbcs::load_sizing [file join $root design sbcs sizing.tcl]]
    set parameters [pareto::corner_parameters [files::kit_root ihp-sg13g2]]
    lassign [pareto::deck "deck-2" $loaded $parameters {tt} tt tt] text
    set lines [split $text \n]
    set checks {}
    foreach k [lsearch -all -regexp $lines {^dc }] {
        lassign [lindex $lines $k] -> source start stop step
        set points [expr {round(($stop - $start) / $step) + 1}]
        regexp {>= (\d+)$} [lindex $lines [expr {$k + 1}]] -> asked
        lappend checks $source $points $asked
    }
    set checks
} -result {VDD 3 3 VDD 2 2 temp 3 3 temp 3 3}

# SEARCH

# Searches whose ngspice fails. The output starts as a copy of a small
# archive, which a failed search must leave as it was.
proc failed_search {fake} {
    set rundir [file join $::pareto_scratch $fake]
    file delete -force $rundir
    file mkdir $rundir
    set out [file join $rundir archive.tcl]
    file copy [file join $::cases archive_forward.tcl] $out
    lassign [command pareto -seed 1 -evaluations 10 -workers 2 \
        -ngspice [file join $::cases $fake] -rundir $rundir -out $out] status message
    list $status $message [string equal [file_bytes $out] [file_bytes [file join $::cases archive_forward.tcl]]]
}

proc file_bytes {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

test pareto-search-1 {an ngspice that exits 0 and prints nothing stops the search and leaves the archive} -body {
    failed_search ngspice_pareto_silent
} -match regexp -result {^1 {omeris pareto: candidate [0-9]+: ngspice printed no finger_tt_on_iref_na \(see \S+/c[0-9]{4}\.log\)} 1$}

test pareto-search-3 {an ngspice killed by a signal stops the search and leaves the archive} -body {
    failed_search ngspice_pareto_killed
} -match regexp -result {^1 {omeris pareto: candidate [0-9]+: ngspice .*kill.* \(see \S+/c[0-9]{4}\.log\)} 1$}

test pareto-search-4 {an ngspice that prints a garbled figure stops the search and leaves the archive} -body {
    failed_search ngspice_pareto_garbled
} -match regexp -result {^1 {omeris pareto: candidate [0-9]+: ngspice printed finger_tt_on_iref_na as '4.5x' \(see \S+/c[0-9]{4}\.log\)} 1$}

# Every candidate that reaches ngspice reports a failed operating point,
# and the search goes on to its end with every candidate logged infeasible
test pareto-search-5 {an analysis that the deck reports as failed makes the candidate infeasible, not the search fail} -body {
    set rundir [file join $pareto_scratch ngspice_pareto_failed]
    file delete -force $rundir
    set out [file join $rundir archive.tcl]
    lassign [command pareto -seed 1 -evaluations 10 -workers 2 \
        -ngspice [file join $cases ngspice_pareto_failed] -rundir $rundir -out $out] status
    set log [split [string trim [files::read_text [file join $rundir evaluations.txt] log]] \n]
    set failed [llength [lsearch -all -regexp $log {^ *[0-9]+ infeasible .*: the tt_on analysis did not converge \(log \S+/c[0-9]{4}\.log\)$}]]
    set feasible [llength [lsearch -all -regexp $log {^ *[0-9]+ feasible }]]
    list $status [llength $log] [expr {$failed > 0}] $feasible \
        [llength [lindex [files::read_values $out archive points] 0]]
} -result {0 10 1 0 0}

test pareto-search-2 {the same seed gives the same archive with 1 and with 4 workers} -body {
    set archives {}
    foreach workers {1 4} {
        set rundir [file join $pareto_scratch workers$workers]
        set out [file join $rundir archive.tcl]
        lassign [command pareto -seed 1 -evaluations 24 -workers $workers -rundir $rundir -out $out] status
        lappend archives [regsub -line {^set command .*$} [files::read_text $out archive] {}]
    }
    set points [lindex [files::read_values [file join $pareto_scratch workers1 archive.tcl] archive points] 0]
    set dominated 0
    foreach first $points {
        foreach second $points {
            incr dominated [pareto::dominates [lrange $first 11 13] [lrange $second 11 13]]
        }
    }
    list $status [string equal {*}$archives] [expr {[llength $points] > 0}] $dominated
} -result {0 1 1 0}
