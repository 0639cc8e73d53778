source [file join [file dirname [info script]] sbcs.tcl]

namespace eval pareto {
    # SEARCH
    variable population 10
    variable archive_size 100
    variable divisions 8
    variable crossover 0.7
    variable mutation_sigma 0.1
    variable retries 20
    variable searches {pesa random}
    variable record_from 200
    variable record_step 100

    # The budget grows by a step while the last step gained more than 1 %
    # of hypervolume, up to the most evaluations allowed
    variable gain_limit 0.01

    # GENOME
    # Each gene is held in 0 to 1 and decoded on a scale. Levels are on a
    # log scale and rounded to three figures, so that the options of a
    # point can be typed into omeris size. The loop devices stay in weak
    # inversion, since wider ranges left most random draws too large in
    # area or too poor in mismatch to be worth simulating.
    variable genes {
        if2    {log 1 10}
        vs     {linear 50 100}
        ifp    {log 0.03 0.3}
        ifx    {log 0.005 0.05}
        if4    {log 0.002 0.01}
        m12    {step 1 10 0.5}
        m34    {step 1 10 0.5}
        mx     {step 1 10 0.5}
        mp     {step 1 10 0.5}
        scheme {choice long stack}
    }

    # FEASIBILITY
    variable corners {tt ss_cold ff_hot}
    variable iref_min 2.75
    variable iref_max 9
    variable power_max 135
    variable spread_max 1
    variable tc_max 0.6
    variable line_max 9
    variable sigma_max 4.5
    variable area_max 50000

    # An on-state or a start below 0.25 nA is the zero state, a tenth of the
    # window's lower end, and is logged as such.
    variable zero_na 0.25

    # BENCH
    variable line_supplies {2.7 3.0 3.6}
    variable temperatures {-20 3.5 56 85}
    variable starts {on zero pg}
    variable start_drop 1.0
    variable load "w=10u l=10u ng=1"
    variable spice_options "abstol=1e-16 reltol=1e-5"

    # HYPERVOLUME
    # The reference point is the area row and the TC and line bounds, in
    # the order of the objectives.
    variable objectives {area_um2 tc_pct_per_c line_pct_per_v}
    variable reference [list $area_max $tc_max $line_max]

    # CHOICE
    # The project's iref_target row holds Iref at tt within 15 % of 4.8 nA
    variable target_tolerance 0.15

    variable columns [list index if2 vs ifp ifx if4 m12 m34 mx mp scheme area_um2 tc_pct_per_c \
        line_pct_per_v iref_finger_na iref_stack_na iref_low_na iref_high_na power_nw \
        spread_pct sigma_mean_pct]
}

proc pareto::fail {message} {
    return -level 2 -code error -errorcode {OMERIS PARETO} $message
}

# RANDOM NUMBERS

# A 48-bit linear congruential generator, so that a seed gives the same
# stream on every machine and no other code shares its state
proc pareto::seed {value} {
    variable state
    if {![regexp {^[0-9]+$} $value]} {
        fail "seed '$value' is not a whole number"
    }
    set state [expr {($value ^ 0x5DEECE66D) & 0xFFFFFFFFFFFF}]
}

proc pareto::uniform {} {
    variable state
    set state [expr {(0x5DEECE66D * $state + 0xB) & 0xFFFFFFFFFFFF}]
    return [expr {($state >> 17) / 2147483648.0}]
}

proc pareto::pick {count} {
    return [expr {min($count - 1, int([uniform] * $count))}]
}

proc pareto::normal {} {
    set radius [expr {sqrt(-2.0 * log(1.0 - [uniform]))}]
    return [expr {$radius * cos(2.0 * acos(-1.0) * [uniform])}]
}

# GENOME

proc pareto::draw {} {
    variable genes
    return [lmap {name gene} $genes {uniform}]
}

proc pareto::mix {first second} {
    return [lmap a $first b $second {expr {[uniform] < 0.5 ? $a : $b}}]
}

# Each gene moves with a chance of one in the genome's length, and one
# gene chosen at random moves when none did. A moved level or width takes
# a normal step and is reflected at the ends, and a moved choice flips.
proc pareto::mutate {genome} {
    variable genes
    set count [llength $genome]
    set chance [expr {1.0 / $count}]
    set moved {}
    for {set k 0} {$k < $count} {incr k} {
        if {[uniform] < $chance} {
            lappend moved $k
        }
    }
    if {[llength $moved] == 0} {
        lappend moved [pick $count]
    }
    foreach k $moved {
        lset genome $k [move [lindex $genome $k] [lindex $genes [expr {2 * $k + 1}] 0]]
    }
    return $genome
}

proc pareto::move {value kind} {
    variable mutation_sigma
    if {$kind eq "choice"} {
        return [expr {1.0 - $value}]
    }
    set value [expr {abs($value + $mutation_sigma * [normal])}]
    if {$value > 1.0} {
        set value [expr {2.0 - $value}]
    }
    return [expr {min(1.0, max(0.0, $value))}]
}

proc pareto::decode {genome} {
    variable genes
    set point [dict create]
    foreach value $genome {name gene} $genes {
        set scale [lassign $gene kind]
        switch -- $kind {
            log {
                lassign $scale low high
                set decoded [format %.3g [expr {$low * pow(double($high) / $low, $value)}]]
            }
            linear {
                lassign $scale low high
                set decoded [format %.3g [expr {$low + $value * ($high - $low)}]]
            }
            step {
                lassign $scale low high step
                set count [expr {round($value * ($high - $low) / $step)}]
                set decoded [format %g [expr {$low + $count * $step}]]
            }
            choice {
                set decoded [lindex $scale [expr {min([llength $scale] - 1, int($value * [llength $scale]))}]]
            }
        }
        dict set point $name $decoded
    }
    return $point
}

proc pareto::size_options {point} {
    variable genes
    dict with point {}
    return [list -if2 $if2 -vs $vs -ifp $ifp -ifx $ifx -if4 $if4 -scheme $scheme \
        -width [list m12 $m12 m34 $m34 mx $mx mp $mp]]
}

# DOMINANCE

# All objectives are minimised. Equal points do not dominate each other.
proc pareto::dominates {first second} {
    set better 0
    foreach a $first b $second {
        if {$a > $b} {
            return 0
        }
        if {$a < $b} {
            set better 1
        }
    }
    return $better
}

# Hyper-grid box of every archive member, over the archive's own range
proc pareto::boxes {archive} {
    variable divisions
    set count [llength [dict get [lindex $archive 0] objectives]]
    set lows {}
    set highs {}
    for {set k 0} {$k < $count} {incr k} {
        set values [lmap member $archive {lindex [dict get $member objectives] $k}]
        lappend lows [tcl::mathfunc::min {*}$values]
        lappend highs [tcl::mathfunc::max {*}$values]
    }
    return [lmap member $archive {
        lmap value [dict get $member objectives] low $lows high $highs {
            expr {$high > $low ? min($divisions - 1, int(($value - $low) / ($high - $low) * $divisions)) : 0}
        }
    }]
}

proc pareto::squeeze {archive} {
    set boxes [boxes $archive]
    set counts [dict create]
    foreach box $boxes {
        dict incr counts $box
    }
    return [lmap box $boxes {dict get $counts $box}]
}

# Binary tournament on the squeeze factor, a tie going to a coin
proc pareto::tournament {archive first second} {
    set squeeze [squeeze $archive]
    set a [lindex $squeeze $first]
    set b [lindex $squeeze $second]
    if {$a < $b} {
        return $first
    }
    if {$b < $a} {
        return $second
    }
    return [expr {[uniform] < 0.5 ? $first : $second}]
}

proc pareto::select {archive} {
    set count [llength $archive]
    return [lindex $archive [tournament $archive [pick $count] [pick $count]]]
}

# A member of the most crowded box goes, chosen at random among all the
# members of the most crowded boxes
proc pareto::truncate {archive} {
    set squeeze [squeeze $archive]
    set most [tcl::mathfunc::max {*}$squeeze]
    set crowded [lsearch -all -exact $squeeze $most]
    return [lreplace $archive [set victim [lindex $crowded [pick [llength $crowded]]]] $victim]
}

# A point enters when no member dominates or equals it, and pushes out the
# members it dominates
proc pareto::insert {archive point} {
    variable archive_size
    set objectives [dict get $point objectives]
    foreach member $archive {
        set other [dict get $member objectives]
        if {$other eq $objectives || [dominates $other $objectives]} {
            return $archive
        }
    }
    set kept [lmap member $archive {
        if {[dominates $objectives [dict get $member objectives]]} {
            continue
        }
        set member
    }]
    lappend kept $point
    if {[llength $kept] > $archive_size} {
        set kept [truncate $kept]
    }
    return $kept
}

# HYPERVOLUME

# Share of the box between the origin and the reference point that the
# points dominate, by slices along the third objective
proc pareto::hypervolume {points reference} {
    lassign $reference r1 r2 r3
    set inside {}
    foreach point $points {
        lassign $point a b c
        if {$a < $r1 && $b < $r2 && $c < $r3} {
            lappend inside [list $a $b $c]
        }
    }
    set inside [lsort -real -index 2 $inside]
    set volume 0.0
    set count [llength $inside]
    for {set k 0} {$k < $count} {incr k} {
        set next [expr {$k + 1 < $count ? [lindex $inside [expr {$k + 1}] 2] : $r3}]
        set depth [expr {$next - [lindex $inside $k 2]}]
        if {$depth > 0} {
            set volume [expr {$volume + $depth * [area [lrange $inside 0 $k] $r1 $r2]}]
        }
    }
    return [expr {$volume / (double($r1) * $r2 * $r3)}]
}

proc pareto::area {points r1 r2} {
    set sorted [lsort -real -index 0 $points]
    set total 0.0
    set best $r2
    set count [llength $sorted]
    for {set k 0} {$k < $count} {incr k} {
        set best [expr {min($best, [lindex $sorted $k 1])}]
        set next [expr {$k + 1 < $count ? [lindex $sorted [expr {$k + 1}] 0] : $r1}]
        set total [expr {$total + ($next - [lindex $sorted $k 0]) * ($r2 - $best)}]
    }
    return $total
}

# KIT CORNERS

# Parameters of the hv corner sections, so that one deck can move between
# corners with alterparam and reset
proc pareto::corner_parameters {kit_root} {
    set path [file join $kit_root libs.tech ngspice models cornerMOShv.lib]
    set text [files::read_text $path "corner library"]
    set result [dict create]
    foreach process $char::processes {
        if {![regexp -nocase "\n\\.LIB mos_$process\n(.*?)\n\\.ENDL mos_$process" $text -> body]} {
            fail "corner library $path has no section mos_$process"
        }
        set values {}
        foreach line [split $body \n] {
            if {[regexp {^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
                if {![finite $value]} {
                    fail "corner library $path: $name in mos_$process is '$value'"
                }
                lappend values $name $value
            }
        }
        if {[llength $values] == 0} {
            fail "corner library $path has no parameters in mos_$process"
        }
        dict set result $process $values
    }
    set names [dict keys [dict get $result tt]]
    dict for {process values} $result {
        if {[dict keys $values] ne $names} {
            fail "corner library $path: mos_$process does not set the parameters of mos_tt"
        }
    }
    return $result
}

proc pareto::corner {name} {
    foreach entry [char::corners] {
        if {[lindex $entry 0] eq $name} {
            return [lrange $entry 1 2]
        }
    }
    fail "unknown corner '$name'"
}

proc pareto::finite {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# DECK

# One deck for both variants of a sizing. Both copies hang on one supply
# through their own meters and start from the same kind of nodeset, which
# alterparam and reset move between starts and corners. The operating
# points come first and the sweeps last, and the deck stops at the first
# analysis that fails, since one failure makes the candidate infeasible.
# Every figure is printed once as "name = value", and the deck returns
# with the list of names it prints.
proc pareto::deck {title loaded parameters op_corners line_corners temp_processes} {
    variable starts
    variable line_supplies
    variable temperatures
    variable load
    variable spice_options
    set supply $sbcs::supply
    set nodes {VX VS9 G12 G34 NG PG}
    set names {}

    # CIRCUIT
    set states [dict create]
    foreach variant $sbcs::variants {
        dict set states $variant [dict get [sbcs::on_state $loaded $variant] nodes]
    }
    set lines [list "* $title" ".lib cornerMOShv.lib mos_tt" ".option $spice_options" \
        ".param [join [lmap {name value} [start_values $states on $supply] {string cat $name=$value}]]" \
        "VDD VDD 0 $supply"]
    foreach variant $sbcs::variants {
        lappend lines "" [string trimright [sbcs::netlist_text $loaded $variant "the candidate sizing" sbcs_$variant 0]] \
            "VMETER_$variant VDD VDD_$variant 0" \
            "x$variant VDD_$variant 0 IREF_$variant sbcs_$variant" \
            "VLOAD_$variant IREF_$variant LOAD_$variant 0" \
            "XLOAD_$variant LOAD_$variant LOAD_$variant 0 0 [kit::model n] $load" \
            ".nodeset [join [lmap node $nodes {
                set name ${variant}_[string tolower $node]
                string cat v(x$variant.[string tolower $node])=\{$name\}
            }]]"
    }
    lappend lines "" ".control" "set num_threads=1"

    lappend lines [optran]

    # OPERATING POINTS
    set applied [dict create process tt start on]
    foreach corner $op_corners {
        lassign [corner $corner] process celsius
        foreach start $starts {
            lappend lines "* $corner from the $start start" {*}[settle applied $parameters $states $process $start] \
                "option temp=$celsius" "destroy all" "op" {*}[stop_on_failure ${corner}_$start]
            set printed {}
            foreach variant $sbcs::variants {
                set figure ${variant}_${corner}_$start
                lappend lines "let ${figure}_iref_na = i(VLOAD_$variant) * 1e9" \
                    "let ${figure}_supply_na = i(VMETER_$variant) * 1e9"
                lappend printed ${figure}_iref_na ${figure}_supply_na
            }
            lappend lines "print [join $printed]"
            lappend names {*}$printed
        }
    }

    # SWEEPS
    # Each sweep leaves the nominal supply or temperature in both
    # directions, so that no point is reached from another branch.
    set sweeps {}
    foreach corner $line_corners {
        lappend sweeps $corner VDD $supply $line_supplies [lindex [corner $corner] 1] line vdd "v(VDD)"
    }
    foreach process $temp_processes {
        set corner [char::corner $process 27]
        lappend sweeps $corner temp [lindex [corner $corner] 1] $temperatures [lindex [corner $corner] 1] \
            temp celsius {"temp-sweep"}
    }
    foreach {corner source nominal values celsius what key scale} $sweeps {
        lassign [corner $corner] process
        lappend lines "* $corner $what sweeps" {*}[settle applied $parameters $states $process on] \
            "option temp=$celsius"
        set index 0
        set order [sweep_order $values $nominal]
        foreach direction {below above} {
            set points [lmap value $order {
                if {($direction eq "below") != ($value < $nominal)} continue
                set value
            }]
            if {[llength $points] == 0} {
                continue
            }
            set step [format %g [expr {[lindex $points 0] - $nominal}]]
            lappend lines "destroy all" "dc $source $nominal [lindex $points end] $step" \
                {*}[stop_on_failure ${corner}_${what}_$direction [expr {[llength $points] + 1}]]
            set printed {}
            foreach value $points point [range [llength $points]] {
                incr index
                incr point
                set figure ${corner}_$what$index
                lappend lines "let ${figure}_$key = $scale\[$point\]"
                lappend printed ${figure}_$key
                foreach variant $sbcs::variants {
                    lappend lines "let ${variant}_${figure}_iref_na = i(VLOAD_$variant)\[$point\] * 1e9"
                    lappend printed ${variant}_${figure}_iref_na
                }
            }
            lappend lines "print [join $printed]"
            lappend names {*}$printed
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [list [join $lines \n]\n $names]
}

# ngspice 45 falls back on a 10 us transient when every stepping fails,
# and takes its last point as the operating point. A block that settles in
# milliseconds is nowhere near its state by then, so the fallback is off
# and such an operating point fails. Source stepping is off too, since in
# the trial decks we read it failed wherever it was reached and took seconds.
# A reset restores both, so the line follows every reset.
proc pareto::optran {} {
    return "optran 1 1 0 0 1u 0"
}

# The alterparam lines and reset that move the deck to a process and a
# start, none when it is there already
proc pareto::settle {appliedName parameters states process start} {
    upvar 1 $appliedName applied
    set lines {}
    if {$start ne [dict get $applied start]} {
        foreach {name value} [start_values $states $start $sbcs::supply] {
            lappend lines "alterparam $name=$value"
        }
        dict set applied start $start
    }
    if {$process ne [dict get $applied process]} {
        foreach {name value} [dict get $parameters $process] {
            lappend lines "alterparam $name=$value"
        }
        dict set applied process $process
    }
    if {[llength $lines] > 0} {
        lappend lines "reset" [optran]
    }
    return $lines
}

# A failed analysis leaves an empty plot, and a DC sweep that aborts
# leaves the points it reached, so the deck checks for every point it
# asked for, then says which analysis failed and stops
proc pareto::stop_on_failure {label {count 1}} {
    return [list "if length(i(VLOAD_[lindex $sbcs::variants 0])) >= $count" "let converged = 1" "else" \
        "echo analysis $label failed" "quit" "end"]
}

# Nodeset parameters of both copies for one kind of start
proc pareto::start_values {states start supply} {
    variable start_drop
    set values {}
    dict for {variant state} $states {
        foreach node {VX VS9 G12 G34 NG PG} {
            switch -- $start {
                on {
                    set value [expr {$node eq "PG" ? $supply - [dict get $state PG_DROP] : [dict get $state $node]}]
                }
                zero {
                    set value 0
                }
                pg {
                    set value [expr {$node eq "PG" ? $supply - $start_drop : 0}]
                }
            }
            lappend values ${variant}_[string tolower $node] [format %.5f $value]
        }
    }
    return $values
}

proc pareto::range {count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values $k
    }
    return $values
}

# RESULTS

# Figures that the deck printed, failing on a missing, repeated or
# garbled one. A failed analysis that the deck announced fails with a code
# of its own, since it makes the candidate infeasible rather than stopping
# the search.
proc pareto::figures {output names} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (.*)$} [string trim $line] -> name value] && $name in $names} {
            if {[dict exists $found $name]} {
                fail "ngspice printed $name twice"
            }
            if {![finite [string trim $value]]} {
                fail "ngspice printed $name as '[string trim $value]'"
            }
            dict set found $name [expr {double([string trim $value])}]
        }
    }
    if {[regexp -line {^analysis (\S+) failed$} $output -> label]} {
        return -code error -errorcode {OMERIS PARETO ANALYSIS} "the $label analysis did not converge"
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "ngspice printed no $name"
        }
    }
    return $found
}

# Feasibility and objectives from the figures of one deck and the
# engine's estimates per variant. Every bound that fails gives a reason.
proc pareto::judge {figures estimates} {
    variable corners
    variable iref_min
    variable iref_max
    variable power_max
    variable spread_max
    variable tc_max
    variable line_max
    variable sigma_max
    set reasons {}
    set worst [dict create area_um2 0 tc_pct_per_c 0 line_pct_per_v 0 power_nw 0 \
        spread_pct 0 sigma_mean_pct 0 iref_low_na Inf iref_high_na 0]

    foreach variant $sbcs::variants {
        dict with estimates $variant {}
        raise worst area_um2 $area_um2
        raise worst sigma_mean_pct $sigma_mean_pct
        if {$sigma_mean_pct > $sigma_max} {
            lappend reasons "$variant: sigma/mean [format %.3f $sigma_mean_pct] % above $sigma_max %"
        }

        # CORNERS
        foreach corner $corners {
            set point [operating $figures $variant $corner]
            dict with point {}
            lappend reasons {*}[lmap problem $problems {string cat "$variant at $corner: " $problem}]
            dict set worst iref_low_na [expr {min([dict get $worst iref_low_na], $iref_na)}]
            raise worst iref_high_na $iref_na
            raise worst power_nw $power_nw
            raise worst spread_pct $spread_pct
            if {$iref_na >= 0 && ($iref_na < $iref_min || $iref_na > $iref_max)} {
                lappend reasons "$variant at $corner: Iref [format %.4g $iref_na] nA outside $iref_min to $iref_max nA"
            }
            if {$power_nw > $power_max} {
                lappend reasons "$variant at $corner: power [format %.4g $power_nw] nW above $power_max nW"
            }
            if {$spread_pct > $spread_max} {
                lappend reasons "$variant at $corner: the starts reach [format %.4g $low_na] to [format %.4g $high_na] nA, a spread of [format %.3g $spread_pct] % above $spread_max %"
            }
        }

        # LINE AND TEMPERATURE AT TT
        set line [line_pct $figures $variant tt]
        raise worst line_pct_per_v $line
        if {$line > $line_max} {
            lappend reasons "$variant: line sensitivity [format %.4g $line] %/V above $line_max %/V"
        }
        set tc [tc_pct $figures $variant tt]
        raise worst tc_pct_per_c $tc
        if {$tc > $tc_max} {
            lappend reasons "$variant: temperature coefficient [format %.4g $tc] %/C above $tc_max %/C"
        }
        dict set worst iref_${variant}_na [dict get $figures ${variant}_tt_on_iref_na]
    }
    return [dict create feasible [expr {[llength $reasons] == 0}] reasons $reasons \
        objectives [list [dict get $worst area_um2] [dict get $worst tc_pct_per_c] [dict get $worst line_pct_per_v]] \
        summary $worst]
}

proc pareto::raise {worstName key value} {
    upvar 1 $worstName worst
    dict set worst $key [expr {max([dict get $worst $key], $value)}]
}

# Iref, power and the spread over the starts at one corner. A start that
# lands in the zero state or at a current out of the load is a problem.
proc pareto::operating {figures variant corner} {
    variable starts
    variable zero_na
    set currents {}
    set problems {}
    foreach start $starts {
        set current [dict get $figures ${variant}_${corner}_${start}_iref_na]
        if {$current < 0} {
            lappend problems "the $start start ends at a current out of the load, [format %.4g $current] nA, which is no physical state"
        } elseif {$current < $zero_na} {
            lappend problems "the $start start lands in the zero state ([format %.4g $current] nA)"
        }
        lappend currents $current
    }
    set low [tcl::mathfunc::min {*}$currents]
    set high [tcl::mathfunc::max {*}$currents]
    set mean [mean $currents]
    return [dict create iref_na [lindex $currents 0] \
        power_nw [expr {$sbcs::supply * [dict get $figures ${variant}_${corner}_on_supply_na]}] \
        low_na $low high_na $high spread_pct [expr {$mean > 0 ? 100.0 * ($high - $low) / $mean : Inf}] \
        problems $problems]
}

# (Imax - Imin) / (I at 3.3 V x 0.9 V), as the line row defines it
proc pareto::line_pct {figures variant corner} {
    variable line_supplies
    set supply $sbcs::supply
    set currents [sweep_currents $figures $variant $corner line vdd V $line_supplies $supply]
    set nominal [lindex $currents 0]
    set values [concat $supply $line_supplies]
    set span [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [expr {$nominal > 0 ? 100.0 * ([tcl::mathfunc::max {*}$currents] - [tcl::mathfunc::min {*}$currents]) / ($nominal * $span) : Inf}]
}

# (Imax - Imin) / (Imean x 105 C), as the temperature row defines it
proc pareto::tc_pct {figures variant process} {
    variable temperatures
    set corner [char::corner $process 27]
    set celsius [lindex [corner $corner] 1]
    set currents [sweep_currents $figures $variant $corner temp celsius C $temperatures $celsius]
    set mean [mean $currents]
    set values [concat $celsius $temperatures]
    set span [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [expr {$mean > 0 ? 100.0 * ([tcl::mathfunc::max {*}$currents] - [tcl::mathfunc::min {*}$currents]) / ($mean * $span) : Inf}]
}

# The on-state current at the nominal point and along both sweeps, after a
# check that each printed point lies where the sweep was asked to go
proc pareto::sweep_currents {figures variant corner what key unit values nominal} {
    set currents [list [dict get $figures ${variant}_${corner}_on_iref_na]]
    foreach value [sweep_order $values $nominal] index [range [llength $values]] {
        set figure ${corner}_$what[expr {$index + 1}]
        set printed [dict get $figures ${figure}_$key]
        if {abs($printed - $value) > 1e-6} {
            fail "the $what sweep at $corner printed point [expr {$index + 1}] at $printed $unit, not $value $unit"
        }
        lappend currents [dict get $figures ${variant}_${figure}_iref_na]
    }
    return $currents
}

# Supplies in the order that the two sweeps reach them
proc pareto::sweep_order {supplies nominal} {
    set below [lsort -real -decreasing [lmap value $supplies {
        if {$value >= $nominal} continue
        set value
    }]]
    set above [lsort -real [lmap value $supplies {
        if {$value <= $nominal} continue
        set value
    }]]
    return [concat $below $above]
}

proc pareto::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# EVALUATION

# Sizes, estimates and simulates one generation. Candidates come back in
# the order they went in, whatever the order in which ngspice finished.
proc pareto::evaluate {context batch} {
    variable corners
    dict with context {}
    set results [dict create]
    set jobs {}
    set decks [dict create]
    foreach candidate $batch {
        lassign $candidate index genome
        set point [decode $genome]
        set name [format c%04d $index]
        set path [file join $candidates $name.tcl]
        dict set results $index [dict create index $index point $point feasible 0 reasons {}]
        set options [size_options $point]

        # SIZING
        # A point that the engine cannot size, such as one with a device
        # outside the model's range, is infeasible.
        if {[catch {sbcs::size $model $constants {*}$options} sizing details]} {
            propagate_foreign $sizing $details
            dict set results $index reasons [list "sizing: $sizing"]
            continue
        }
        if {[catch {
            files::write_file $path [sbcs::sizing_text $sizing "candidate $index of omeris pareto" \
                [list omeris size {*}$options]]
            sbcs::load_sizing $path
        } loaded details]} {
            propagate_foreign $loaded $details
            stop $index $loaded $path
        }
        # ESTIMATES
        # A point that the tiler cannot route is infeasible too.
        set estimates [dict create]
        if {[catch {
            foreach variant $sbcs::variants {
                dict set estimates $variant [dict create \
                    sigma_mean_pct [dict get $sizing mismatch $variant sigma_mean_pct] \
                    area_um2 [dict get [sbcs::area_estimate $loaded $variant] area_um2]]
            }
        } message details]} {
            propagate_foreign $message $details
            dict set results $index reasons [list "layout: $message"]
            continue
        }

        # SCREEN
        set reasons [screen $estimates]
        if {[llength $reasons] > 0} {
            dict set results $index reasons $reasons
            continue
        }
        if {[catch {deck "omeris pareto candidate $index" $loaded $parameters $corners {tt} {tt}} built details]} {
            propagate_foreign $built $details
            stop $index $built $path
        }
        lassign $built text names
        dict set decks $name [list $index $names $estimates]
        lappend jobs [list $name $text {}]
    }

    # SIMULATION
    set outcome [ngspice::schedule $jobs $folders $simulator $kit \
        [expr {[dict exists $context simulated] ? [dict get $context simulated] : ""}]]
    dict for {name entry} $decks {
        lassign $entry index names estimates
        lassign [dict get $outcome $name] folder status output
        set verdict [score $index [file join $folder $name.log] $status $output $names $estimates]
        dict set results $index [dict merge [dict get $results $index] $verdict]
    }
    return [lmap candidate $batch {dict get $results [lindex $candidate 0]}]
}

# A block larger than the area row is not simulated, because its
# thousands of units make ngspice's fallbacks run for many minutes, nor is
# one whose mismatch estimate already fails. Each takes the worse variant.
proc pareto::screen {estimates} {
    variable area_max
    variable sigma_max
    set largest [tcl::mathfunc::max {*}[lmap variant $sbcs::variants {dict get $estimates $variant area_um2}]]
    if {$largest > $area_max} {
        return [list [format "area estimate %.0f um2 above the %s um2 of the area row" $largest $area_max]]
    }
    set worst [tcl::mathfunc::max {*}[lmap variant $sbcs::variants {dict get $estimates $variant sigma_mean_pct}]]
    if {$worst > $sigma_max} {
        return [list [format "sigma/mean %.3f %% above %s %%" $worst $sigma_max]]
    }
    return {}
}

# Verdict on one simulated candidate. An analysis that the deck reports as
# failed makes the candidate infeasible whatever the exit status, since
# the deck quits right after saying so. A run that ends in any other way
# without every figure printed once and readable stops the search.
proc pareto::score {index log status output names estimates} {
    if {[catch {figures $output $names} figures details]} {
        propagate_foreign $figures $details
        if {[dict get $details -errorcode] eq {OMERIS PARETO ANALYSIS}} {
            return [dict create feasible 0 reasons [list "$figures (log $log)"]]
        }
        stop $index [expr {$status ne "" ? $status : $figures}] $log
    }
    if {$status ne ""} {
        stop $index $status $log
    }
    if {[catch {judge $figures $estimates} verdict details]} {
        propagate_foreign $verdict $details
        stop $index $verdict $log
    }
    return $verdict
}

# An error that is not the project's own is a fault in the code, and goes
# on up as it came
proc pareto::propagate_foreign {message details} {
    if {[lindex [dict get $details -errorcode] 0] ne "OMERIS"} {
        return -options $details $message
    }
}

# A failure of the tool stops the search with the candidate and the file
# to read
proc pareto::stop {index message path} {
    return -level 2 -code error -errorcode {OMERIS PARETO TOOL} "candidate $index: $message (see $path)"
}

# SEARCH

# Generations of the internal population size. PESA breeds from the
# archive once it holds a point; the random search draws every candidate
# from the same stream as PESA's first generation. PESA's budget grows
# while the last step of evaluations gained more than the gain limit, the
# random search keeps its budget.
proc pareto::search {context search seed budget progress {most {}}} {
    variable population
    variable crossover
    variable reference
    variable record_from
    variable record_step
    variable retries
    if {$most eq ""} {
        set most $budget
    }
    seed $seed
    if {$progress ne ""} {
        dict set context simulated [list apply {{progress search name status done total} {
            {*}$progress [format "pareto %s: %s simulated, %d of %d of this generation" $search $name $done $total]
        }} $progress $search]
    }
    set archive {}
    set results {}
    set record {}
    set seen [dict create]
    set done 0
    while {$done < $budget} {
        set count [expr {min($population, $budget - $done)}]
        set batch {}
        for {set k 1} {$k <= $count} {incr k} {

            # A child that decodes to a point already scored breeds again,
            # up to a fixed number of tries
            for {set try 0} {$try < $retries} {incr try} {
                if {$search eq "random" || [llength $archive] == 0} {
                    set genome [draw]
                } elseif {[uniform] < $crossover} {
                    set genome [mutate [mix [dict get [select $archive] genome] [dict get [select $archive] genome]]]
                } else {
                    set genome [mutate [dict get [select $archive] genome]]
                }
                if {![dict exists $seen [decode $genome]]} {
                    break
                }
            }
            dict set seen [decode $genome] 1
            lappend batch [list [expr {$done + $k}] $genome]
        }
        foreach result [evaluate $context $batch] candidate $batch {
            dict set result genome [lindex $candidate 1]
            lappend results $result
            if {[dict get $result feasible]} {
                set archive [insert $archive $result]
            }
        }
        incr done $count
        set volume [hypervolume [lmap member $archive {dict get $member objectives}] $reference]
        if {$done >= $record_from && $done % $record_step == 0} {
            lappend record $done $volume
        }
        if {$progress ne ""} {
            set feasible 0
            foreach result $results {
                incr feasible [dict get $result feasible]
            }
            {*}$progress [format "pareto %s: %d of %d evaluations, %d feasible, archive %d, hypervolume %.5f" \
                $search $done $budget $feasible [llength $archive] $volume]
        }
        if {$done == $budget && $search eq "pesa"} {
            set budget [extend $record $done $most]
            if {$budget > $done && $progress ne ""} {
                set before [dict get $record [expr {$done - $record_step}]]
                {*}$progress [format "pareto %s: the last %d evaluations gained %s of hypervolume, budget raised to %d" \
                    $search $record_step [expr {$before > 0 ? [format "%.1f %%" [expr {100.0 * ($volume / $before - 1.0)}]] : "all"}] $budget]
            }
        }
    }
    if {[lindex $record end-1] != $done} {
        lappend record $done [hypervolume [lmap member $archive {dict get $member objectives}] $reference]
    }
    return [dict create archive [lsort -integer -index 1 [lmap m $archive {list x [dict get $m index] $m}]] \
        results $results hypervolume $record evaluations $done]
}

# The budget after a run of done evaluations: one step more while the last
# step gained more than the gain limit, never above the most allowed
proc pareto::extend {record done most} {
    variable record_step
    variable gain_limit
    set earlier [expr {$done - $record_step}]
    if {![dict exists $record $earlier] || ![dict exists $record $done] || $done + $record_step > $most} {
        return $done
    }
    set before [dict get $record $earlier]
    if {$before <= 0 || [dict get $record $done] / $before - 1.0 > $gain_limit} {
        return [expr {$done + $record_step}]
    }
    return $done
}

# ARCHIVE FILE

proc pareto::row {member} {
    variable columns
    set values [dict merge [dict get $member point] [dict get $member summary] \
        [dict create index [dict get $member index]]]
    return [lmap column $columns {
        set value [dict get $values $column]
        expr {[string is double -strict $value] && $column ni {index m12 m34 mx mp} ? [format %.6g $value] : $value}
    }]
}

proc pareto::archive_text {command search seed budget found} {
    variable columns
    variable objectives
    variable reference
    set members [lmap entry [dict get $found archive] {lindex $entry 2}]
    set results [dict get $found results]
    set feasible [llength [lmap r $results {if {![dict get $r feasible]} continue; set r}]]
    set lines [list "# Generated by omeris pareto (lib/pareto.tcl). Rerun it rather than edit." \
        "set command [list $command]" \
        "set search $search" "set seed $seed" "set evaluations $budget" \
        "set feasible $feasible" \
        "set objectives [list $objectives]" "set reference [list $reference]" \
        "set hypervolume [list [dict map {count value} [dict get $found hypervolume] {format %.6f $value}]]" \
        "set columns [list $columns]" "set points \{"]
    foreach member $members {
        lappend lines "    [list [row $member]]"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc pareto::log_text {found} {
    set lines {}
    foreach result [dict get $found results] {
        set point [dict values [dict get $result point]]
        if {[dict get $result feasible]} {
            lappend lines [format "%4d feasible   %s objectives %s" [dict get $result index] $point \
                [lmap value [dict get $result objectives] {format %.5g $value}]]
        } else {
            lappend lines [format "%4d infeasible %s: %s" [dict get $result index] $point \
                [join [dict get $result reasons] "; "]]
        }
    }
    return [join $lines \n]\n
}

# COMMAND

proc pareto::run {root args} {
    variable searches
    dict with args {}
    if {${-search} ni $searches} {
        fail "unknown search '${-search}', expected pesa or random"
    }
    seed ${-seed}

    # Kit, engine and workers
    set kit_root [files::kit_root ${-kit}]
    set table [char::load_table ${-table}]
    set workers [ngspice::workers ${-workers}]
    set context [dict create model [sbcs::model $table $sbcs::temperature] \
        constants [sbcs::mismatch_constants $kit_root] \
        parameters [corner_parameters $kit_root] \
        simulator [ngspice::simulator ${-ngspice}] kit ${-kit} \
        folders [ngspice::folders ${-rundir} $workers [file join $kit_root libs.tech ngspice .spiceinit]] \
        candidates [file join ${-rundir} candidates]]
    file delete -force [dict get $context candidates]
    file mkdir [dict get $context candidates]

    set started [clock milliseconds]
    set found [search $context ${-search} ${-seed} ${-evaluations} [namespace current]::progress ${-most}]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set command [list omeris pareto -seed ${-seed} -evaluations ${-evaluations} -most ${-most} -workers $workers]
    if {${-search} ne "pesa"} {
        lappend command -search ${-search}
    }
    file mkdir [file dirname ${-out}]
    set log [file join ${-rundir} evaluations.txt]
    files::write_file ${-out} [archive_text $command ${-search} ${-seed} [dict get $found evaluations] $found] \
        $log [log_text $found]
    set members [llength [dict get $found archive]]
    set lines [list [format "%s search, seed %s: %d evaluations on %d %s in %.1f s, %d points archived in %s" \
        ${-search} ${-seed} [dict get $found evaluations] $workers [expr {$workers == 1 ? "worker" : "workers"}] \
        $seconds $members [sbcs::shown $root ${-out}]] "every candidate in [sbcs::shown $root $log]"]
    foreach {count value} [dict get $found hypervolume] {
        lappend lines [format "hypervolume at %d evaluations: %.5f" $count $value]
    }
    return [join $lines \n]
}

proc pareto::progress {line} {
    puts $line
    flush stdout
}

# CHOICE

# The archived point that the sizing is built from. Only points whose tt
# Iref lies within the tolerance of the target in both variants qualify,
# and of those the one nearest the origin wins, with each objective taken
# over its reference value.
proc pareto::choose {path} {
    variable columns
    variable reference
    variable target_tolerance
    lassign [files::read_values $path archive {columns points}] names points
    if {$names ne $columns} {
        fail "archive $path has columns '$names', expected '$columns'"
    }
    set target [dict get $sbcs::defaults -iref]
    set best {}
    set qualified 0
    foreach fields $points {
        set point [sbcs::record "archive $path" point $columns $fields]
        set inside 1
        foreach variant $sbcs::variants {
            set current [dict get $point iref_${variant}_na]
            if {![finite $current]} {
                fail "archive $path: point [dict get $point index] has Iref '$current'"
            }
            if {abs($current / $target - 1.0) > $target_tolerance} {
                set inside 0
            }
        }
        if {!$inside} {
            continue
        }
        incr qualified
        set distance 0.0
        foreach objective $pareto::objectives limit $reference {
            set distance [expr {$distance + pow([dict get $point $objective] / $limit, 2)}]
        }
        set distance [expr {sqrt($distance)}]
        if {$best eq "" || $distance < [dict get $best distance]} {
            set best [dict merge $point [dict create distance $distance]]
        }
    }
    if {$best eq ""} {
        fail "archive $path holds no point whose tt Iref lies within [expr {round(100 * $target_tolerance)}] % of $target nA in both variants"
    }
    lassign $reference area tc line
    set reason [format "Point %s of %s, chosen as the one nearest the origin when area, TC and line are each taken over their reference of %s um2, %s %%/C and %s %%/V (distance %.4f), among the %d of %d archived points whose tt Iref lies within %s %% of %s nA in both variants." \
        [dict get $best index] [file tail $path] $area $tc $line [dict get $best distance] \
        $qualified [llength $points] [expr {round(100 * $target_tolerance)}] $target]
    return [dict create point $best options [size_options $best] reason $reason]
}

# Options left empty take the design centre or the choice's values
proc pareto::run_size {root args} {
    set given [dict filter $args script {key value} {expr {$value ne ""}}]
    if {![dict exists $given -archive]} {
        return [sbcs::run_size $root {*}$given]
    }
    set path [dict get $given -archive]
    set rest [dict remove $given -archive]
    foreach key [dict keys $sbcs::defaults] {
        if {[dict exists $rest $key]} {
            fail "option $key cannot be given with -archive, which sets it"
        }
    }
    set full [expr {[file pathtype $path] eq "relative" ? [file join $root $path] : $path}]
    set choice [choose $full]
    return [sbcs::write_sizing $root [sbcs::options [concat $rest [dict get $choice options]]] \
        [dict get $choice reason] [list omeris size -archive [sbcs::shown $root $full]]]
}

# NINE CORNERS

# The committed sizing at every corner of the SBCS limits, one deck per
# process, with the line sweep at every corner and the temperature sweep
# at each process
proc pareto::run_corners {root args} {
    dict with args {}
    set kit_root [files::kit_root ${-kit}]
    set loaded [sbcs::load_sizing ${-sizing}]
    set parameters [corner_parameters $kit_root]
    set simulator [ngspice::simulator ${-ngspice}]
    set workers [expr {min([ngspice::workers ${-workers}], [llength $char::processes])}]
    set folders [ngspice::folders ${-rundir} $workers [file join $kit_root libs.tech ngspice .spiceinit]]

    set jobs {}
    set expected [dict create]
    foreach process $char::processes {
        set names [lmap entry [char::corners] {
            if {[lindex $entry 1] ne $process} continue
            lindex $entry 0
        }]
        lassign [deck "omeris corners, $process" $loaded $parameters $names $names [list $process]] text printed
        lappend jobs [list $process $text {}]
        dict set expected $process [list $names $printed]
    }
    set outcome [ngspice::schedule $jobs $folders $simulator ${-kit} [list apply {{name status done total} {
        puts [format "corners: %d of %d runs done, %s%s" $done $total $name [expr {$status eq "" ? "" : " failed"}]]
        flush stdout
    }}]]

    set rows {}
    set coefficients {}
    dict for {process entry} $expected {
        lassign $entry names printed
        lassign [dict get $outcome $process] folder status output
        if {$status ne ""} {
            fail "$process: $status (log [file join $folder $process.log])"
        }
        if {[catch {figures $output $printed} figures]} {
            fail "$process: $figures (log [file join $folder $process.log])"
        }
        foreach variant $sbcs::variants {
            foreach corner $names {
                set point [operating $figures $variant $corner]
                lappend rows [list $variant $corner [dict get $point iref_na] [dict get $point power_nw] \
                    [dict get $point spread_pct] [line_pct $figures $variant $corner]]
            }
            lappend coefficients [list $variant $process [tc_pct $figures $variant $process]]
        }
    }
    set text [corners_text [sbcs::shown $root ${-sizing}] $rows $coefficients]
    file mkdir [file dirname ${-out}]
    files::write_file ${-out} $text
    return "${text}written to [sbcs::shown $root ${-out}]"
}

# Each figure beside its distance to the search's own bound, so that the
# table shows margins. It is no verdict on a row: the bounds are the
# search's design targets, and only signoff run judges the rows.
proc pareto::corners_text {source rows coefficients} {
    variable iref_min
    variable iref_max
    variable power_max
    variable line_max
    variable tc_max
    set lines [list "Generated by omeris corners (lib/pareto.tcl) from $source. Rerun it rather than edit." "" \
        "Margins are to the search's bounds (Iref $iref_min to $iref_max nA, power $power_max nW, line $line_max %/V, TC $tc_max %/C), not to the sign-off rows, and a negative margin means the bound is missed. The table gives no verdict on a row." "" \
        "| variant | corner | Iref nA | margin nA | power nW | margin nW | spread over starts % | line %/V | margin %/V |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach row [lsort -index 0 $rows] {
        lassign $row variant corner iref power spread line
        set iref_margin [expr {min($iref - $iref_min, $iref_max - $iref)}]
        lappend lines [format "| %s | %s | %.3f | %.3f | %.1f | %.1f | %.4f | %.2f | %.2f |" $variant $corner \
            $iref $iref_margin $power [expr {$power_max - $power}] $spread $line [expr {$line_max - $line}]]
    }
    lappend lines "" "| variant | process | TC %/C, -20 to 85 C | margin %/C |" "|---|---|---|---|"
    foreach row [lsort -index 0 $coefficients] {
        lassign $row variant process tc
        lappend lines [format "| %s | %s | %.3f | %.3f |" $variant $process $tc [expr {$tc_max - $tc}]]
    }
    return [join $lines \n]\n
}
