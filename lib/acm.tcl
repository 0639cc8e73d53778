namespace eval acm {
    variable boltzmann_over_charge 8.617333262e-5
    variable kelvin_offset 273.15
}

proc acm::fail {message} {
    return -level 2 -code error -errorcode {OMERIS ACM} $message
}

# THERMAL VOLTAGE

proc acm::thermal_voltage {celsius} {
    variable boltzmann_over_charge
    variable kelvin_offset
    if {![string is double -strict $celsius] || $celsius <= -$kelvin_offset} {
        fail "temperature '$celsius' is not a temperature in degrees Celsius"
    }
    return [expr {$boltzmann_over_charge * ($celsius + $kelvin_offset)}]
}

# UNIFIED CURRENT-CONTROL MODEL

proc acm::check_level {level} {
    if {![string is double -strict $level] || $level <= 0} {
        fail "inversion level '$level' is not above zero"
    }
}

# (VP - VS) / phit for a forward inversion level
proc acm::pinch_off {level} {
    check_level $level
    set root [expr {sqrt(1.0 + $level)}]

    # sqrt(1 + if) - 1 as if / (sqrt(1 + if) + 1) keeps its digits at small levels
    set q [expr {$level / ($root + 1.0)}]
    return [expr {$q - 1.0 + log($q)}]
}

# gm / ID in saturation, in 1/V
proc acm::gm_over_id {level n phit} {
    check_level $level
    return [expr {2.0 / ($n * $phit * (1.0 + sqrt(1.0 + $level)))}]
}

# Inverse of pinch_off. With q = sqrt(1 + if) - 1 the model reads
# q - 1 + ln q = x, which Newton solves safely in u = ln q for any x.
proc acm::level {normalised} {
    if {![string is double -strict $normalised]} {
        fail "normalised pinch-off voltage '$normalised' is not a number"
    }
    set x [expr {double($normalised)}]
    set u [expr {$x > 1.0 ? log($x) : $x}]
    for {set step 0} {$step < 60} {incr step} {
        set q [expr {exp($u)}]
        set change [expr {($q - 1.0 + $u - $x) / ($q + 1.0)}]
        set u [expr {$u - $change}]
        if {abs($change) < 1e-13} {
            set q [expr {exp($u)}]
            if {$q == 0.0} {
                fail "inversion level for x = $normalised is below the smallest double"
            }
            return [expr {$q * ($q + 2.0)}]
        }
    }
    fail "inversion level for x = $normalised did not converge in 60 steps"
}
