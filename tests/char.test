source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib char.tcl]

set scratch [file join $root build tests char]
file delete -force $scratch
file mkdir $scratch

# A sweep as ngspice's wrdata writes it, from the ACM expressions. A leak
# in parallel with the channel gives the sweep a rising edge before the
# plateau, as every kit corner has, and a scale spoils gm/ID.
proc synthetic {name n isq width length vt0 celsius args} {
    set options [dict merge {-sign 1 -leak 0.0 -scale 1.0} $args]
    set phit [acm::thermal_voltage $celsius]
    set specific [expr {$isq * 1e-9 * $width / $length}]
    set lines [list " v-sweep             id                  gmid               "]
    for {set k 0} {$k < [char::points]} {incr k} {
        set vgs [expr {$k * $char::step}]
        set level [acm::level [expr {($vgs - $vt0) / ($n * $phit)}]]
        set channel [expr {$specific * $level}]
        set current [expr {$channel + [dict get $options -leak]}]
        set ratio [expr {[dict get $options -scale] * [acm::gm_over_id $level $n $phit] * $channel / $current}]
        lappend lines [format " %.12e  %.12e  %.12e " [expr {[dict get $options -sign] * $vgs}] $current $ratio]
    }
    set path [file join $::scratch $name.txt]
    files::write_file $path [join $lines \n]\n
    return $path
}

proc extracted {path celsius width length} {
    char::extract [char::read_sweep $path 1] $celsius $width $length
}

# DECK

test char-deck-1 {the deck picks the process section, the temperature and both devices} -body {
    set text [char::deck ss -20]
    lmap line {{.lib cornerMOShv.lib mos_ss} {.temp -20} {Vdnmos dnmos 0 1.65} {Vdpmos dpmos 0 -1.65}
        {Xnmos dnmos gnmos snmos 0 sg13_hv_nmos w=10u l=10u ng=1}
        {Xpmos dpmos gpmos spmos 0 sg13_hv_pmos w=10u l=10u ng=1}
        {dc Vgnmos 0 3.3 0.001} {dc Vgpmos 0 -3.3 -0.001}
        {let id = i(Vsnmos)} {let id = -i(Vspmos)} {let gmid = deriv(ln(id))} {let gmid = -deriv(ln(id))}
        {wrdata ss_cold_pmos.txt id gmid} {set num_threads=1} {.options abstol=1e-16 reltol=1e-5}} {
        expr {$line in [split $text \n]}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test char-deck-2 {the nine corners carry the names of the locked corner list} -body {
    lmap corner [char::corners] {lindex $corner 0}
} -result {tt_cold tt tt_hot ss_cold ss ss_hot ff_cold ff ff_hot}

# FIRST METHOD

test char-extract-1 {n and Isq come back within 0.1 % and VT0 within 0.1 mV from an ACM curve} -body {
    set result [extracted [synthetic acm_1 1.4 50 10 10 0.6 27] 27 10 10]
    list [near [dict get $result n] 1.4 0.001] [near [dict get $result isq_na] 50 0.001] \
        [expr {abs([dict get $result vt0_v] - 0.6) < 1e-4}]
} -result {1 1 1}

test char-extract-2 {the same for a pMOS-like curve with the signs of the pMOS sweep} -body {
    set sweep [char::read_sweep [synthetic acm_2 1.55 25 10 10 0.7 -20 -sign -1] -1]
    set result [char::extract $sweep -20 10 10]
    list [near [dict get $result n] 1.55 0.001] [near [dict get $result isq_na] 25 0.001] \
        [expr {abs([dict get $result vt0_v] - 0.7) < 1e-4}]
} -result {1 1 1}

# With VT0 at 0.6 V the first point lies at least 11 n phit below VT0, where
# gm/ID is within 2e-5 of 1 / (n phit), so n comes back to four decimals
test char-extract-3 {n of 1.049 and 2.001 fails, 1.051 and 1.999 passes} -body {
    lmap n {1.049 1.051 1.999 2.001} {
        set path [synthetic acm_3_$n $n 50 10 10 0.6 27]
        set outcome [refusal [list extracted $path 27 10 10]]
        if {[lindex $outcome 0] ne "accepted"} {
            set outcome
        } else {
            format %.4f [dict get [extracted $path 27 10 10] n]
        }
    }
} -result {{{OMERIS CHAR} {n 1.0490 is outside the sanity range 1.05 to 2.0}} 1.0510 1.9990 {{OMERIS CHAR} {n 2.0010 is outside the sanity range 1.05 to 2.0}}}

# A 0.1 pA leak equals the channel current near VGS = 0.09 V, so gm/ID peaks
# inside the sweep. The leak pulls gm/ID 2 % down where it carries 2 % of ID,
# near 5 pA, so the plateau runs from there to if = 0.083 (4.2 nA), about
# three decades. n comes back 0.14 % high, and Isq, which follows n through
# the two-thirds point, 0.6 % high.
test char-extract-6 {a plateau inside the sweep is found from both sides} -body {
    set result [extracted [synthetic acm_6 1.4 50 10 10 0.6 27 -leak 1e-13] 27 10 10]
    list [near [dict get $result n] 1.4 0.003] [format %.1f [dict get $result plateau_decades]] \
        [near [dict get $result isq_na] 50 0.01]
} -result {1 3.0 1}

# The plateau ends where gm/ID is 2 % below its value at the first point, so
# the first point's level sets how many decades the plateau spans. The 1 mV
# steps cut up to 0.012 decades off, so 0.95 decades read as 0.94.
proc first_level {decades} {
    set level 0.01
    for {set k 0} {$k < 50} {incr k} {
        set edge [expr {((1.0 + sqrt(1.0 + $level)) / 0.98 - 1.0) ** 2 - 1.0}]
        set level [expr {$edge / 10 ** $decades}]
    }
    return $level
}

test char-extract-4 {a plateau of 0.95 decades fails, one of 1.05 decades passes} -body {
    set phit [acm::thermal_voltage 27]
    lmap decades {0.95 1.05} {
        set vt0 [expr {-1.4 * $phit * [acm::pinch_off [first_level $decades]]}]
        set result [refusal [list extracted [synthetic acm_4_$decades 1.4 50 10 10 $vt0 27] 27 10 10]]
        expr {[lindex $result 0] eq "accepted" ? "accepted" : [lindex $result 1]}
    }
} -result {{gm/ID stays within 2 % of its peak over 0.94 decades of ID, no weak-inversion plateau} accepted}

test char-extract-5 {a sweep that ends before if = 3 fails} -body {
    lindex [refusal {extracted [synthetic acm_5 1.4 50 10 10 3.35 27] 27 10 10}] 1
} -result {the sweep ends before gm/ID falls to 2/3 of its peak (if = 3)}

# HAND CALCULATIONS

# W 2.5 um and L 10 um give IS = 50 nA x 2.5 / 10 = 12.5 nA, so ID at if = 3
# is 37.5 nA, and Isq = 12.5 nA x 10 / 2.5 = 50 nA. Swapping W and L gives
# 3.1 nA, and reading ID instead of ID / 3 gives 150 nA.
test char-hand-1 {Isq from the extracted IS, W and L} -body {
    set result [extracted [synthetic hand_1 1.4 50 2.5 10 0.6 27] 27 2.5 10]
    list [format %.2f [dict get $result is_na]] [format %.2f [dict get $result isq_na]]
} -result {12.50 50.00}

# At 85 C phit is 30.863 mV, so n = 1.3747 gives
# 1.3747 x 30.863 mV x ln 10 = 97.69 mV per decade. phit taken at 27 C
# instead would give 81.87.
test char-hand-2 {n and the swing of an ACM curve with n = 1.3747 at 85 C} -body {
    set result [extracted [synthetic hand_2 1.3747 50 10 10 0.6 85] 85 10 10]
    list [format %.4f [dict get $result n]] [near [dict get $result swing_mv_dec] 97.69 0.001]
} -result {1.3747 1}

# n = 1.4 at 27 C is 1.4 x 25.865 mV x ln 10 = 83.38 mV per decade. A swing
# over two decades, or in log10 against ln, is off by a factor of 2 or 2.3.
test char-hand-3 {the swing of an ACM curve with n = 1.4} -body {
    set result [extracted [synthetic hand_3 1.4 50 10 10 0.6 27] 27 10 10]
    near [dict get $result swing_mv_dec] 83.38 0.001
} -result 1

# SECOND METHOD

test char-fit-1 {the UICM fit returns n, Isq and VT0 of an ACM curve within 0.1 %} -body {
    set sweep [char::read_sweep [synthetic fit_1 1.4 50 10 10 0.6 27] 1]
    set result [char::fit $sweep 27 10 10 {n 1.2 is_na 60 vt0_v 0.55}]
    list [near [dict get $result n] 1.4 0.001] [near [dict get $result isq_na] 50 0.001] \
        [near [dict get $result vt0_v] 0.6 0.001]
} -result {1 1 1}

test char-fit-2 {the fit lands on the same values from seeds on either side} -body {
    set sweep [char::read_sweep [synthetic fit_2 1.5 30 10 10 0.7 85] 1]
    set low [char::fit $sweep 85 10 10 {n 1.3 is_na 20 vt0_v 0.65}]
    set high [char::fit $sweep 85 10 10 {n 1.7 is_na 45 vt0_v 0.75}]
    list [near [dict get $low n] [dict get $high n] 1e-6] [near [dict get $low isq_na] [dict get $high isq_na] 1e-6]
} -result {1 1}

# A seed IS just above ID / 0.01 of the 19th or 20th point from the top puts
# 19 or 20 points in the window. Twenty points over 19 mV leave the three
# parameters ill-determined, so the second case only has to pass the count.
test char-fit-3 {a window of 19 points fails, one of 20 points passes the count} -body {
    set sweep [char::read_sweep [synthetic fit_3 1.4 50 10 10 0.6 27] 1]
    lmap count {19 20} {
        set current [lindex [dict get $sweep id] end-[expr {$count - 1}]]
        set seed [list n 1.4 is_na [expr {$current / 0.01 * 1e9 * (1 - 1e-9)}] vt0_v 0.6]
        set message [lindex [refusal {char::fit $sweep 27 10 10 $seed}] 1]
        expr {[string match {only * points lie *} $message] ? $message : "counted"}
    }
} -result {{only 19 points lie between if = 0.01 and 100} counted}

# COMPARISON

proc compared {rows} {
    set lines [char::compare $rows]
    list [lsearch -inline -glob $lines {largest*}] [lsearch -all -inline -glob $lines {miss*}]
}

test char-compare-1 {a difference of 10.1 % is a miss, 9.9 % is not} -body {
    compared {{tt {nmos 27 1.4 50 0.6 80 1.4 55.05 0.6}} {ss {pmos 27 1.5 30 0.7 90 1.5 32.97 0.7}}}
} -result {{largest difference: 10.1 %, Isq of nmos at tt} {{miss: Isq of nmos at tt differs by 10.1 % between the methods}}}

test char-compare-2 {the largest difference is found in either row order} -body {
    set a {tt {nmos 27 1.4 50 0.6 80 1.47 50 0.6}}
    set b {ff {pmos 85 1.5 30 0.7 90 1.5 31.2 0.7}}
    list [lindex [compared [list $a $b]] 0] [lindex [compared [list $b $a]] 0]
} -result {{largest difference: 5.0 %, n of nmos at tt} {largest difference: 5.0 %, n of nmos at tt}}

test char-compare-3 {a difference in n counts as much as one in Isq, in either sense} -body {
    compared {{tt {nmos 27 1.4 50 0.6 80 1.25 50 0.6}}}
} -result {{largest difference: 10.7 %, n of nmos at tt} {{miss: n of nmos at tt differs by 10.7 % between the methods}}}

# SWEEP FILES

test char-sweep-1 {a missing sweep file fails} -body {
    lindex [refusal {char::read_sweep [file join $scratch none.txt] 1}] 1
} -result "sweep file [file join $scratch none.txt] is missing"

test char-sweep-2 {a garbled number, a wrong header or a short file fails} -body {
    lmap name {sweep_garbled sweep_header sweep_short sweep_columns} {
        set path [file join $cases $name.txt]
        string map [list $path FILE] [lindex [refusal [list char::read_sweep $path 1]] 1]
    }
} -result {{sweep file FILE, point 2: '2.7x6e-14' is not a number} {sweep file FILE has no 'v-sweep id gmid' header} {sweep file FILE holds 4 points, expected 3301} {sweep file FILE, point 1: ' 1.000000000000e-03  3.905926510964e-14 ' is not three numbers}}

test char-sweep-3 {a file cut inside a line or after a line fails} -body {
    set path [synthetic sweep_3 1.4 50 10 10 0.6 27]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set inside [file join $scratch cut_inside.txt]
    files::write_file $inside [string range $text 0 [expr {[string length $text] / 2}]]
    set after [file join $scratch cut_after.txt]
    files::write_file $after [join [lrange [split $text \n] 0 2000] \n]\n
    list [lindex [refusal {char::read_sweep $inside 1}] 1] [lindex [refusal {char::read_sweep $after 1}] 1]
} -result [list "sweep file [file join $scratch cut_inside.txt] does not end with a full line" \
    "sweep file [file join $scratch cut_after.txt] holds 2000 points, expected 3301"]

test char-sweep-4 {an nMOS sweep read with the pMOS sign fails} -body {
    lindex [refusal {char::read_sweep [synthetic sweep_4 1.4 50 10 10 0.6 27] -1}] 1
} -result "sweep file [file join $scratch sweep_4.txt], point 1: VGS 1.000000000000e-03 V is off the sweep"

test char-sweep-5 {a current that falls as |VGS| rises fails} -body {
    set path [file join $cases sweep_falling.txt]
    string map [list $path FILE] [lindex [refusal [list char::read_sweep $path 1]] 1]
} -result {sweep file FILE, point 2: ID does not rise with |VGS|}

# The analytic gm/ID of the synthetic curve lies within 2e-4 of the slope of
# ln ID over two 1 mV steps, so the scales 1.0012 and 1.0008 fall either side
# of the 1e-3 bound.
test char-sweep-6 {gm/ID 0.12 % off the slope of ln ID fails, 0.08 % passes} -body {
    lmap scale {1.0012 1.0008 1.08} {
        set path [synthetic sweep_6_$scale 1.4 50 10 10 0.6 27 -scale $scale]
        set result [refusal {char::read_sweep $path 1}]
        expr {[lindex $result 0] eq "accepted" ? "accepted" : [string map [list $path FILE] [lindex $result 1]]}
    }
} -result {{sweep file FILE, point 1: gm/ID 27.65 1/V is not the slope of ln ID, 27.62 1/V} accepted {sweep file FILE, point 1: gm/ID 29.83 1/V is not the slope of ln ID, 27.62 1/V}}

# TABLES

test char-table-1 {a table reads back as written} -body {
    set rows {}
    foreach device {nmos pmos} {
        foreach celsius {-20 27 85} {
            lappend rows [list $device $celsius 1.4 50.000 0.6 80.00 1.41 51.000 0.61]
        }
    }
    set path [file join $scratch char_tt.tcl]
    files::write_file $path [char::table_text tt $rows]
    set table [char::load_table $path]
    list [dict get $table process] [dict get $table devices pmos 85 isq_fit_na]
} -result {tt 51.000}

test char-table-2 {a missing, garbled or incomplete table fails} -body {
    set messages [list [lindex [refusal {char::load_table [file join $scratch none.tcl]}] 1]]
    foreach name {table_garbled table_columns table_missing_row table_zero table_twice table_process} {
        set path [file join $cases $name.tcl]
        lappend messages [string map [list $path FILE] [lindex [refusal [list char::load_table $path]] 1]]
    }
    set messages
} -result [list "characterisation table [file join $scratch none.tcl] is missing" \
    {characterisation table FILE does not read: missing close-brace} \
    {characterisation table FILE has columns 'device temperature n isq_na vt0_v', expected 'device temperature n isq_na vt0_v swing_mv_dec n_fit isq_fit_na vt0_fit_v'} \
    {characterisation table FILE has no row for pmos at 85 C} \
    {characterisation table FILE: isq_na '0' of nmos at 27 C is not a finite number above zero} \
    {characterisation table FILE has two rows for nmos at 27 C} \
    {characterisation table FILE is for process 'sf', expected one of tt, ss, ff}]

test char-table-3 {a table whose name and process differ fails} -body {
    set path [file join $scratch char_ss.tcl]
    files::write_file $path [char::table_text tt {}]
    lindex [refusal {char::load_table $path}] 1
} -result "characterisation table [file join $scratch char_ss.tcl] holds process 'tt'"

test char-table-4 {the committed tables hold every device and temperature} -body {
    lmap process {tt ss ff} {
        set table [char::load_table [file join $cases char_$process.tcl]]
        list [dict get $table process] [dict keys [dict get $table devices]] [dict keys [dict get $table devices nmos]]
    }
} -result {{tt {nmos pmos} {-20 27 85}} {ss {nmos pmos} {-20 27 85}} {ff {nmos pmos} {-20 27 85}}}

# The swing is a secant over one decade of the sweep, read apart from n
test char-table-5 {every committed row's swing lies within 1 % of n phit ln 10} -body {
    set far {}
    foreach process {tt ss ff} {
        set table [char::load_table [file join $cases char_$process.tcl]]
        dict for {device rows} [dict get $table devices] {
            dict for {celsius row} $rows {
                set swing [expr {1000.0 * [dict get $row n] * [acm::thermal_voltage $celsius] * log(10.0)}]
                if {![near [dict get $row swing_mv_dec] $swing 0.01]} {
                    lappend far [list $process $device $celsius [dict get $row swing_mv_dec] [format %.2f $swing]]
                }
            }
        }
    }
    set far
} -result {}

test char-table-6 {an Isq of NaN or Inf fails} -body {
    lmap name {table_nan table_inf} {
        set path [file join $cases $name.tcl]
        string map [list $path FILE] [lindex [refusal [list char::load_table $path]] 1]
    }
} -result {{characterisation table FILE: isq_na 'NaN' of nmos at 27 C is not a finite number above zero} {characterisation table FILE: isq_na 'Inf' of nmos at 27 C is not a finite number above zero}}

test char-agreement-1 {the two methods agree on n and Isq within 10 % at tt and 27 C} -body {
    set table [char::load_table [file join $cases char_tt.tcl]]
    lmap device {nmos pmos} {
        set row [dict get $table devices $device 27]
        list [near [dict get $row n_fit] [dict get $row n] 0.10] [near [dict get $row isq_fit_na] [dict get $row isq_na] 0.10]
    }
} -result {{1 1} {1 1}}

test char-agreement-2 {the two methods agree on n and Isq within 10 % at every corner} -body {
    set far {}
    foreach process {tt ss ff} {
        set table [char::load_table [file join $cases char_$process.tcl]]
        dict for {device rows} [dict get $table devices] {
            dict for {celsius row} $rows {
                foreach {first second} {n n_fit isq_na isq_fit_na} {
                    if {![near [dict get $row $second] [dict get $row $first] 0.10]} {
                        lappend far [list $process $device $celsius $first]
                    }
                }
            }
        }
    }
    set far
} -result {}

# UNIT GRID

test char-geometry-1 {the grid holds every W at every L of each device, each a deck of its own} -body {
    set jobs [char::grid_jobs]
    set names [lmap job $jobs {lindex $job 1}]
    list [llength $jobs] [llength [lsort -unique $names]] [lrange $names 0 1] [lindex $names end] \
        [char::grid_lengths nmos] [char::grid_lengths pmos] \
        [lsort -unique [lmap job $jobs {llength [lindex $job 4]}]] [lsort -unique [lmap job $jobs {lrange $job 2 3}]]
} -result {60 60 {tt_nmos_w300_l450 tt_nmos_w300_l1000} tt_pmos_w10000_l10000 {0.45 1 2 5 10} {0.4 1 2 5 10} 1 {{tt 27}}}

test char-geometry-2 {a unit's deck sweeps that unit alone into a file named by corner, W and L} -body {
    set text [char::deck ss -20 [list [char::unit pmos 0.3 0.4]]]
    list [regexp -all {\nX} $text] [regexp -all {\ndc } $text] \
        [lmap line {{Xpmos_w300_l400 dpmos_w300_l400 gpmos_w300_l400 spmos_w300_l400 0 sg13_hv_pmos w=0.3u l=0.4u ng=1}
            {Vdpmos_w300_l400 dpmos_w300_l400 0 -1.65} {dc Vgpmos_w300_l400 0 -3.3 -0.001}
            {let id = -i(Vspmos_w300_l400)} {wrdata ss_cold_pmos_w300_l400.txt id gmid}} {
            expr {$line in [split $text \n]}
        }]
} -result {1 1 {1 1 1 1 1}}

test char-geometry-3 {the factor check runs the smallest and a middle unit of each device at ss_cold and ff_hot} -body {
    lmap job [char::factor_jobs] {lindex $job 1}
} -result {ss_cold_nmos_w300_l450 ss_cold_nmos_w2000_l2000 ss_cold_pmos_w300_l400 ss_cold_pmos_w2000_l2000 ff_hot_nmos_w300_l450 ff_hot_nmos_w2000_l2000 ff_hot_pmos_w300_l400 ff_hot_pmos_w2000_l2000}

# Factors of 2.0 against 1.6 at tt are 25 % apart, and of 1.2 against 1.6
# 25 % apart the other way. Isq of the 10 um by 10 um device at tt is 50 nA,
# at ss_cold 40 nA and at ff_hot 60 nA.
test char-geometry-4 {the factor of a unit and its difference from tt, in both senses} -body {
    set extracted {}
    foreach device {nmos pmos} {
        dict set extracted tt [lindex [char::unit $device 10 10] 0] isq_na 50.0
        dict set extracted ss_cold $device isq_na 40.0
        dict set extracted ff_hot $device isq_na 60.0
        foreach unit [char::factor_units] {
            dict set extracted tt [lindex $unit 0] isq_na 80.0
            dict set extracted ss_cold [lindex $unit 0] isq_na 80.0
            dict set extracted ff_hot [lindex $unit 0] isq_na 72.0
        }
    }
    set lines [char::factors $extracted]
    list [llength $lines] [regexp -all -inline {\S+} [lindex $lines 2]] [regexp -all -inline {\S+} [lindex $lines end]]
} -result {10 {ss_cold nmos 0.3 0.45 2.0000 1.6000 +25.00%} {ff_hot pmos 2 2 1.2000 1.6000 -25.00%}}

test char-geometry-5 {a small grid reads back with its widths and lengths in order} -body {
    set table [char::load_geometry [file join $cases geometry_good.tcl]]
    list [dict get $table nmos widths] [dict get $table nmos lengths] [dict get $table pmos lengths] \
        [dict get $table pmos units {2.0 10.0}]
} -result {{0.3 2.0} {0.45 10.0} {0.4 10.0} {n 1.5444 isq_na 27.949 vt0_v 0.6863}}

test char-geometry-6 {a table that omeris char writes reads back} -body {
    set rows {}
    foreach device {nmos pmos} {
        foreach w {0.3 10} {
            foreach l {0.4 10} {
                lappend rows [char::geometry_row $device $w $l {n 1.4 isq_na 50.0 vt0_v 0.6}]
            }
        }
    }
    set path [file join $scratch char_geometry.tcl]
    files::write_file $path [char::geometry_text $rows]
    set table [char::load_geometry $path]
    list [dict get $table pmos widths] [dict get $table nmos units {0.3 0.4}]
} -result {{0.3 10.0} {n 1.4000 isq_na 50.000 vt0_v 0.6000}}

test char-geometry-7 {a missing geometry table fails} -body {
    lindex [refusal {char::load_geometry [file join $scratch none.tcl]}] 1
} -result "geometry table [file join $scratch none.tcl] is missing"

test char-geometry-8 {a garbled table, wrong columns, a short row, a value not above zero, a repeat or a hole fails} -body {
    lmap name {garbled columns short zero negative word nan device twice hole no_pmos} {
        set path [file join $cases geometry_$name.tcl]
        string map [list $path FILE] [lindex [refusal [list char::load_geometry $path]] 1]
    }
} -result {{geometry table FILE does not read: missing close-brace} {geometry table FILE has columns 'device w_um l_um n isq_na', expected 'device w_um l_um n isq_na vt0_v'} {geometry table FILE: row 'pmos 2 0.4 1.4849 29.850' does not have 6 fields} {geometry table FILE: isq_na '0' in row 'nmos 0.3 10 1.3349 0 0.6031' is not a number above zero} {geometry table FILE: vt0_v '-0.6863' in row 'pmos 2 10 1.5444 27.949 -0.6863' is not a number above zero} {geometry table FILE: n '1.37x0' in row 'nmos 2 0.45 1.37x0 145.399 0.6295' is not a number above zero} {geometry table FILE: isq_na 'NaN' in row 'pmos 0.3 0.4 1.5016 NaN 0.5656' is not a number above zero} {geometry table FILE: row 'nfet 2 10 1.3700 51.625 0.5764' names no known device} {geometry table FILE has two rows for nmos at W 2.0 um, L 10 um} {geometry table FILE has no row for pmos at W 2 um, L 0.4 um} {geometry table FILE has no row for pmos}}

test char-geometry-9 {a value of 1e-6 reads, zero fails} -body {
    set channel [open [file join $cases geometry_good.tcl] r]
    set text [read $channel]
    close $channel
    lmap value {1e-6 0} {
        set path [file join $scratch geometry_$value.tcl]
        files::write_file $path [string map [list {2 10 1.5444 27.949} "2 10 1.5444 $value"] $text]
        set outcome [refusal {char::load_geometry $path}]
        expr {[lindex $outcome 0] eq "accepted" ? [dict get [char::load_geometry $path] pmos units {2.0 10.0} isq_na] : [string map [list $path FILE] [lindex $outcome 1]]}
    }
} -result {1e-6 {geometry table FILE: isq_na '0' in row 'pmos 2 10 1.5444 0 0.6863' is not a number above zero}}

# The grid's 10 um by 10 um units run the same sweep and extraction as the
# corner table's devices, each in a deck of its own.
test char-geometry-10 {the committed grid is whole and its 10 um by 10 um units equal the tt rows at 27 C} -body {
    set grid [char::load_geometry [file join $cases char_geometry.tcl]]
    set corner [char::load_table [file join $cases char_tt.tcl]]
    lmap device {nmos pmos} {
        set unit [dict get $grid $device units {10.0 10.0}]
        set row [dict get $corner devices $device 27]
        list [dict get $grid $device widths] [dict get $grid $device lengths] \
            {*}[lmap name {n isq_na vt0_v} {expr {[dict get $unit $name] eq [dict get $row $name]}}]
    }
} -result {{{0.3 0.5 1.0 2.0 5.0 10.0} {0.45 1.0 2.0 5.0 10.0} 1 1 1} {{0.3 0.5 1.0 2.0 5.0 10.0} {0.4 1.0 2.0 5.0 10.0} 1 1 1}}

# COMMAND LINE

test char-command-1 {the kit name nokit fails} -body {
    command char -kit nokit -out $scratch/out_1 -rundir $scratch/run_1
} -result [list 1 "omeris char: kit 'nokit' is not installed under PDK_ROOT ($::env(PDK_ROOT))"]

test char-command-2 {a missing ngspice fails} -body {
    command char -ngspice nongspice -out $scratch/out_2 -rundir $scratch/run_2
} -result {1 {omeris char: ngspice 'nongspice' is not on PATH}}

test char-command-3 {PDK_ROOT unset, or a kit without hv models, fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set unset [command char -out $scratch/out_3 -rundir $scratch/run_3]
    set ::env(PDK_ROOT) $scratch
    file mkdir [file join $scratch ihp-sg13g2]
    set bare [command char -out $scratch/out_3 -rundir $scratch/run_3]
    set ::env(PDK_ROOT) $saved
    list $unset [string map [list $scratch SCRATCH] $bare]
} -result {{1 {omeris char: PDK_ROOT is not set}} {1 {omeris char: kit 'ihp-sg13g2' has no .spiceinit (SCRATCH/ihp-sg13g2/libs.tech/ngspice/.spiceinit)}}}

test char-command-4 {a sweep that fails writes no table} -body {
    set result [command char -ngspice false -workers 2 -out $scratch/out_4 -rundir $scratch/run_4]
    list [lindex $result 0] [string match {ff_hot_pmos_w2000_l2000: ngspice exited with status 1 (log in *ff_hot_pmos_w2000_l2000.log)} [lindex $result 1]] \
        [file exists $scratch/out_4]
} -result {1 1 0}

test char-command-5 {ngspice that exits cleanly without a sweep, or writes a garbled one, fails} -body {
    set quiet [command char -ngspice true -out $scratch/out_5 -rundir $scratch/run_5]
    set garbled [command char -ngspice [file join $cases ngspice_garbled] -out $scratch/out_5 -rundir $scratch/run_5]
    list [lindex $quiet 0] [string match {ff_hot pmos_w2000_l2000: sweep file * is missing} [lindex $quiet 1]] \
        [lindex $garbled 0] [string match {ff_hot pmos_w2000_l2000: sweep file *, point 0: 'nan' is not a number} [lindex $garbled 1]] \
        [file exists $scratch/out_5]
} -result {1 1 1 1 0}

test char-command-6 {an unknown option or a worker count of zero fails} -body {
    list [command char -corner tt] [command char -workers 0 -out $scratch/out_6 -rundir $scratch/run_6]
} -result {{2 {omeris char: unknown option '-corner', see 'omeris help char'}} {2 {omeris char: -workers '0' is not a positive whole number, see 'omeris help char'}}}
