package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases calibration_yield]
source [file join $root scripts calibration_yield.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc read_case {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# SAMPLES
test samples-read {a figure is read from every sample's log, in sample order} -body {
    calibration_yield::sample_values [file join $cases samples] system tt decision_null
} -result {26.0 28.0 30.0}
test samples-garbled {a garbled figure fails} -body {
    calibration_yield::sample_values [file join $cases samples] detector tt offset_code32_v
} -returnCodes error -match glob -result {*not a number*}
test samples-one {a single sample gives no spread and fails} -body {
    calibration_yield::sample_values [file join $cases samples] system ss_cold decision_null
} -returnCodes error -match glob -result {*1 mismatch samples*at least 2*}
test samples-missing {a sample without the figure fails} -body {
    calibration_yield::sample_values [file join $cases samples] system ff_hot decision_null
} -returnCodes error -match glob -result {*holds no decision_null*}

# STATISTICS
test sigma-known {26, 28 and 30 spread by 2} -body {
    near [calibration_yield::sigma {26.0 28.0 30.0}] 2.0 1e-12
} -result 1
test sigma-order {the spread does not depend on the order} -body {
    near [calibration_yield::sigma {30.0 26.0 28.0}] [calibration_yield::sigma {26.0 28.0 30.0}] 1e-12
} -result 1
test sigma-short {a single value fails} -body {
    calibration_yield::sigma {1.0}
} -returnCodes error -match glob -result {*at least two values*}
test mean-garbled {a garbled value fails the mean} -body {
    calibration_yield::mean {1.0 nan}
} -returnCodes error -match glob -result {*not a number*}

# DRAWS
test draws-read {draw lines are read as pairs of code and ideal code} -body {
    calibration_yield::draws [read_case draws.txt] 3
} -result {27 27 25 27 30 29}
test draws-count {a run short of its draws fails} -body {
    calibration_yield::draws [read_case draws.txt] 4
} -returnCodes error -match glob -result {*3 draws printed, 4 expected*}
test draws-garbled {a garbled draw line fails} -body {
    calibration_yield::draws "draw 1 code x ideal 3 null 1\n" 1
} -returnCodes error -match glob -result {*unparsed draw line*}
test draws-order {a missing draw fails} -body {
    calibration_yield::draws "draw 1 code 3 ideal 3 null 1\ndraw 3 code 3 ideal 3 null 1\n" 2
} -returnCodes error -match glob -result {*draw 3 follows draw 1*}

# SUMMARY
test summary-miss {two codes below counts as a miss, one above does not} -body {
    set summary [calibration_yield::summary {27 27 25 27 30 29}]
    list [dict get $summary misses] [near [dict get $summary share] [expr {1.0 / 3}] 1e-12] \
        [dict get $summary errors] [dict get $summary code_min] [dict get $summary code_max]
} -result {1 1 {-2 1 0 1 1 1} 25 30}
test summary-above {two codes above is a miss too} -body {
    dict get [calibration_yield::summary {29 27 27 27}] misses
} -result 1
test summary-range {a code outside the trim range fails} -body {
    calibration_yield::summary {64 27}
} -returnCodes error -match glob -result {*outside 0 to 63*}
test summary-odd {an odd list fails} -body {
    calibration_yield::summary {27 27 25}
} -returnCodes error -match glob -result {*pairs*}

cleanupTests
