source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set bench_scratch [file join $root build tests benches]
file delete -force $bench_scratch
file mkdir $bench_scratch

# NGSPICE

# Runs the case deck in a folder named by the label, with the benches folder
# and the given fields filled in, and returns what ngspice printed
proc bench_run {label case {fields {}}} {
    set channel [open [file join $::cases $case.cir] r]
    set template [read $channel]
    close $channel
    set deck [string map [list @BENCHES@ [file join $::root benches] {*}$fields] $template]

    set folder [file join $::bench_scratch $label]
    file mkdir $folder
    set channel [open [file join $folder deck.cir] w]
    puts -nonewline $channel $deck
    close $channel
    exec env -C $folder OMP_NUM_THREADS=1 ngspice -b deck.cir 2>@1
}

# Values printed for the name, by print or by meas
proc printed {output name} {
    lmap {-> value} [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $output] {
        set value
    }
}

proc figure {output name} {
    set values [printed $output $name]
    if {[llength $values] != 1 || ![string is double -strict [lindex $values 0]]} {
        error "ngspice printed $name as '$values'"
    }
    lindex $values 0
}

proc failed_measures {output} {
    lmap {-> name} [regexp -all -inline -line {^\s*meas \w+ (\w+) .*failed!\s*$} $output] {
        set name
    }
}

proc unavailable {output} {
    lmap {-> name} [regexp -all -inline -line {vector (\S+) is not available} $output] {
        set name
    }
}

# Gives the expected value when the figure is within the tolerance of it,
# and the figure itself when not, so that a miss shows what ngspice found
proc matched {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return $expected
    }
    return $value
}

proc side {value limit} {
    expr {$value > $limit ? "above" : $value < $limit ? "below" : "at"}
}

proc spec_max {name} {
    set channel [open [file join $::root signoff sbcs.toml] r]
    set text [read $channel]
    close $channel
    set pattern [format {name = "%s"\n(?:(?!\[\[)[^\n]*\n)*?max = ([^\n]+)} $name]
    if {![regexp $pattern $text -> limit]} {
        error "signoff/sbcs.toml has no max for $name"
    }
    string trim $limit
}

# RECOVERY
# Each deck reads a window from 0 to 3 ms at 90 % of a 5 nA operating point.
# Times are checked to 1 us.

test benches-recovery-1 {a monotone rise gives its one crossing of 4.5 nA} -body {
    matched [figure [bench_run recovery_monotone recovery_monotone] recovery_ms] 1.08 1e-3
} -result 1.08

test benches-recovery-2 {a rise that dips below 4.5 nA gives the return at 1.2 ms, not the first crossing at 0.18 ms} -body {
    matched [figure [bench_run recovery_late recovery_late] recovery_ms] 1.2 1e-3
} -result 1.2

test benches-recovery-3 {a current that falls to 3 nA and stays there prints no time and fails the measure} -body {
    set output [bench_run recovery_lost recovery_lost]
    list [printed $output recovery_ms] [failed_measures $output]
} -result {{} recovery_s}

# The rising end crosses 4.5 nA at 1 ms + 2 ms * 0.5 / 0.5045.
test benches-recovery-4 {ending the window 0.1 % below the level fails, 0.1 % above gives the late crossing} -body {
    set below [bench_run recovery_end_below recovery_end_below]
    set above [bench_run recovery_end_above recovery_end_above]
    list [printed $below recovery_ms] [failed_measures $below] \
        [matched [figure $above recovery_ms] 2.98216 1e-3] [failed_measures $above]
} -result {{} recovery_s 2.98216 {}}

test benches-recovery-5 {a current that sags to 4.6 nA and never falls below 4.5 nA gives 0} -body {
    expr {double([figure [bench_run recovery_steady recovery_steady] recovery_ms])}
} -result 0.0

test benches-recovery-6 {a deck without the VLOAD branch prints no time} -body {
    set output [bench_run recovery_unloaded recovery_unloaded]
    list [printed $output recovery_ms] [failed_measures $output]
} -result {{} {recovery_end recovery_s}}

test benches-recovery-7 {a failing second window leaves no time from the passing first one} -body {
    set output [bench_run recovery_twice recovery_twice]
    list [matched [figure $output first_ms] 2.55 1e-3] [printed $output recovery_ms] [failed_measures $output]
} -result {2.55 {} recovery_s}

# SPREAD

test benches-spread-1 {the spread does not depend on the order of the starts and matches the hand value} -body {
    set forward [figure [bench_run spread_forward spread {@SETTLED@ {4.4 4.3 4.45 4.41 4.42}}] iref_spread_pct]
    set reversed [figure [bench_run spread_reversed spread {@SETTLED@ {4.42 4.41 4.45 4.3 4.4}}] iref_spread_pct]
    list [expr {$forward eq $reversed}] [near $forward [expr {100 * (4.45 - 4.3) / 4.45}] 1e-6]
} -result {1 1}

test benches-spread-2 {a start that stays at zero gives 100 %} -body {
    expr {double([figure [bench_run spread_zero_start spread {@SETTLED@ {4.4 4.3 0 4.41 4.42}}] iref_spread_pct])}
} -result 100.0

test benches-spread-3 {starts that all stay at zero print no spread and fail the measure} -body {
    set output [bench_run spread_all_zero spread {@SETTLED@ {0 0 0 0 0}}]
    list [printed $output iref_spread_pct] [failed_measures $output]
} -result {{} iref_spread_pct}

test benches-spread-4 {a deck without unique_settled prints no spread} -body {
    set output [bench_run spread_missing spread_missing]
    list [printed $output iref_spread_pct] [lsearch -inline [unavailable $output] iref_spread_pct]
} -result {{} iref_spread_pct}

# STARTER SHARE

test benches-share-1 {a share 0.1 % past the starter_share limit prints above it, 0.1 % short prints below} -body {
    set limit [spec_max starter_share]
    set high [expr {$limit * 1.001}]
    set low [expr {$limit * 0.999}]
    set above [figure [bench_run share_above share [list @STARTER@ $high @SUPPLY@ 100]] starter_share_pct]
    set below [figure [bench_run share_below share [list @STARTER@ $low @SUPPLY@ 100]] starter_share_pct]
    list [side $above $limit] [near $above $high 1e-6] [side $below $limit] [near $below $low 1e-6]
} -result {above 1 below 1}

test benches-share-2 {a zero or negative supply current prints no share and fails the measure} -body {
    lmap {label supply} {zero 0 negative -100} {
        set output [bench_run share_supply_$label share [list @STARTER@ 0.2 @SUPPLY@ $supply]]
        list [printed $output starter_share_pct] [failed_measures $output]
    }
} -result {{{} starter_share_pct} {{} starter_share_pct}}

test benches-share-3 {a deck without supply_na prints no share} -body {
    set output [bench_run share_missing share_missing]
    list [printed $output starter_share_pct] [lsearch -inline [unavailable $output] starter_share_pct]
} -result {{} starter_share_pct}

# WRAPPERS

proc text_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test benches-wrapper-1 {each bench's deck for each variant reads the nodeset of its own variant once and one shared body} -body {
    set decks [lsort -unique [regexp -all -inline {benches/\w+_\$variant\.sp} [text_of [file join $::root signoff sbcs.toml]]]]
    set misses {}
    set checked 0
    foreach deck $decks {
        foreach variant {finger stack} {
            set path [file join $::root [string map [list {$variant} $variant] $deck]]
            set includes [lmap {- name} [regexp -all -inline -line {^\.include\s+(\S+)\s*$} [text_of $path]] {set name}]
            set built [lsearch -all -inline -glob $includes {$ROOT/build/netlist/*}]
            set nodesets [lsearch -all -inline -glob $built *.nodeset]
            set others [lsearch -all -inline -not -glob $built "\$ROOT/build/netlist/sbcs_$variant.*"]
            set bodies [lsearch -all -inline -glob $includes *.inc]
            if {$nodesets ne [list "\$ROOT/build/netlist/sbcs_$variant.nodeset"] || [llength $others] > 0
                    || [llength $bodies] != 1} {
                lappend misses [list [file tail $path] $includes]
            }
            incr checked
        }
    }
    list $checked $misses
} -result {16 {}}

# PROBES ON AN EXTRACTED NETLIST

# Runs benches/probe.tcl as signoff would, on a case netlist, and returns
# its exit status and output
proc probe_run {label deck netlist {unset {}}} {
    set folder [file join $::bench_scratch probe_$label]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel "* tt\n.lib cornerMOShv.lib mos_tt\n.temp 27"
    close $channel
    set environment [dict create SIGNOFF_HEADER $header SIGNOFF_DIR $folder \
        SIGNOFF_NETLIST [file join $::cases $netlist] SPICE_USERINIT_DIR $folder PDK ihp-sg13g2]
    set environment [dict remove $environment {*}$unset]
    set command [list env -u SIGNOFF_HEADER -u SIGNOFF_DIR -u SIGNOFF_NETLIST]
    dict for {name value} $environment {
        lappend command $name=$value
    }
    set status [catch {exec -ignorestderr {*}$command tclsh [file join $::root benches probe.tcl] \
        [file join $::cases $deck] [file join $::cases probe_schematic.spice] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

# The load also carries the drain junction's leakage, about 0.1 %.
test benches-probe-1 {a unit probed by its schematic name reads the same current on a renumbered, split netlist} -body {
    lassign [probe_run schematic probe_deck.sp probe_schematic.spice] - schematic
    lassign [probe_run extracted probe_deck.sp probe_extracted.spice] - extracted
    set one [figure $schematic unit_na]
    set two [figure $extracted unit_na]
    puts [format "benches-probe-1: XA carries %.6g nA in the schematic and %.6g nA as X1" $one $two]
    list [expr {$one > 0}] [near $two $one 1e-3] [near $one [figure $schematic load_na] 5e-3]
} -result {1 1 1}

test benches-probe-2 {two devices or none that could stand for the unit are refused} -body {
    list [lindex [split [lindex [probe_run twins probe_deck.sp probe_twins.spice] 1] \n] end] \
        [lindex [split [lindex [probe_run resized probe_deck.sp probe_resized.spice] 1] \n] end]
} -result {{probe: 2 devices of the netlist stand for xa, which needs exactly one} {probe: 0 devices of the netlist stand for xa, which needs exactly one}}

test benches-probe-3 {a probe of a unit the schematic lacks, or a run without signoff's netlist, fails} -body {
    list [lindex [probe_run unknown probe_unknown.sp probe_extracted.spice] 1] \
        [lindex [probe_run unset probe_deck.sp probe_extracted.spice SIGNOFF_NETLIST] 1]
} -result {{probe: the deck probes xc, which the schematic does not have} {probe: SIGNOFF_NETLIST is not set; signoff runs this command}}

test benches-probe-4 {a netlist without the subcircuit fails} -body {
    lindex [probe_run missing probe_deck.sp probe_deck.sp] 1
} -match glob -result {probe: */probe_deck.sp has no subcircuit sbcs}
