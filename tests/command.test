source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib char.tcl]

set command_scratch [file join $root build tests command]
file delete -force $command_scratch
file mkdir $command_scratch
set command_marker [file join $cases ngspice_marker]

# Every analysis of this fake fails, so each candidate is infeasible and
# a search still runs to its end
set command_unconverged [file join $cases ngspice_pareto_failed]

# Runs the command line and returns its exit status, stdout and stderr
proc command_run {args} {
    set errors [file join $::command_scratch stderr.txt]
    set channel [open |[list tclsh $::omeris {*}$args 2> $errors] r]
    set out [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status $out [files::read_text $errors stderr]
}

# Exit status, the count of lines on stdout and the last line on stderr
proc command_refusal {args} {
    lassign [command_run {*}$args] status out errors
    list $status [llength [split [string trim $out] \n]] [lindex [split [string trim $errors] \n] end]
}

# The marker files that the fake ngspice leaves in its worker folders
proc command_marked {rundir} {
    llength [glob -nocomplain -directory $rundir */ngspice_ran]
}

# HELP

test command-1 {help in its three forms goes to stdout with exit 0} -body {
    set results {}
    foreach line {{help} {--help} {help char} {char --help} {char -help} {pareto -?} {thesis -help}} {
        lassign [command_run {*}$line] status out errors
        lappend results [list $status [lindex [split $out \n] 0] $errors]
    }
    set results
} -result {{0 {usage: omeris COMMAND ?-option value ...?} {}} {0 {usage: omeris COMMAND ?-option value ...?} {}} {0 {usage: omeris char ?-option value ...?} {}} {0 {usage: omeris char ?-option value ...?} {}} {0 {usage: omeris char ?-option value ...?} {}} {0 {usage: omeris pareto ?-option value ...?} {}} {0 {usage: omeris thesis} {}}}

test command-2 {every command's help lists each of its options once} -body {
    set missing {}
    foreach {name options} {
        char {-kit -workers -ngspice -out -rundir}
        size {-archive -table -kit -out -iref -if2 -vs -ifp -ifx -if4 -scheme -width}
        netlist {-sizing -out}
        layout {-sizing -variant}
        pareto {-seed -evaluations -most -workers -search -out -rundir -table -kit -ngspice}
        corners {-sizing -out -rundir -workers -kit -ngspice}
    } {
        set out [lindex [command_run help $name] 1]
        foreach option $options {
            if {[regexp -all -line "^  $option " $out] != 1} {
                lappend missing "$name $option"
            }
        }
    }
    set missing
} -result {}

test command-3 {a bare omeris, an unknown command or help on one prints the usage on stderr with exit 2} -body {
    set results {}
    foreach line {{} {bogus} {help bogus} {help char size}} {
        lassign [command_run {*}$line] status out errors
        lappend results [list $status $out [regexp -line {^usage: omeris COMMAND } $errors]]
    }
    list $results [lindex [split [lindex [command_run bogus] 2] \n] 0]
} -result {{{2 {} 1} {2 {} 1} {2 {} 1} {2 {} 1}} {omeris: unknown command 'bogus'}}

# OPTIONS

test command-4 {an unknown option, a missing value or a stray word is one line on stderr with exit 2} -body {
    list [command_refusal char -corner tt] [command_refusal pareto -seed 1 -bogus 2] \
        [command_refusal thesis -vs 50] [command_refusal char -out] [command_refusal size -iref ""] \
        [command_refusal netlist stray]
} -result {{2 0 {omeris char: unknown option '-corner', see 'omeris help char'}} {2 0 {omeris pareto: unknown option '-bogus', see 'omeris help pareto'}} {2 0 {omeris thesis: unknown option '-vs', see 'omeris help thesis'}} {2 0 {omeris char: option -out needs a value, see 'omeris help char'}} {2 0 {omeris size: option -iref needs a value, see 'omeris help size'}} {2 0 {omeris netlist: unexpected argument 'stray', see 'omeris help netlist'}}}

test command-5 {a value that must be a number and is not is called that, before any work} -body {
    set rundir [file join $command_scratch numbers]
    list [command_refusal char -workers two -ngspice $command_marker -rundir $rundir] \
        [command_refusal pareto -seed x -ngspice $command_marker -rundir $rundir] \
        [command_refusal pareto -evaluations 1e2x -rundir $rundir] \
        [command_refusal pareto -most many -rundir $rundir] \
        [command_refusal corners -workers 2.5 -rundir $rundir] \
        [command_refusal size -vs Inf] [command_refusal size -if4 0x10] \
        [command_refusal size -width {m12 3 m34 wide mx 9 mp 2}] [command_refusal size -width {m12 3 m34}] \
        [file exists $rundir]
} -result {{2 0 {omeris char: -workers 'two' is not a number, see 'omeris help char'}} {2 0 {omeris pareto: -seed 'x' is not a number, see 'omeris help pareto'}} {2 0 {omeris pareto: -evaluations '1e2x' is not a number, see 'omeris help pareto'}} {2 0 {omeris pareto: -most 'many' is not a number, see 'omeris help pareto'}} {2 0 {omeris corners: -workers '2.5' is not a positive whole number, see 'omeris help corners'}} {2 0 {omeris size: -vs 'Inf' is not a number, see 'omeris help size'}} {2 0 {omeris size: -if4 '0x10' is not a number, see 'omeris help size'}} {2 0 {omeris size: -width of m34 'wide' is not a number, see 'omeris help size'}} {2 0 {omeris size: -width 'm12 3 m34' is neither one number nor pairs of group and width, see 'omeris help size'}} 0}

# A value at the edge is passed on, so the command stops later, at the kit
test command-6 {a count of 0 or a seed of -1 is refused, a count of 1 and a seed of 0 pass} -body {
    list [command_refusal char -workers 0] [command_refusal char -workers 1 -kit nokit] \
        [command_refusal pareto -evaluations 0] [command_refusal pareto -evaluations 1 -kit nokit] \
        [command_refusal pareto -seed -1] [command_refusal pareto -seed 0 -kit nokit] \
        [command_refusal size -iref .5e1 -kit nokit -out [file join $::command_scratch edge.tcl]]
} -match glob -result {{2 0 {omeris char: -workers '0' is not a positive whole number, see 'omeris help char'}} {1 0 {omeris char: kit 'nokit' is not installed under PDK_ROOT*}} {2 0 {omeris pareto: -evaluations '0' is not a positive whole number, see 'omeris help pareto'}} {1 0 {omeris pareto: kit 'nokit' is not installed under PDK_ROOT*}} {2 0 {omeris pareto: -seed '-1' is not a whole number of zero or more, see 'omeris help pareto'}} {1 0 {omeris pareto: kit 'nokit' is not installed under PDK_ROOT*}} {1 0 {omeris size: kit 'nokit' is not installed under PDK_ROOT*}}}

test command-7 {cmdline's double dash and -key=value spellings reach the same checks} -body {
    list [command_refusal pareto --seed x] [command_refusal char -workers=two]
} -result {{2 0 {omeris pareto: -seed 'x' is not a number, see 'omeris help pareto'}} {2 0 {omeris char: -workers 'two' is not a number, see 'omeris help char'}}}

# OUTPUT PATHS

# The fake ngspice leaves a marker in its worker folder, so a refusal that
# came after the simulation would show one. The first generation of seed 1
# has candidates that reach ngspice.
set command_budgets {char {-workers 1} pareto {-seed 1 -evaluations 10 -workers 2} corners {-workers 1}}

test command-8 {an -out whose folder cannot be made is refused before ngspice runs} -body {
    set blocked [file join $cases char_tt.tcl]
    set results {}
    foreach {name out} [list char [file join $blocked tables] pareto [file join $blocked archive.tcl] \
            corners [file join $blocked corners.md]] {
        set rundir [file join $command_scratch blocked_$name]
        lassign [command_refusal $name -out $out -rundir $rundir -ngspice $command_marker \
            {*}[dict get $command_budgets $name]] status lines message
        lappend results [list $status [string map [list $cases CASES] $message] [file exists $rundir]]
    }
    set results
} -result {{1 {omeris char: -out CASES/char_tt.tcl/tables cannot be written, CASES/char_tt.tcl is not a folder} 0} {1 {omeris pareto: -out CASES/char_tt.tcl/archive.tcl cannot be written, CASES/char_tt.tcl is not a folder} 0} {1 {omeris corners: -out CASES/char_tt.tcl/corners.md cannot be written, CASES/char_tt.tcl is not a folder} 0}}

test command-9 {the same commands with a writable -out reach the fake ngspice} -body {
    set results {}
    foreach name {char pareto corners} {
        set rundir [file join $command_scratch open_$name]
        lassign [command_refusal $name -out [file join $rundir out] -rundir $rundir -ngspice $command_marker \
            {*}[dict get $command_budgets $name]] status
        lappend results [expr {[command_marked $rundir] > 0}]
    }
    set results
} -result {1 1 1}

test command-10 {an -out file that is a folder, or under a file, is refused, and so is an -rundir under a file} -body {
    set blocked [file join $cases char_tt.tcl]
    lmap result [list [command_refusal size -out $cases] \
        [command_refusal size -out [file join $blocked deeper sizing.tcl]] \
        [command_refusal netlist -out [file join $blocked netlist]] \
        [command_refusal char -out [file join $command_scratch refused] -rundir [file join $blocked run]]] {
        string map [list $cases CASES] $result
    }
} -result {{1 0 {omeris size: -out CASES cannot be written, it is a folder}} {1 0 {omeris size: -out CASES/char_tt.tcl/deeper/sizing.tcl cannot be written, CASES/char_tt.tcl is not a folder}} {1 0 {omeris netlist: -out CASES/char_tt.tcl/netlist cannot be written, CASES/char_tt.tcl is not a folder}} {1 0 {omeris char: -rundir CASES/char_tt.tcl/run cannot be written, CASES/char_tt.tcl is not a folder}}}

# DEFAULTS

test command-11 {omeris size without -out leaves the committed sizing alone and writes under build/} -body {
    set committed [file join $root design sbcs sizing.tcl]
    set written [file join $root build size sizing.tcl]
    set before [files::read_text $committed sizing]
    file delete $written
    lassign [command_run size] status out
    list $status [string equal $before [files::read_text $committed sizing]] [file exists $written] \
        [string match "*written to build/size/sizing.tcl" [lindex [split $out \n] 0]]
} -result {0 1 1 1}

test command-12 {omeris pareto without -out leaves the committed archives alone and writes under build/} -body {
    set archives [lmap file {archive.tcl archive_random.tcl} {file join $root design sbcs $file}]
    set before [lmap path $archives {files::read_text $path archive}]
    set written [file join $root build pareto pesa_seed7.tcl]
    file delete $written
    lassign [command_run pareto -seed 7 -evaluations 2 -workers 1 -ngspice $command_unconverged] status out
    list $status [string equal $before [lmap path $archives {files::read_text $path archive}]] \
        [file exists $written] [regexp -line {points archived in build/pareto/pesa_seed7.tcl$} $out]
} -result {0 1 1 1}

# PROGRESS

test command-13 {char prints a line per finished run, failed or not, and writes its tables under build/ by default} -body {
    set tables {tt ss ff geometry}
    set committed [lmap table $tables {file join $cases char_$table.tcl}]
    set before [lmap path $committed {files::read_text $path table}]
    set written [lmap table $tables {file join $root build char tables char_$table.tcl}]
    file delete {*}$written
    lassign [command_run char -workers 2 -rundir [file join $command_scratch run]] status out
    lassign [command_run char -workers 2 -rundir [file join $command_scratch false] \
        -out [file join $command_scratch tables] -ngspice false] failed failures
    set jobs [lmap job [concat [char::table_jobs] [char::grid_jobs] [char::factor_jobs]] {lindex $job 1}]
    set total [llength $jobs]
    set sequence {}
    for {set count 1} {$count <= $total} {incr count} {
        lappend sequence $count
    }
    set counts {}
    set names {}
    foreach {-> count name} [regexp -all -inline -line "^char: (\[0-9\]+) of $total runs done, (\\S+)\$" $out] {
        lappend counts $count
        lappend names $name
    }
    list $total [expr {$counts eq $sequence}] $status [string equal [lsort $names] [lsort $jobs]] \
        [string equal $before [lmap path $committed {files::read_text $path table}]] \
        [llength [lmap path $written {expr {[file exists $path] ? 1 : [continue]}}]] \
        [regexp -all -line {^wrote build/char/tables/char_(tt|ss|ff|geometry)\.tcl$} $out] \
        $failed [regexp -all -line "^char: \[0-9\]+ of $total runs done, \\S+ failed\$" $failures]
} -result {77 1 0 1 1 4 4 1 77}

test command-14 {pareto prints each simulated candidate and the evaluations done of the budget after each generation} -body {
    set rundir [file join $command_scratch progress]
    lassign [command_run pareto -seed 1 -evaluations 12 -workers 2 -rundir $rundir \
        -out [file join $rundir archive.tcl] -ngspice $command_unconverged] status out
    set simulated [regexp -all -inline -line {^pareto pesa: c[0-9]{4} simulated, ([0-9]+) of ([0-9]+) of this generation$} $out]
    set complete [llength [lmap {line done total} $simulated {expr {$done == $total ? 1 : [continue]}}]]
    list $status [expr {[llength $simulated] > 0}] $complete \
        [regexp -all -inline -line {^pareto pesa: [0-9]+ of [0-9]+ evaluations} $out]
} -result {0 1 2 {{pareto pesa: 10 of 12 evaluations} {pareto pesa: 12 of 12 evaluations}}}

test command-15 {ngspice::schedule calls its progress command once per job, with a job that never starts among them} -body {
    set folders [list [file join $command_scratch schedule1] [file join $command_scratch schedule2]]
    foreach folder $folders {
        file delete -force $folder
        file mkdir $folder
    }
    set command_calls {}
    set jobs [list {a {} {}} {b {} {}} {c/d {} {}} {e {} {}}]
    set outcome [ngspice::schedule $jobs $folders true ihp-sg13g2 {apply {{name status done total} {
        lappend ::command_calls [list $name [expr {$status eq "" ? "ok" : "failed"}] $done $total]
    }}}]
    list [lmap call $command_calls {lrange $call 2 3}] [lsort [lmap call $command_calls {lrange $call 0 1}]] \
        [dict size $outcome]
} -result {{{1 4} {2 4} {3 4} {4 4}} {{a ok} {b ok} {c/d failed} {e ok}} 4}

test command-16 {ngspice::schedule without a progress command runs as before} -body {
    set folders [list [file join $command_scratch schedule1]]
    set outcome [ngspice::schedule [list {a {} {}} {b {} {}}] $folders false ihp-sg13g2]
    dict map {name entry} $outcome {lindex $entry 1}
} -result {a {ngspice exited with status 1} b {ngspice exited with status 1}}
