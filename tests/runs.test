source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib files.tcl]

set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]
set runs_scratch [file join $root build tests runs]
file delete -force $runs_scratch
file mkdir $runs_scratch

# MADE-UP RUNS

# Every figure that run_compare.py reads, at two points of each bench.
# Changes name BENCH.FIGURE@POINT and the value that replaces the base one.
set runs_base {
    op {iref_na 4.0 supply_na 20.0}
    share {starter_na 0.3 supply_na 20.0}
    line {iref_2v7_na 3.9 iref_3v0_na 3.95 iref_3v3_na 4.0 iref_3v6_na 4.05}
    temp {iref_m20c_na 3.8 iref_5c_na 3.9 iref_27c_na 4.0 iref_55c_na 4.1 iref_85c_na 4.2}
    startup {iref_na 4.0 t90_ms 0.2 iref_end_na 4.0}
    unique {iref_op_na 4.0 iref_pg_high_na 4.0 iref_pg_low_na 4.0 iref_kick_high_na 4.0 iref_zero_na 4.0}
    dip {iref_na 4.0 dip_t90_ms 0 dip_t90_ms 0.4}
    loop {least_pull_na 0.01}
}

proc made_up_run {name {changes {}}} {
    set folder [file join $::runs_scratch $name]
    file delete -force $folder
    dict for {bench figures} $::runs_base {
        foreach point {tt_vdd_2.7 ss_vdd_3.3} {
            set lines {}
            foreach {figure value} $figures {
                if {[dict exists $changes $bench.$figure@$point]} {
                    set value [dict get $changes $bench.$figure@$point]
                }
                lappend lines "$figure = $value"
            }
            set run [file join $folder spec $bench $point]
            file mkdir $run
            files::write_file [file join $run [expr {$bench eq "loop" ? "post.log" : "run.log"}]] [join $lines \n]\n
        }
    }
    return $folder
}

proc compare {before after} {
    set status [catch {exec $::python [file join $::root doc run_compare.py] $before $after 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [split [string trim $output] \n]
}

# COMPARISON

test runs-compare-1 {equal runs pass with no change in any class} -body {
    compare [made_up_run same_a] [made_up_run same_b]
} -match glob -result {0 {{settled current: largest change 0.0 ppm *} {t90: largest change 0.0 ppm *} {least pull: largest change 0.0 ppm *}}}

test runs-compare-2 {a settled current 10.025 ppm off fails, 9.975 ppm passes} -body {
    set base [made_up_run limit_base]
    list [lindex [compare $base [made_up_run past {unique.iref_zero_na@ss_vdd_3.3 4.0000401}]] 0] \
        [lindex [compare $base [made_up_run inside {unique.iref_zero_na@ss_vdd_3.3 4.0000399}]] 0]
} -result {1 0}

test runs-compare-3 {a t90 0.505 % off fails, 0.495 % passes, and a t90 leaving zero fails} -body {
    set base [made_up_run t90_base]
    list [lindex [compare $base [made_up_run t90_past {startup.t90_ms@tt_vdd_2.7 0.20101}]] 0] \
        [lindex [compare $base [made_up_run t90_inside {startup.t90_ms@tt_vdd_2.7 0.20099}]] 0] \
        [lindex [compare $base [made_up_run t90_zero {dip.dip_t90_ms@ss_vdd_3.3 0.001}]] 0]
} -result {1 0 1}

test runs-compare-4 {a least pull 1.01 % off fails, 0.99 % passes} -body {
    set base [made_up_run pull_base]
    list [lindex [compare $base [made_up_run pull_past {loop.least_pull_na@ss_vdd_3.3 0.010101}]] 0] \
        [lindex [compare $base [made_up_run pull_inside {loop.least_pull_na@ss_vdd_3.3 0.010099}]] 0]
} -result {1 0}

test runs-compare-5 {the larger of two unequal changes is named, in both orders} -body {
    set base [made_up_run order_base]
    set first [made_up_run order_first {op.iref_na@tt_vdd_2.7 4.000008 temp.iref_85c_na@ss_vdd_3.3 4.200004}]
    set second [made_up_run order_second {op.iref_na@tt_vdd_2.7 4.000004 temp.iref_85c_na@ss_vdd_3.3 4.200008}]
    lmap run [list $first $second] {
        regexp -inline {in \S+ at \S+} [lindex [lindex [compare $base $run] 1] 0]
    }
} -result {{{in op.iref_na at tt_vdd_2.7,}} {{in temp.iref_85c_na at ss_vdd_3.3,}}}

test runs-compare-6 {a missing figure, a garbled value, a missing run folder and a missing point fail with a message} -body {
    set base [made_up_run input_base]
    set missing [made_up_run input_missing]
    files::write_file [file join $missing spec op tt_vdd_2.7 run.log] "supply_na = 20.0\n"
    set garbled [made_up_run input_garbled {loop.least_pull_na@tt_vdd_2.7 nan}]
    set point [made_up_run input_point]
    file delete -force [file join $point spec dip ss_vdd_3.3]
    lmap run [list $missing $garbled [file join $runs_scratch nowhere] $point] {
        set result [compare $base $run]
        list [lindex $result 0] [regexp -inline {run_compare: .*} [lindex [lindex $result 1] end]]
    }
} -match glob -result {{1 {{run_compare: */op/tt_vdd_2.7: no iref_na}}} {1 {{run_compare: */post.log: least_pull_na is 'nan', not a finite number}}} {1 {{run_compare: */nowhere/spec/op: no runs of bench op}}} {1 {{run_compare: bench dip ran at different points, ss_vdd_3.3 in one run only}}}}

# TIMES

proc times {folder} {
    set status [catch {exec $::python [file join $::root doc run_times.py] $folder 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [split [string trim $output] \n]
}

# A log born now and last written SECONDS later
proc timed_run {folder seconds} {
    file mkdir $folder
    set log [file join $folder run.log]
    files::write_file $log "done\n"
    file mtime $log [expr {[clock seconds] + $seconds}]
}

test runs-times-1 {each bench's seconds add up, and the slower of two runs is named in both orders} -body {
    set results {}
    foreach {name first second} {forward 30 70 backward 70 30} {
        set folder [file join $runs_scratch times_$name]
        file delete -force $folder
        timed_run [file join $folder spec unique tt_vdd_2.7] $first
        timed_run [file join $folder spec unique ss_vdd_3.3] $second
        set line [lindex [lindex [times $folder] 1] 1]
        lappend results [lrange $line 1 2] [expr {abs([lindex $line 3] - 100) <= 2}] [lrange $line 5 end]
    }
    set results
} -result {{unique 2} 1 {s at ss_vdd_3.3} {unique 2} 1 {s at tt_vdd_2.7}}

test runs-times-2 {a run without a log, a log that ends before it starts and a missing folder fail} -body {
    set bare [file join $runs_scratch times_bare]
    file delete -force $bare
    file mkdir [file join $bare spec op tt]
    set early [file join $runs_scratch times_early]
    file delete -force $early
    timed_run [file join $early spec op tt] -5
    lmap folder [list $bare $early [file join $runs_scratch nowhere]] {
        set result [times $folder]
        list [lindex $result 0] [lindex [lindex $result 1] end]
    }
} -match glob -result {{1 {run_times: */spec/op/tt: no log of a run}} {1 {run_times: */spec/op/tt: the log ends before it starts}} {1 {run_times: */nowhere/spec: no spec runs}}}

test runs-times-3 {a fault entry counts its build and its run} -body {
    set folder [file join $runs_scratch times_fault]
    file delete -force $folder
    timed_run [file join $folder spec op tt] 10
    set fault [file join $folder faults cut]
    file mkdir $fault
    foreach {log seconds} {build.log 20 run.log 30} {
        files::write_file [file join $fault $log] "done\n"
        file mtime [file join $fault $log] [expr {[clock seconds] + $seconds}]
    }
    set line [lindex [lindex [times $folder] 1] end]
    list [lrange $line 0 2] [expr {abs([lindex $line 3] - 50) <= 2}]
} -result {{fault cut all} 1}

