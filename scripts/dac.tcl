# Static linearity of the trim DAC from the CS current read at every code.

namespace eval dac {}

# currents is a list of the current at codes 0, 1, 2 and so on. The LSB is the mean step
# from the first code to the last, so a DAC that falls overall gives a negative LSB and fails.
proc dac::lsb {currents} {
    if {[llength $currents] < 2} {
        error "linearity needs at least two codes, got [llength $currents]"
    }
    foreach current $currents {
        rf::number $current "a code's current"
    }
    set lsb [expr {double([lindex $currents end] - [lindex $currents 0]) / ([llength $currents] - 1)}]
    if {$lsb <= 0} {
        error "the current does not rise from the first code to the last"
    }
    return $lsb
}

# Differential nonlinearity of each step, in LSB: one entry for codes 1 and up.
proc dac::dnl {currents} {
    set lsb [dac::lsb $currents]
    set steps {}
    foreach low [lrange $currents 0 end-1] high [lrange $currents 1 end] {
        lappend steps [expr {($high - $low) / $lsb - 1.0}]
    }
    return $steps
}

# Integral nonlinearity against the line through the end points, in LSB: one entry a code.
proc dac::inl {currents} {
    set lsb [dac::lsb $currents]
    set first [lindex $currents 0]
    set errors {}
    set code 0
    foreach current $currents {
        lappend errors [expr {($current - $first) / $lsb - $code}]
        incr code
    }
    return $errors
}

# The smallest step as a share of the current it starts from, where a code moves M2 least.
proc dac::smallest_share {currents} {
    dac::lsb $currents
    set shares {}
    foreach low [lrange $currents 0 end-1] high [lrange $currents 1 end] {
        if {$low <= 0} { error "a code's current of $low is not positive" }
        lappend shares [expr {($high - $low) / $low}]
    }
    return [tcl::mathfunc::min {*}$shares]
}
