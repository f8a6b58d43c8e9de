package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts rf.tcl]
source [file join $root scripts dac.tcl]

proc near {values expected tolerance} {
    foreach value $values target $expected {
        if {abs($value - $target) > $tolerance} { return 0 }
    }
    return 1
}

# KNOWN ANSWERS
test dnl-linear {equal steps give zero DNL} -body {
    near [dac::dnl {2.0 2.5 3.0 3.5 4.0}] {0 0 0 0} 1e-12
} -result 1
test dnl-carry {a step that falls by half the mean step reads -1.5 LSB} -body {
    near [dac::dnl {0.0 1.5 3.0 2.5 4.0 5.0 6.0}] {0.5 0.5 -1.5 0.5 0 0} 1e-12
} -result 1
test inl-bow {a bowed transfer reads its distance from the end-point line} -body {
    near [dac::inl {0.0 1.5 2.5 3.0}] {0 0.5 0.5 0} 1e-12
} -result 1
test lsb-mean {the LSB is the mean step from the first code to the last} -body {
    near [dac::lsb {1e-3 1.1e-3 1.3e-3 1.3e-3}] {1e-4} 1e-15
} -result 1

# SMALLEST STEP
test share-rising {the smallest share is found when the steps shrink} -body {
    near [dac::smallest_share {10.0 12.0 13.0 13.5}] [expr {0.5 / 13.0}] 1e-12
} -result 1
test share-falling {and when they grow} -body {
    near [dac::smallest_share {10.0 10.5 11.5 13.5}] {0.05} 1e-12
} -result 1

# BAD INPUT
test dnl-empty {no currents fail} -body {
    dac::dnl {}
} -returnCodes error -match glob -result {*at least two codes*}
test dnl-garbled {a garbled current fails} -body {
    dac::dnl {1e-3 nan 3e-3}
} -returnCodes error -match glob -result {*not a number*}
test dnl-falling {a DAC that falls from the first code to the last fails} -body {
    dac::dnl {3e-3 2e-3 1e-3}
} -returnCodes error -match glob -result {*does not rise*}
test share-zero {a zero current fails the share} -body {
    dac::smallest_share {0.0 1.0 2.0}
} -returnCodes error -match glob -result {*not positive*}

cleanupTests
