source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib acm.tcl]

# THERMAL VOLTAGE

test acm-thermal-1 {phit at 27 C is 25.865 mV, at -20 C 21.815 mV} -body {
    list [format %.3f [expr {1000 * [acm::thermal_voltage 27]}]] \
        [format %.3f [expr {1000 * [acm::thermal_voltage -20]}]]
} -result {25.865 21.815}

test acm-thermal-2 {a temperature at or below absolute zero, or not a number, fails} -body {
    lmap value {-273.15 -300 abc {}} {lindex [refusal [list acm::thermal_voltage $value]] 1}
} -result {{temperature '-273.15' is not a temperature in degrees Celsius} {temperature '-300' is not a temperature in degrees Celsius} {temperature 'abc' is not a temperature in degrees Celsius} {temperature '' is not a temperature in degrees Celsius}}

# UICM

test acm-pinch-1 {VP equals VS at if = 3} -body {
    acm::pinch_off 3
} -result 0.0

test acm-pinch-2 {at if = 10 the pinch-off voltage is 2.1567 phit above VS} -body {
    format %.4f [acm::pinch_off 10]
} -result 2.1567

test acm-gmid-1 {gm/ID at if = 3 is two thirds of the weak-inversion value} -body {
    set phit [acm::thermal_voltage 27]
    set plateau [expr {1.0 / (1.4 * $phit)}]
    list [near [acm::gm_over_id 3 1.4 $phit] [expr {2.0 * $plateau / 3.0}] 1e-12] \
        [near [acm::gm_over_id 1e-9 1.4 $phit] $plateau 1e-9]
} -result {1 1}

test acm-level-1 {the inverse returns the level from deep weak to strong inversion} -body {
    lmap value {1e-6 0.005 0.1 1 3 10 100 1e4} {near [acm::level [acm::pinch_off $value]] $value 1e-9}
} -result {1 1 1 1 1 1 1 1}

test acm-level-2 {a level that is not above zero, or a garbled voltage, fails} -body {
    list [lindex [refusal {acm::pinch_off 0}] 1] [lindex [refusal {acm::gm_over_id -1 1.4 0.025}] 1] \
        [lindex [refusal {acm::level x}] 1]
} -result {{inversion level '0' is not above zero} {inversion level '-1' is not above zero} {normalised pinch-off voltage 'x' is not a number}}

test acm-level-3 {a level below the smallest double fails rather than read as zero} -body {
    lindex [refusal {acm::level -800}] 1
} -result {inversion level for x = -800 is below the smallest double}

# SYMPY DERIVATION

set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]
set derivation [file join $root tests acm_sympy.py]

# Runs the derivation and returns its exit status and last line. An
# interpreter that cannot start returns its error code, so the test fails.
proc derivation {args} {
    if {![catch {exec $::python $::derivation {*}$args 2>@1} output options]} {
        return [list 0 [lindex [split [string trim $output] \n] end]]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return [list $code $output]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    list [lindex $code 2] [lindex [split [string trim $output] \n] end]
}

test acm-sympy-1 {gm/ID from sympy's implicit derivative of the UICM matches acm::gm_over_id} -body {
    derivation
} -result {0 {sympy and acm::gm_over_id agree at 25 levels from 0.01 to 100}}

test acm-sympy-2 {Tcl values scaled by 2 are reported as a disagreement} -body {
    lassign [derivation --scale 2] status line
    list $status [string match {acm_sympy: sympy and acm::gm_over_id disagree at 25 of 25 levels *} $line]
} -result {1 1}

test acm-sympy-3 {a Tcl library that cannot be read fails the derivation} -body {
    lassign [derivation --library nofile.tcl] status line
    list $status $line
} -result {1 {acm_sympy: tclsh exited with status 1 on acm::gm_over_id from nofile.tcl}}
