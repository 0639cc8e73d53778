source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib sbcs.tcl]

set hand_scratch [file join $root build tests hand]
file delete -force $hand_scratch
file mkdir $hand_scratch

# BENCH DECKS

# Finger netlist, written once
proc hand_netlist {} {
    set path [file join $::hand_scratch netlist sbcs_finger.spice]
    if {![file exists $path]} {
        exec tclsh $::omeris netlist -out [file dirname $path]
    }
    return $path
}

proc hand_bench {name} {
    files::read_text [file join $::root benches $name] bench
}

# Wrapper with its include written out, so that the tolerances can be set
proc hand_inline {name include} {
    set lines {}
    set found 0
    foreach line [split [hand_bench $name] \n] {
        if {[string trim $line] eq ".include $include"} {
            incr found
            set line [string trimright [hand_bench $include]]
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "$name includes $include $found times, expected once"
    }
    join $lines \n
}

# Tolerances of the bench
proc hand_tolerances {bench reltol abstol} {
    set lines {}
    set found 0
    foreach line [split $bench \n] {
        if {[regexp -nocase {^\.options?\s} $line]} {
            incr found
            set words [regexp -all -inline {\S+} $line]
            set kept [lsearch -all -inline -not -regexp [lrange $words 1 end] {(?i)^(reltol|abstol)=}]
            set line [join [list [lindex $words 0] reltol=$reltol abstol=$abstol {*}$kept]]
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "the bench has $found .option lines, expected one"
    }
    join $lines \n
}

# Bench as the sign-off tool runs it
proc hand_deck {bench {extra {}}} {
    set lines [split [string trimright $bench] \n]
    if {[string tolower [string trim [lindex $lines end]]] ne ".end"} {
        error "the bench does not close with .end"
    }
    set deck [list "[string trim [lindex $lines 0]], by hand" \
        ".lib cornerMOShv.lib mos_tt" ".temp $sbcs::temperature" ".param vdd=$sbcs::supply" \
        ".include [hand_netlist]"]
    foreach line [lrange $lines 1 end-1] {
        if {[regexp -nocase {^\.include\s+\$ROOT/build/netlist/(\S+)\s*$} $line -> name]} {
            set line ".include [file join [file dirname [hand_netlist]] $name]"
        } elseif {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> name] && [file pathtype $name] eq "relative"} {
            set line ".include [file join $::root benches $name]"
        }
        lappend deck $line
    }
    lappend deck {*}$extra .end
    return [join $deck \n]\n
}

# NGSPICE

# A figure that is missing, printed twice or not a number fails the run
proc hand_run {label deck figures} {
    set folder [file join $::hand_scratch $label]
    file delete -force $folder
    file mkdir $folder
    file copy [file join [files::kit_root $kit::name] libs.tech ngspice .spiceinit] $folder
    files::write_file [file join $folder deck.cir] $deck
    set output [exec env -C $folder PDK=$kit::name OMP_NUM_THREADS=1 ngspice -b deck.cir 2>@1]
    set values [dict create]
    foreach figure $figures {
        set found [regexp -all -inline -line "^$figure = (\\S+)\$" $output]
        if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
            error "$label: ngspice printed $figure as '[lmap {-> value} $found {set value}]'"
        }
        dict set values $figure [lindex $found 1]
    }
    return $values
}

# SUPPLY POWER

# Top pMOS units
proc hand_top_units {netlist} {
    set units {}
    foreach {-> name} [regexp -all -inline -line {^X(\S+) \S+ \S+ VDD VDD sg13_hv_pmos\M} \
            [files::read_text $netlist netlist]] {
        lappend units [string tolower $name]
    }
    return $units
}

# Current enters the block at VDD through the sources of the top units and
# through the n-wells. The wells leak a few pA from the reverse-biased
# drains, which the drain currents do not hold, so the sum is slightly low.
# The bench's sweep ends at 3.3 V and keeps no device currents, so the units
# are read from an operating point at the same 3.3 V.
test hand-power-1 {power_nw of the op bench is 3.3 V times the drain currents of the top pMOS units} -body {
    set units [hand_top_units [hand_netlist]]
    set extra [list .control op]
    foreach unit $units {
        lappend extra "let top_${unit}_na = @n.xsbcs.x$unit.nsg13_hv_pmos\[ids\] * 1e9"
    }
    lappend extra "print [lmap unit $units {string cat top_ ${unit}_na}]" .endc

    set figures [list supply_na power_nw {*}[lmap unit $units {string cat top_ ${unit}_na}]]
    set values [hand_run power [hand_deck [hand_bench op_finger.sp] $extra] $figures]

    set sum 0.0
    foreach unit $units {
        set sum [expr {$sum + abs([dict get $values top_${unit}_na])}]
    }
    set power [dict get $values power_nw]
    set supply [dict get $values supply_na]
    set hand_power [expr {$sbcs::supply * $sum}]

    puts [format "hand-power-1: power_nw %.4f nW, %.1f V times %.4f nA of %d top units is %.4f nW (%+.3f %%)" \
        $power $sbcs::supply $sum [llength $units] $hand_power [expr {100.0 * ($power / $hand_power - 1)}]]
    puts [format "hand-power-1: supply_na %.4f nA against the sum (%+.3f %%)" \
        $supply [expr {100.0 * ($supply / $sum - 1)}]]
    list [lsort -unique [lmap unit $units {string toupper [lindex [split $unit _] 0]}]] \
        [expr {$sum > 0}] [near $power $hand_power 0.005] [near $supply $sum 0.005]
} -result {{M10 M11 M5 M6 M7 MS1 MS10} 1 1 1}

# LINE SENSITIVITY

# The bench takes the spread of the upward sweep, which is the rise from
# 2.7 V to 3.6 V only while Iref rises with VDD. The test checks that too.
test hand-line-1 {line_pct_per_v of the line bench is the rise from 2.7 V to 3.6 V over 0.9 V of Iref at 3.3 V} -body {
    set values [hand_run line [hand_deck [hand_bench line_finger.sp]] \
        {iref_2v7_na iref_3v0_na iref_3v3_na iref_3v6_na line_pct_per_v}]
    dict with values {}
    set hand_line [expr {100.0 * ($iref_3v6_na - $iref_2v7_na) / ($iref_3v3_na * 0.9)}]

    puts [format "hand-line-1: Iref %.4f, %.4f, %.4f, %.4f nA at 2.7, 3.0, 3.3, 3.6 V" \
        $iref_2v7_na $iref_3v0_na $iref_3v3_na $iref_3v6_na]
    puts [format "hand-line-1: line_pct_per_v %.6g %%/V, by hand %.6g %%/V" $line_pct_per_v $hand_line]
    list [expr {0 < $iref_2v7_na && $iref_2v7_na < $iref_3v0_na && $iref_3v0_na < $iref_3v3_na
            && $iref_3v3_na < $iref_3v6_na}] \
        [near $line_pct_per_v $hand_line 1e-3]
} -result {1 1}

# SIMULATOR TOLERANCE

test hand-inline-1 {writing out an include that the wrapper does not hold fails} -body {
    list [catch {hand_inline startup_finger.sp absent.inc} message] $message
} -result {1 {startup_finger.sp includes absent.inc 0 times, expected once}}

# The reference run holds reltol=1e-4 and abstol=1e-15. A bench that
# already uses them repeats the reference, which must then agree closely.
test hand-tolerance-1 {the start-up bench agrees within 1 % with a run at reltol 1e-4 and abstol 1e-15} -body {
    set bench [hand_inline startup_finger.sp startup.inc]
    set samples [lsort -unique [regexp -all -inline {\miref_\d+p\d+ms_na\M} $bench]]
    set currents [list iref_end_na {*}$samples]
    set figures [list t90_ms {*}$currents]
    set written [hand_run startup [hand_deck $bench] $figures]
    set reference [hand_run startup_reference [hand_deck [hand_tolerances $bench 1e-4 1e-15]] $figures]

    set misses {}
    set largest 0.0
    set largest_name {}
    foreach name $currents {
        set value [dict get $written $name]
        set expected [dict get $reference $name]
        if {![near $value $expected 0.01]} {
            lappend misses [list $name $value $expected]
        }
        set difference [expr {$expected == 0 ? abs($value) : abs($value / $expected - 1)}]
        if {$difference >= $largest} {
            set largest $difference
            set largest_name $name
        }
    }
    set t90 [dict get $written t90_ms]
    set t90_reference [dict get $reference t90_ms]
    if {abs($t90 - $t90_reference) > max(0.01 * abs($t90_reference), 1e-3)} {
        lappend misses [list t90_ms $t90 $t90_reference]
    }
    set positive [expr {$t90 >= 0 && $t90_reference >= 0}]
    foreach name $currents {
        set positive [expr {$positive && [dict get $written $name] > 0 && [dict get $reference $name] > 0}]
    }

    puts [format "hand-tolerance-1: largest difference %.4f %% in %s (%s against %s nA), t90 %.4f ms against %.4f ms" \
        [expr {100 * $largest}] $largest_name [dict get $written $largest_name] \
        [dict get $reference $largest_name] $t90 $t90_reference]
    list [llength $samples] $positive $misses
} -result {20 1 {}}

# LOOP BENCH

source [file join $root benches states.tcl]

proc hand_states {folder} {
    states::figures [files::read_text [file join $folder loop_points.txt] points]
}

# The bench's ramp at tt, run once for both checks
proc hand_loop_ramp {} {
    set folder [file join $::hand_scratch loop_ramp]
    if {![file exists [file join $folder loop_points.txt]]} {
        hand_run loop_ramp [hand_deck [hand_inline loop_finger.sp loop.inc]] {}
    }
    return $folder
}

# The op bench prints no node voltage, so the check adds PG at its last
# operating point.
test hand-loop-1 {the stable zero of the loop bench lies within 1 mV of PG in the op bench's operating point} -body {
    set extra [list .control "let pg_op_v = v(xsbcs.pg)\[operating_last\]" "print pg_op_v" .endc]
    set pg_op [dict get [hand_run loop_op [hand_deck [hand_bench op_finger.sp] $extra] pg_op_v] pg_op_v]
    set figures [hand_states [hand_loop_ramp]]
    set on_pg [dict get $figures on_pg_v]

    puts [format "hand-loop-1: stable zero at PG = %.5f V, op bench PG = %.5f V (%+.3f mV)" \
        $on_pg $pg_op [expr {1e3 * ($on_pg - $pg_op)}]]
    list [dict get $figures on_states] [expr {abs($on_pg - $pg_op) <= 1e-3}]
} -result {1 1}

# The bench ramps PG over 1600 s because a DC sweep stops at the cold
# corners. At tt the DC sweep runs through, so it is the second simulation
# of the ramp. The currents are compared where they exceed 5 pA, except on
# the turn of KICK, where the current doubles from one point to the next and
# a shift of a fraction of a step moves it by orders. The turn itself is
# compared by the voltage at which the current passes 1 uA.
test hand-loop-2 {the ramp's drawn current agrees within 1 % with a DC sweep of PG at tt, and its turn within 1 mV} -body {
    set ramp [hand_inline loop_finger.sp loop.inc]
    set dc [string map [list "tran 2 1620 20 2\nlinearize\n" "dc vhold 1.6 0 -0.002\n"] $ramp]
    if {$dc eq $ramp} {
        error "the loop bench holds no 'tran 2 1620 20 2' and 'linearize' lines"
    }
    hand_run loop_dc [hand_deck $dc] {}
    lassign [states::read_points [files::read_text [file join [hand_loop_ramp] loop_points.txt] points]] ramp_pg ramp_drawn
    lassign [states::read_points [files::read_text [file join $hand_scratch loop_dc loop_points.txt] points]] dc_pg dc_drawn

    set compared 0
    set worst 0.0
    set worst_pg {}
    set count [llength $dc_pg]
    for {set index 1} {$index < $count - 1} {incr index} {
        set current [lindex $dc_drawn $index]
        set steep 0
        foreach neighbour [list [lindex $dc_drawn [expr {$index - 1}]] [lindex $dc_drawn [expr {$index + 1}]]] {
            if {abs($current) > 2 * abs($neighbour) || abs($neighbour) > 2 * abs($current)} {
                set steep 1
            }
        }
        if {abs($current) < 5e-12 || $steep} {
            continue
        }
        set pg [lindex $dc_pg $index]
        set difference [expr {abs([states::at $ramp_pg $ramp_drawn $pg] / $current - 1)}]
        incr compared
        if {$difference > $worst} {
            set worst $difference
            set worst_pg $pg
        }
    }

    set turns {}
    foreach pg [list $ramp_pg $dc_pg] drawn [list $ramp_drawn $dc_drawn] {
        set shifted [lmap value $drawn {expr {$value - 1e-6}}]
        lappend turns [lindex [lsearch -inline -index 1 [states::zeros $pg $shifted] 1] 0]
    }
    lassign $turns ramp_turn dc_turn

    puts [format "hand-loop-2: %d points above 5 pA off the turn, largest difference %.3f %% at PG = %.3f V" \
        $compared [expr {100 * $worst}] $worst_pg]
    puts [format "hand-loop-2: 1 uA passed at PG = %.4f V in the ramp and %.4f V in the DC sweep" $ramp_turn $dc_turn]
    list [expr {$compared > 400}] [expr {$worst <= 0.01}] [expr {abs($ramp_turn - $dc_turn) <= 1e-3}]
} -result {1 1 1}

# LEAST PULL
# The row fails when the pull is too small, so a bench that read above the
# true pull would pass it wrongly. Both checks are one-sided: the bench's
# least pull may lie at most 5 % above its second simulation.

# The loop bench of the finger schematic at a process, temperature and
# supply, with its ramp slowed by a whole factor and a point every 2 mV
proc hand_loop_deck {process celsius supply slower} {
    set bench [hand_inline loop_finger.sp loop.inc]
    set end [expr {20 + 1600 * $slower}]
    set step [expr {2 * $slower}]
    set changed [string map [list "pwl(0 0.6 5 1.6 20 1.6 1620 0)" "pwl(0 0.6 5 1.6 20 1.6 $end 0)" \
        "tran 2 1620 20 2\n" "tran $step $end 20 $step\n"] $bench]
    if {$slower != 1 && $changed eq $bench} {
        error "the loop bench holds no ramp of 1600 s from 20 s to slow down"
    }
    string map [list ".lib cornerMOShv.lib mos_tt\n" ".lib cornerMOShv.lib mos_$process\n" \
        ".temp $sbcs::temperature\n" ".temp $celsius\n" ".param vdd=$sbcs::supply\n" ".param vdd=$supply\n"] \
        [hand_deck $changed]
}

proc hand_loop_run {label process celsius supply slower} {
    hand_run $label [hand_loop_deck $process $celsius $supply $slower] {}
    hand_states [file join $::hand_scratch $label]
}

# At tt the ramp is close to steady and a DC sweep of the held PG runs
# through at 2.7 V, so the sweep's drawn current at the PG of the ramp's
# least pull is the reference, as in hand-loop-2.
test hand-pull-1 {at tt and 2.7 V the least pull is at most 5 % above a DC sweep's current at its PG} -body {
    set figures [hand_loop_run pull_tt tt 27 2.7 1]
    set least [dict get $figures least_pull_na]
    set pg [dict get $figures least_pull_pg_v]

    set deck [hand_loop_deck tt 27 2.7 1]
    set dc [regsub -line {^VSUPPLY VDD 0 .*$} $deck "VSUPPLY VDD 0 dc 2.7"]
    set dc [string map [list "tran 2 1620 20 2\nlinearize\n" "dc vhold 1.6 0 -0.002\n"] $dc]
    if {![string match "*dc vhold*" $dc] || ![string match "*VSUPPLY VDD 0 dc 2.7\n*" $dc]} {
        error "the loop bench's supply or sweep lines were not found"
    }
    hand_run pull_tt_dc $dc {}
    lassign [states::read_points [files::read_text [file join $hand_scratch pull_tt_dc loop_points.txt] points]] dc_pg dc_drawn
    set drawn [expr {1e9 * [states::at $dc_pg $dc_drawn $pg]}]

    puts [format "hand-pull-1: least pull %.4f pA at PG = %.3f V, DC sweep there %.4f pA (%+.2f %%)" \
        [expr {1e3 * $least}] $pg [expr {1e3 * $drawn}] [expr {100 * ($least / $drawn - 1)}]]
    list [expr {$drawn > 0}] [expr {$least <= 1.05 * $drawn}]
} -result {1 1}

# At ss_cold no DC operating point converges near the least pull, so the
# reference is the same deck ramped four times slower.
test hand-pull-2 {at ss_cold and 2.7 V the least pull is at most 5 % above that of a ramp four times slower} -body {
    set bench [hand_loop_run pull_ss_cold ss -20 2.7 1]
    set slow [hand_loop_run pull_ss_cold_slow ss -20 2.7 4]
    set least [dict get $bench least_pull_na]
    set reference [dict get $slow least_pull_na]
    puts [format "hand-pull-2: least pull %.4f pA at the bench's rate, %.4f pA at a quarter of it (%+.2f %%)" \
        [expr {1e3 * $least}] [expr {1e3 * $reference}] [expr {100 * ($least / $reference - 1)}]]
    list [expr {$reference > 0}] [expr {$least <= 1.05 * $reference}]
} -result {1 1}
