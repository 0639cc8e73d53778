source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib sbcs.tcl]

set strap_scratch [file join $root build tests shorts]
file delete -force $strap_scratch
file mkdir $strap_scratch
set committed [file join $root design sbcs sizing.tcl]

# Share of the predicted change that ngspice may differ by. A fifth still
# fails a prediction off by a factor of two or of the wrong sign, and leaves
# the ACM model room, since it misses Iref itself by several percent.
set strap_tolerance 0.2

# FAULT

# A shorted strap removes the first unit of the first column of the device
# with the largest predicted change
proc strap_choice {path variant} {
    set shorts [sbcs::recorded_shorts $path $variant]
    set device [sbcs::largest_short $shorts]
    dict create device $device unit X${device}_1_1 predicted [dict get $shorts $device]
}

# DECKS

# The subcircuit of one variant. A zero-volt source ties the drain of the
# shorted unit to its source, and the unit stays in place with its
# junctions, as it does in layout.
proc strap_netlist {loaded variant {unit {}}} {
    set lines [split [string trimright [sbcs::netlist_text $loaded $variant [file tail $::committed]] \n] \n]
    if {$unit eq ""} {
        return [join $lines \n]
    }
    set found [lsearch -all -regexp $lines "^$unit\\s"]
    if {[llength $found] != 1} {
        error "the netlist holds $unit [llength $found] times, expected once"
    }
    lassign [regexp -all -inline {\S+} [lindex $lines $found]] name drain gate source
    set end [lsearch -regexp $lines {^\.ends\M}]
    join [linsert $lines $end "VSTRAP $drain $source 0"] \n
}

# The netlist may or may not carry its on-state, so the deck gives its own.
# Core nodes come from the forward solution of the unshorted sizing at the
# deck's supply. The divider taps of the starter sit in equal steps and
# KICK at VSS, without which Newton misses the on-state of a shorted core.
proc strap_nodeset {loaded variant} {
    set nodes [dict get [sbcs::solve [dict get $loaded model] [sbcs::built_sizes $loaded $variant]] nodes]
    set core [dict remove $nodes PG_DROP]
    dict set core PG [expr {$sbcs::supply - [dict get $nodes PG_DROP]}]

    set diodes [dict filter $sbcs::starter script {device fields} {
        expr {[lindex $fields 1] eq [lindex $fields 2]}
    }]
    set starter [dict create]
    set step 0
    dict for {device fields} $diodes {
        incr step
        set node [lindex $fields 1]
        if {$node ne "VSS"} {
            dict set starter $node [expr {$sbcs::supply * (1.0 - double($step) / [dict size $diodes])}]
        }
    }
    dict set starter KICK 0.0

    lmap values [list $core $starter] {
        string cat ".nodeset " [join [lmap {node value} $values {
            format "v(xsbcs.%s)=%.5f" [string tolower $node] $value
        }]]
    }
}

proc strap_deck {netlist nodeset} {
    join [list "* sbcs at tt, $sbcs::temperature C and $sbcs::supply V, from its on-state" \
        ".lib cornerMOShv.lib mos_tt" ".temp $sbcs::temperature" \
        ".option reltol=1e-4 abstol=1e-15 gmin=1e-15 vntol=1e-4" $netlist {*}$nodeset \
        "VSUPPLY BASE 0 $sbcs::supply" "VSHIFT VDD BASE 0" "xsbcs VDD 0 IREF sbcs" \
        "VLOAD IREF LOAD 0" "XLOAD LOAD LOAD 0 0 sg13_hv_nmos w=10u l=10u ng=1" \
        ".control" "set num_threads=1" \
        "* The transient fallback is off, so a lost operating point fails" \
        "* instead of leaving the last point of an unsettled transient." \
        "optran 1 1 0 0 1u 0" \
        "* Down to the supply from 0.05 V above it, as the benches reach it" \
        "dc vshift 0.05 0 -0.05" "let last = length(v(vdd)) - 1" \
        "let iref_na = i(vload)\[last\] * 1e9" "print iref_na" ".endc" ".end"] \n
}

# NGSPICE

# Runs the decks side by side, each in its own folder with one thread, and
# returns Iref of each in nA. A failed run or a figure that is missing,
# printed twice or not a number fails them all.
proc strap_run {decks} {
    set runs [dict create]
    dict for {label deck} $decks {
        set folder [file join $::strap_scratch $label]
        file delete -force $folder
        file mkdir $folder
        file copy [file join [files::kit_root $kit::name] libs.tech ngspice .spiceinit] $folder
        files::write_file [file join $folder deck.cir] $deck\n
        dict set runs $label [list $folder [open |[list env -C $folder PDK=$kit::name \
            OMP_NUM_THREADS=1 ngspice -b deck.cir 2>@1] r]]
    }

    set currents [dict create]
    set problems {}
    dict for {label run} $runs {
        lassign $run folder channel
        set output [read $channel]
        files::write_file [file join $folder ngspice.out] $output
        if {[catch {close $channel} message]} {
            lappend problems "$label: ngspice failed: [lindex [split $message \n] end]"
            continue
        }
        set found [regexp -all -inline -line {^iref_na = (\S+)$} $output]
        if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
            lappend problems "$label: ngspice printed iref_na as '[lmap {-> value} $found {set value}]'"
            continue
        }
        dict set currents $label [lindex $found 1]
    }
    if {[llength $problems] > 0} {
        error [join $problems \n]
    }
    return $currents
}

# CHOICE

test shorts-strap-1 {the fault shorts a unit of the device with the larger change, in either order and of either sign} -body {
    lmap {name variant} {forward finger backward finger forward stack backward stack} {
        dict get [strap_choice [file join $::cases sizing_shorts_$name.tcl] $variant] unit
    }
} -result {XM2_1_1 XM2_1_1 XM1_1_1 XM1_1_1}

test shorts-strap-2 {a sizing without shorts_pct, with a garbled one or garbled as a whole fails} -body {
    lmap {name variant} {shorts_missing finger shorts_garbled finger shorts_garbled stack garbled finger} {
        regsub {^sizing \S+:? } [lindex [refusal [list strap_choice [file join $::cases sizing_$name.tcl] $variant]] 1] {}
    }
} -result {{has no shorts_pct for variant finger} {shorts_pct 'M1 11.3 M2' of variant finger is not pairs of device and change} {shorts_pct of variant stack gives M2 a change of '-9,0'} {does not read: missing close-brace}}

# SHORTED SCHEMATIC

test shorts-strap-3 {the shorted unit of each variant moves Iref in ngspice as the committed sizing predicts} -body {
    set loaded [sbcs::load_sizing $::committed]
    set results {}
    foreach variant $sbcs::variants {
        set choice [strap_choice $::committed $variant]
        dict with choice {}
        set nodeset [strap_nodeset $loaded $variant]
        set currents [strap_run [dict create \
            ${variant}_clean [strap_deck [strap_netlist $loaded $variant] $nodeset] \
            ${variant}_shorted [strap_deck [strap_netlist $loaded $variant $unit] $nodeset]]]
        set clean [dict get $currents ${variant}_clean]
        set shorted [dict get $currents ${variant}_shorted]
        set measured [expr {100.0 * ($shorted / $clean - 1.0)}]

        puts [format "shorts-strap-3: %s, %s shorted, Iref %.4f nA to %.4f nA, %+.2f %% in ngspice, %+.1f %% predicted, off by %.1f %% of the prediction" \
            $variant $unit $clean $shorted $measured $predicted [expr {100.0 * abs($measured / $predicted - 1.0)}]]
        lappend results [expr {$clean > 0 && $shorted > 0 && [near $measured $predicted $::strap_tolerance]}]
    }
    set results
} -result {1 1}
