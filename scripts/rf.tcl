# Figures from small-signal runs: gain, noise figure, reflection, and the least-noise code.

namespace eval rf {
    variable boltzmann 1.380649e-23
    variable reference_kelvin 290.0
}

# NaN and infinity pass Tcl's double check, so they are refused by hand.
proc rf::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$what is '$value', not a number"
    }
    return $value
}

# GAIN
proc rf::gain_db {output input} {
    rf::number $output "output amplitude"
    rf::number $input "input amplitude"
    if {$input <= 0 || $output <= 0} {
        error "gain needs positive amplitudes, got $output over $input"
    }
    return [expr {20.0 * log10(double($output) / $input)}]
}

# NOISE FIGURE
# input_noise is the circuit's noise referred to the source EMF, in V/sqrt(Hz), with a
# noiseless source resistor, so the source's own noise is taken at 290 K as the standard asks.
proc rf::nf_db {input_noise source_ohms} {
    variable boltzmann
    variable reference_kelvin
    rf::number $input_noise "input-referred noise"
    rf::number $source_ohms "source resistance"
    if {$input_noise < 0 || $source_ohms <= 0} {
        error "noise figure needs a non-negative noise and a positive source resistance"
    }
    set source [expr {4.0 * $boltzmann * $reference_kelvin * $source_ohms}]
    return [expr {10.0 * log10(1.0 + $input_noise * $input_noise / $source)}]
}

# REFLECTION
proc rf::s11_db {real imaginary} {
    rf::number $real "S11 real part"
    rf::number $imaginary "S11 imaginary part"
    set magnitude [expr {hypot($real, $imaginary)}]
    if {$magnitude <= 0} { error "S11 is exactly zero, which no real port gives" }
    return [expr {20.0 * log10($magnitude)}]
}

# WORST OF A SWEEP
proc rf::worst {values kind} {
    if {![llength $values]} { error "no values to pick the $kind from" }
    foreach value $values { rf::number $value "a swept value" }
    switch -- $kind {
        least { return [tcl::mathfunc::min {*}$values] }
        greatest { return [tcl::mathfunc::max {*}$values] }
        default { error "unknown pick '$kind'" }
    }
}

# LEAST-NOISE CODE
# contributions is a dict of code to the CG transistor's output noise power; ties keep the lower code.
proc rf::least_code {contributions} {
    if {![dict size $contributions]} { error "no codes in the noise sweep" }
    set best {}
    dict for {code power} $contributions {
        rf::number $power "noise power at code $code"
        if {$best eq "" || $power < $least || ($power == $least && $code < $best)} {
            set best $code
            set least $power
        }
    }
    return $best
}

# FRACTIONAL CODES
# The least-noise code to a fraction, from the parabola through the least code and its two
# neighbours. A least code at either end of the sweep is returned as it is.
proc rf::fractional_least {contributions} {
    set best [rf::least_code $contributions]
    set below [expr {$best - 1}]
    set above [expr {$best + 1}]
    if {![dict exists $contributions $below] || ![dict exists $contributions $above]} {
        return [expr {double($best)}]
    }
    set low [dict get $contributions $below]
    set middle [dict get $contributions $best]
    set high [dict get $contributions $above]
    set curvature [expr {double($low) - 2.0 * $middle + $high}]
    if {$curvature <= 0} { return [expr {double($best)}] }
    return [expr {$best + 0.5 * ($low - $high) / $curvature}]
}

# CODE GRIDS
# Every step-th trim code from 0, and the top code.
proc rf::coarse_codes {step} {
    if {![string is integer -strict $step] || $step < 1} { error "code step '$step' is not a positive integer" }
    set codes {}
    for {set code 0} {$code < 63} {incr code $step} { lappend codes $code }
    lappend codes 63
    return $codes
}

# The trim codes within distance of a code.
proc rf::codes_near {code distance} {
    foreach {name value} [list code $code distance $distance] {
        if {![string is integer -strict $value] || $value < 0} { error "$name '$value' is not a whole number" }
    }
    set codes {}
    for {set near [expr {max(0, $code - $distance)}]} {$near <= min(63, $code + $distance)} {incr near} {
        lappend codes $near
    }
    return $codes
}

# The code at which a residual that is linear between two neighbouring codes crosses zero.
proc rf::null_crossing {code residual next_residual} {
    rf::number $code "code"
    rf::number $residual "residual at code $code"
    rf::number $next_residual "residual at code [expr {$code + 1}]"
    if {$residual == $next_residual} {
        error "the residual does not move between codes $code and [expr {$code + 1}]"
    }
    set crossing [expr {$code + double($residual) / ($residual - $next_residual)}]
    if {abs($crossing - $code - 0.5) > 1.5} {
        error "the residual crosses zero at code $crossing, more than a code outside $code to [expr {$code + 1}]"
    }
    return $crossing
}

# The trial code at which the test step's residual crosses zero in a chained calibration, from
# the trials as pairs of code and residual. A search that ends on code has tried both code and
# code + 1, wherever they fell in the chain, so their residuals bracket the null.
proc rf::chained_null {trials code} {
    if {[llength $trials] % 2} { error "trials must come as pairs of code and residual" }
    if {![string is integer -strict $code]} { error "final code '$code' is not a whole number" }
    set found [dict create]
    foreach {trial residual} $trials {
        if {![string is integer -strict $trial]} { error "trial code '$trial' is not a whole number" }
        rf::number $residual "residual at trial $trial"
        dict set found $trial $residual
    }
    foreach needed [list $code [expr {$code + 1}]] {
        if {![dict exists $found $needed]} { error "no trial at code $needed, so the null is not bracketed" }
    }
    return [rf::null_crossing $code [dict get $found $code] [dict get $found [expr {$code + 1}]]]
}

# SHARE OF A STEP
# The part of a step from start to end that lies below the quiescent level.
proc rf::step_share {quiet start end} {
    foreach {name value} [list "quiescent level" $quiet "level before the step" $start "level after the step" $end] {
        rf::number $value $name
    }
    if {$end == $start} { error "the step from $start to $end is empty" }
    return [expr {double($quiet - $start) / ($end - $start)}]
}
