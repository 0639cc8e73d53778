source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set harness_scratch [file join $root build tests harness]
file delete -force $harness_scratch
file mkdir $harness_scratch

# Writes the given files into a fresh folder of their own and runs the
# harness on that folder, which holds none of the real test files
proc harness_run {case files} {
    set folder [file join $::harness_scratch $case]
    file delete -force $folder
    file mkdir $folder
    dict for {name text} $files {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    set status 0
    if {[catch {exec tclsh [file join $::root tests all.tcl] $folder 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# The exit status, the verdict lines and the last line
proc harness_summary {result} {
    lassign $result status output
    set lines [split [string trimright $output \n] \n]
    set verdicts [lsearch -all -inline -regexp $lines {^(listed miss|failed:|skipped:|test file error:|test name not unique:|misses row|garbled misses row:|no test)}]
    list $status $verdicts [lindex $lines end]
}

# INNER TESTS
set import "namespace import -force ::tcltest::test\n"
set passing "test inner-1 {passes} -body {expr {1 + 1}} -result 2\n"
set assertion "test inner-2 {fails its assertion} -body {expr {1 + 1}} -result 3\n"
set erroring "test inner-2 {raises an error} -body {error broken} -result 2\n"
set unlisted "test inner-3 {fails its assertion unlisted} -body {expr {2 + 2}} -result 5\n"

# LISTED MISSES
test harness-1 {a listed test that fails its assertion is printed as a listed miss and passes the run} -body {
    harness_summary [harness_run listed_assertion [dict create \
        inner.test "$import$passing$assertion" \
        misses "inner-2   fails on purpose\n"]]
} -result {0 {{listed miss: inner-2}} {1 passed, 1 failed}}

test harness-2 {a listed test that raises an error fails the run} -body {
    harness_summary [harness_run listed_error [dict create \
        inner.test "$import$passing$erroring" \
        misses "inner-2   fails on purpose\n"]]
} -result {1 {{listed miss failed without its assertion: inner-2 (Test generated error; Return code was: 1)}} {1 passed, 1 failed}}

test harness-3 {a listed test whose return code differs from -returnCodes fails the run} -body {
    harness_summary [harness_run listed_return_code [dict create \
        inner.test "$import$passing[list test inner-2 {expects an error} -body {expr 1} -result 1 -returnCodes error]\n" \
        misses "inner-2   fails on purpose\n"]]
} -result {1 {{listed miss failed without its assertion: inner-2 (Test completed normally; Return code was: 0)}} {1 passed, 1 failed}}

test harness-4 {a listed test whose setup fails fails the run} -body {
    harness_summary [harness_run listed_setup [dict create \
        inner.test "$import$passing[list test inner-2 {setup fails} -setup {error unready} -body {expr 1} -result 2]\n" \
        misses "inner-2   fails on purpose\n"]]
} -result {1 {{listed miss failed without its assertion: inner-2 (Test setup failed)}} {1 passed, 1 failed}}

test harness-5 {a listed test that fails its assertion and its cleanup fails the run} -body {
    harness_summary [harness_run listed_cleanup [dict create \
        inner.test "$import$passing[list test inner-2 {cleanup fails} -body {expr 1} -result 2 -cleanup {error untidy}]\n" \
        misses "inner-2   fails on purpose\n"]]
} -result {1 {{listed miss failed without its assertion: inner-2 (Test cleanup failed)}} {1 passed, 1 failed}}

test harness-6 {a listed test that fails its output check fails the run} -body {
    harness_summary [harness_run listed_output [dict create \
        inner.test "$import$passing[list test inner-2 {prints the wrong word} -body {puts yes} -output no]\n" \
        misses "inner-2   fails on purpose\n"]]
} -result {1 {{listed miss failed without its assertion: inner-2 (Output was)}} {1 passed, 1 failed}}

test harness-7 {a body holding lines like tcltest's sections does not hide its failure kind} -body {
    set decoy "test inner-2 {fails its assertion} -body {\n    # ---- Test generated error\n    # ==== inner-2 FAILED\n    expr 1\n} -result 2\n"
    set raising "test inner-4 {raises an error} -body {\n    # ---- Result was:\n    error broken\n} -result 2\n"
    harness_summary [harness_run listed_decoy [dict create \
        inner.test "$import$passing$decoy$raising" \
        misses "inner-2   fails on purpose\ninner-4   fails on purpose\n"]]
} -result {1 {{listed miss: inner-2} {listed miss failed without its assertion: inner-4 (Test generated error; Return code was: 1)}} {1 passed, 2 failed}}

test harness-8 {a listed test in the braced option form cannot be told apart and fails the run} -body {
    harness_summary [harness_run listed_braced [dict create \
        inner.test "$import$passing[list test inner-2 {braced} {-body {expr 1} -result 2}]\n" \
        misses "inner-2   fails on purpose\n"]]
} -result {1 {{listed miss failed without its assertion: inner-2 (unparsed report)}} {1 passed, 1 failed}}

test harness-9 {a listed test that passes fails the run and asks for its row to be dropped} -body {
    harness_summary [harness_run listed_passes [dict create \
        inner.test "$import$passing" \
        misses "inner-1   fails on purpose\n"]]
} -result {1 {{listed miss passed: inner-1, drop its row from listed_passes/misses}} {1 passed, 0 failed}}

# MISSES FILE
test harness-10 {a misses row that names no test of the run fails it} -body {
    harness_summary [harness_run row_without_test [dict create \
        inner.test "$import$passing$assertion" \
        misses "inner-2   fails on purpose\ninner-9   names nothing\n"]]
} -result {1 {{listed miss: inner-2} {misses row names no test: inner-9}} {1 passed, 1 failed}}

test harness-11 {a misses row without a reason fails the run} -body {
    harness_summary [harness_run row_without_reason [dict create \
        inner.test "$import$passing$assertion" \
        misses "inner-2\n"]]
} -result {1 {{garbled misses row: inner-2} {failed: inner-2}} {1 passed, 1 failed}}

test harness-12 {a misses row given twice fails the run} -body {
    harness_summary [harness_run row_twice [dict create \
        inner.test "$import$passing$assertion" \
        misses "inner-2   fails on purpose\ninner-2   fails again\n"]]
} -result {1 {{listed miss: inner-2} {misses row given twice: inner-2}} {1 passed, 1 failed}}

# UNLISTED FAILURES
test harness-13 {an unlisted failure fails the run} -body {
    harness_summary [harness_run unlisted [dict create \
        inner.test "$import$passing$unlisted"]]
} -result {1 {{failed: inner-3}} {1 passed, 1 failed}}

test harness-14 {a listed miss does not excuse an unlisted failure in a later file} -body {
    harness_summary [harness_run unlisted_later [dict create \
        first.test "$import$assertion" \
        second.test "$import$unlisted" \
        misses "inner-2   fails on purpose\n"]]
} -result {1 {{listed miss: inner-2} {failed: inner-3}} {0 passed, 2 failed}}

test harness-15 {a listed miss does not excuse an unlisted failure in an earlier file} -body {
    harness_summary [harness_run unlisted_earlier [dict create \
        first.test "$import$unlisted" \
        second.test "$import$assertion" \
        misses "inner-2   fails on purpose\n"]]
} -result {1 {{listed miss: inner-2} {failed: inner-3}} {0 passed, 2 failed}}

test harness-16 {a skipped test fails the run} -body {
    harness_summary [harness_run skipped [dict create \
        inner.test "$import$passing[list test inner-2 {needs a missing constraint} -constraints absentConstraint -body {expr 1} -result 1]\n"]]
} -result {1 {{skipped: inner-2}} {1 passed, 0 failed}}

test harness-17 {a test file that stops with an error fails the run} -body {
    harness_summary [harness_run file_error [dict create \
        inner.test "$import${passing}error {top level broken}\n"]]
} -result {1 {{test file error: inner.test: top level broken}} {1 passed, 0 failed}}

# NAMES
test harness-18 {a test name used in two files fails the run} -body {
    harness_summary [harness_run duplicate [dict create \
        first.test "$import$passing" \
        second.test "$import$passing"]]
} -result {1 {{test name not unique: inner-1 in first.test, second.test}} {2 passed, 0 failed}}

# FOLDERS AND PROGRESS
test harness-19 {every finished file gets a progress line and the counts come last} -body {
    lassign [harness_run progress [dict create \
        first.test "$import$passing" \
        second.test "$import$assertion" \
        misses "inner-2   fails on purpose\n"]] status output
    set lines [split [string trimright $output \n] \n]
    list $status \
        [regexp -all -inline -line {^tests: .*$} $output] \
        [lrange $lines end-1 end]
} -match regexp -result {^0 \{\{tests: 1 of 2 files, first.test, \d+ s\} \{tests: 2 of 2 files, second.test, \d+ s\}\} \{\{listed miss: inner-2\} \{1 passed, 1 failed\}\}$}

test harness-20 {a folder without test files fails the run} -body {
    set folder [file join $harness_scratch empty]
    string map [list $folder FOLDER] [harness_summary [harness_run empty [dict create \
        misses "inner-2   fails on purpose\n"]]]
} -result {1 {{no test files in FOLDER} {misses row names no test: inner-2}} {0 passed, 0 failed}}

test harness-21 {a folder that does not exist fails the run} -body {
    set folder [file join $harness_scratch absent]
    lassign [harness_run absent {}] status output
    file delete -force $folder
    catch {exec tclsh [file join $root tests all.tcl] $folder 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] [string map [list $folder FOLDER] [lrange [split $output \n] 0 1]]
} -result {1 {{no test folder: FOLDER} {0 passed, 0 failed}}}
