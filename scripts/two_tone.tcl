# Two-tone intermodulation from transient samples: tone amplitudes, intercept and slope.

namespace eval two_tone {}

# SAMPLES
# Rows of wrdata as time value [time value ...]; column picks the value, counting the
# first value as 0. Returns the times and values as two lists.
proc two_tone::columns {rows column} {
    set times {}
    set values {}
    set index [expr {2 * $column + 1}]
    foreach row $rows {
        if {[llength $row] <= $index} { error "row '$row' has no value column $column" }
        set time [lindex $row 0]
        set value [lindex $row $index]
        foreach word [list $time $value] {
            if {![string is double -strict $word]} { error "unparsed sample '$time $value'" }
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# FOURIER SUM
# Amplitudes of several frequencies over a window of length window from start, from samples at any
# spacing. Each sample interval is taken as a straight line and correlated with a cosine and a sine
# by the trapezoidal rule. Every frequency must fit a whole number of periods in the window, so
# that the tones are orthogonal and a steady product at one frequency does not leak into another.
proc two_tone::amplitudes {times values frequencies start window} {
    if {[llength $times] != [llength $values]} { error "times and values differ in length" }
    if {![llength $frequencies]} { error "no frequencies to measure" }
    foreach {name value} [list start $start window $window] {
        if {![string is double -strict $value]} { error "$name is '$value', not a number" }
    }
    if {$window <= 0} { error "the window must be positive, got $window" }
    set omegas {}
    foreach frequency $frequencies {
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "frequency '$frequency' is not a positive number"
        }
        set periods [expr {$frequency * $window}]
        if {abs($periods - round($periods)) > 1e-6 * $periods} {
            error "the window holds [format %.6g $periods] periods of $frequency Hz, not a whole number"
        }
        lappend omegas [expr {2.0 * acos(-1) * $frequency}]
    }

    set stop [expr {$start + $window}]
    set count [llength $omegas]
    set inphase [lrepeat $count 0.0]
    set quadrature [lrepeat $count 0.0]
    set covered 0.0
    foreach time $times value $values {
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "unparsed sample '$time $value'"
        }
        if {[info exists last_time] && $time < $last_time} {
            error "time runs backwards at $time s"
        }
        if {[info exists last_time] && $time > $start && $last_time < $stop} {
            set from [expr {max($last_time, $start)}]
            set to [expr {min($time, $stop)}]
            set slope [expr {($value - $last_value) / ($time - $last_time)}]
            set first [expr {$last_value + $slope * ($from - $last_time)}]
            set second [expr {$last_value + $slope * ($to - $last_time)}]
            set half [expr {0.5 * ($to - $from)}]
            for {set index 0} {$index < $count} {incr index} {
                set omega [lindex $omegas $index]
                lset inphase $index [expr {[lindex $inphase $index]
                    + $half * ($first * cos($omega * $from) + $second * cos($omega * $to))}]
                lset quadrature $index [expr {[lindex $quadrature $index]
                    + $half * ($first * sin($omega * $from) + $second * sin($omega * $to))}]
            }
            set covered [expr {$covered + $to - $from}]
        }
        set last_time $time
        set last_value $value
    }
    if {$covered < (1.0 - 1e-9) * $window} {
        error "samples cover [format %.4g $covered] s of the [format %.4g $window] s window"
    }

    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {2.0 / $window * hypot([lindex $inphase $index], [lindex $quadrature $index])}]
    }
    return $result
}

# The two fundamentals and the two third-order products, 2 f1 - f2 (lower) and 2 f2 - f1 (upper).
proc two_tone::products {times values f1 f2 start window} {
    if {![string is double -strict $f1] || ![string is double -strict $f2] || $f2 <= $f1 || $f1 <= 0} {
        error "the tones must be positive with f2 above f1, got $f1 and $f2"
    }
    set lower [expr {2.0 * $f1 - $f2}]
    set upper [expr {2.0 * $f2 - $f1}]
    if {$lower <= 0} { error "the lower product 2 f1 - f2 is not a positive frequency" }
    lassign [two_tone::amplitudes $times $values [list $f1 $f2 $lower $upper] $start $window] first second low high
    return [dict create f1 $first f2 $second lower $low upper $high]
}

# LEVELS
# The fundamental is the mean of the two tones in dB, and the third-order level is the larger
# of the two products, so an asymmetric product counts at its worse side.
proc two_tone::levels_db {products} {
    foreach key {f1 f2 lower upper} {
        if {![dict exists $products $key]} { error "no $key amplitude among the products" }
        set value [dict get $products $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "the $key amplitude is '$value', not a positive number"
        }
    }
    dict with products {
        set fundamental [expr {10.0 * log10($f1 * $f2)}]
        set third [expr {20.0 * log10(max($lower, $upper))}]
    }
    return [list $fundamental $third]
}

# The emf amplitude of a tone of a given available power in dBm from a source of a given resistance.
proc two_tone::emf_amplitude {power_dbm resistance} {
    if {![string is double -strict $power_dbm]} { error "tone power '$power_dbm' is not a number" }
    if {![string is double -strict $resistance] || $resistance <= 0} { error "source resistance '$resistance' is not positive" }
    return [expr {sqrt(8.0 * $resistance * 1e-3 * 10.0 ** ($power_dbm / 10.0))}]
}

# INTERCEPT AND SLOPE
# The input intercept extrapolated from one power: the third-order products lie below the
# fundamentals by twice the distance from the input power to the intercept.
proc two_tone::iip3_dbm {input_dbm products} {
    if {![string is double -strict $input_dbm]} { error "input power '$input_dbm' is not a number" }
    lassign [two_tone::levels_db $products] fundamental third
    return [expr {$input_dbm + 0.5 * ($fundamental - $third)}]
}

# The growth of the third-order level against the fundamental's between two powers, in dB per dB.
proc two_tone::slope {low_products high_products} {
    lassign [two_tone::levels_db $low_products] low_fundamental low_third
    lassign [two_tone::levels_db $high_products] high_fundamental high_third
    set rise [expr {$high_fundamental - $low_fundamental}]
    if {abs($rise) < 0.1} { error "the fundamental moves [format %.3g $rise] dB between the powers" }
    return [expr {($high_third - $low_third) / $rise}]
}
