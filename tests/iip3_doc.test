package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases iip3_doc]
source [file join $root scripts iip3_doc.tcl]

proc case {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

test figures-1 {the figures of a run are read} -body {
    set figures [iip3_doc::figures [case command.log]]
    list [dict get $figures iip3_dbm] [dict get $figures slope] [dict get $figures code]
} -result {10.9156 2.9746 27}

test figures-2 {a run without the slope is refused} -body {
    iip3_doc::figures [case no_slope.log]
} -returnCodes error -result {the run printed no slope}

test figures-3 {a figure that is not a number is refused} -body {
    iip3_doc::figures [case garbled.log]
} -returnCodes error -result {iip3_dbm is 'nan', not a number}

test note-1 {the note gives the intercept, the slope, the date and the source} -body {
    set note [iip3_doc::note [iip3_doc::figures [case command.log]] 2026-12-24 abc1234]
    list [regexp {\| IIP3 at 400 MHz, input-referred at the source \| 10\.9 dBm \|} $note] \
        [regexp {\| Slope of the third-order products \| 2\.97 dB/dB \|} $note] \
        [regexp {on 2026-12-24 at commit abc1234} $note] \
        [regexp {from the extracted layout} $note] \
        [regexp {at -35 dBm \| -25\.5 dBV, -117\.3 dBV} $note]
} -result {1 1 1 1 1}

cleanupTests
exit [expr {$::tcltest::numTests(Failed) > 0}]
