package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases two_tone]
source [file join $root scripts spice.tcl]
source [file join $root scripts two_tone.tcl]

# Samples of a sum of cosines {frequency amplitude phase ...}, at an uneven spacing of 3 and 5 ps in turn.
proc samples {components stop} {
    set times {}
    set values {}
    set time 0.0
    set index 0
    while {$time <= $stop} {
        set value 0.0
        foreach {frequency amplitude phase} $components {
            set value [expr {$value + $amplitude * cos(2.0 * acos(-1) * $frequency * $time + $phase)}]
        }
        lappend times $time
        lappend values $value
        set time [expr {$time + ([incr index] % 2 ? 3e-12 : 5e-12)}]
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set tones {400e6 0.1 0.3 410e6 0.08 -1.1 390e6 2e-5 0.7 420e6 1e-5 2.0}

# FOURIER SUM
test amplitudes-1 {tones and products are read at their own amplitudes} -body {
    lassign [samples $tones 160e-9] times values
    set products [two_tone::products $times $values 400e6 410e6 50e-9 100e-9]
    list [near [dict get $products f1] 0.1 1e-5] [near [dict get $products f2] 0.08 1e-5] \
        [near [dict get $products lower] 2e-5 2e-7] [near [dict get $products upper] 1e-5 2e-7]
} -result {1 1 1 1}

test amplitudes-2 {a product absent from the signal reads near zero beside strong tones} -body {
    lassign [samples {400e6 0.1 0.0 410e6 0.1 0.5} 160e-9] times values
    set products [two_tone::products $times $values 400e6 410e6 50e-9 100e-9]
    expr {[dict get $products lower] < 1e-7 && [dict get $products upper] < 1e-7}
} -result 1

test amplitudes-3 {the window must hold whole periods of every frequency} -body {
    lassign [samples $tones 160e-9] times values
    two_tone::products $times $values 400e6 410e6 50e-9 75e-9
} -returnCodes error -match glob -result {*not a whole number}

test amplitudes-4 {samples that stop short of the window are refused} -body {
    lassign [samples $tones 120e-9] times values
    two_tone::products $times $values 400e6 410e6 50e-9 100e-9
} -returnCodes error -match glob -result {samples cover*}

test amplitudes-5 {a garbled sample is refused} -body {
    two_tone::amplitudes {0 1e-9 2e-9} {0.1 nonsense 0.2} {1e9} 0 1e-9
} -returnCodes error -match glob -result {unparsed sample*}

test amplitudes-6 {tones given in the wrong order are refused} -body {
    two_tone::products {0 1} {0 0} 410e6 400e6 0 100e-9
} -returnCodes error -match glob -result {*f2 above f1*}

# SAMPLE FILES
test columns-1 {wrdata rows give times and the chosen column} -body {
    lassign [two_tone::columns [spice::table [file join $cases wrdata_good.txt]] 1] times values
    list [lindex $times 2] [lindex $values 2]
} -result {4.00000000e-12 4.99890000e-01}

test columns-2 {a short row is refused} -body {
    two_tone::columns [spice::table [file join $cases wrdata_garbled.txt]] 1
} -returnCodes error -match glob -result {*has no value column 1}

# INTERCEPT
test power-1 {-30 dBm available from 50 ohm is a 20 mV emf} -body {
    near [two_tone::emf_amplitude -30 50] 0.02 1e-12
} -result 1

test power-2 {-36 dBm is half the emf of -30 dBm} -body {
    near [two_tone::emf_amplitude -36.0206 50] 0.01 1e-8
} -result 1

test power-3 {a source without resistance is refused} -body {
    two_tone::emf_amplitude -30 0
} -returnCodes error -match glob -result {*not positive}

test iip3-1 {products 100 dB below the tones at -35 dBm give +15 dBm} -body {
    near [two_tone::iip3_dbm -35 {f1 0.1 f2 0.1 lower 1e-6 upper 1e-6}] 15.0 1e-9
} -result 1

test iip3-2 {the larger product counts, lower side high} -body {
    near [two_tone::iip3_dbm -35 {f1 0.1 f2 0.1 lower 4e-6 upper 1e-6}] [expr {15.0 - 10.0 * log10(4.0)}] 1e-9
} -result 1

test iip3-3 {the larger product counts, upper side high} -body {
    near [two_tone::iip3_dbm -35 {f1 0.1 f2 0.1 lower 1e-6 upper 4e-6}] [expr {15.0 - 10.0 * log10(4.0)}] 1e-9
} -result 1

test iip3-4 {a missing product is refused} -body {
    two_tone::iip3_dbm -35 {f1 0.1 f2 0.1 lower 1e-6}
} -returnCodes error -result {no upper amplitude among the products}

test iip3-5 {a zero product is refused} -body {
    two_tone::iip3_dbm -35 {f1 0.1 f2 0.1 lower 0.0 upper 1e-6}
} -returnCodes error -match glob -result {the lower amplitude is '0.0'*}

# SLOPE
test slope-1 {products that grow three times as fast give a slope of 3} -body {
    set low {f1 0.01 f2 0.01 lower 1e-6 upper 1e-6}
    set rise [expr {10.0 ** (5.0 / 20.0)}]
    set high [list f1 [expr {0.01 * $rise}] f2 [expr {0.01 * $rise}] lower [expr {1e-6 * $rise ** 3}] upper 1e-6]
    near [two_tone::slope $low $high] 3.0 1e-9
} -result 1

test slope-2 {linear products give a slope of 1} -body {
    near [two_tone::slope {f1 0.01 f2 0.01 lower 1e-6 upper 1e-6} {f1 0.02 f2 0.02 lower 2e-6 upper 2e-6}] 1.0 1e-9
} -result 1

test slope-3 {powers that do not move the fundamental are refused} -body {
    two_tone::slope {f1 0.01 f2 0.01 lower 1e-6 upper 1e-6} {f1 0.01 f2 0.01 lower 2e-6 upper 2e-6}
} -returnCodes error -match glob -result {the fundamental moves*}

cleanupTests
exit [expr {$::tcltest::numTests(Failed) > 0}]
