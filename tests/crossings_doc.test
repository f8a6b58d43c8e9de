package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts crossings_doc.tcl]
set cases [file join $root tests cases crossings]
set output [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] crossings.[pid].md]

proc write_doc {log table {values ""}} {
    global script output cases
    if {$values eq ""} { set values [file join $cases values.csv] }
    exec [info nameofexecutable] $script $log $table $values $output 2>@1
    set handle [open $output]
    set text [read $handle]
    close $handle
    return $text
}

test doc-verdict {the verdict line and the table are carried over} -body {
    set text [write_doc [file join $cases open.log] [file join $cases table.md]]
    list [string match "*verdict `SIGNOFF OPEN: 2 items are pending`*" $text] [string match "*| gain | at least 12 | 17.5 |*" $text]
} -result {1 1}
test doc-garbled {a log that ends without a verdict fails} -body {
    write_doc [file join $cases garbled.log] [file join $cases table.md]
} -returnCodes error -match glob -result {*not a verdict*}
test doc-missing {a missing table fails} -body {
    write_doc [file join $cases open.log] [file join $cases absent.md]
} -returnCodes error -match glob -result {*cannot read*}
test doc-table {a table without its header fails} -body {
    write_doc [file join $cases open.log] [file join $cases open.log]
} -returnCodes error -match glob -result {*header*}

test doc-corners {nominal figures go in a table by corner, and samples stay out} -body {
    set text [write_doc [file join $cases open.log] [file join $cases table.md]]
    list [string match "*| Row | Unit | tt | ss_hot |*" $text] [string match "*| gain | dB | 17.5 | 18.25 |*" $text] \
        [string match "*| null_offset | codes | 0.1 |  |*" $text] [string match "*sample*" $text]
} -result {1 1 1 0}
test doc-values-garbled {a values line with the wrong number of fields fails} -body {
    write_doc [file join $cases open.log] [file join $cases table.md] [file join $cases values_garbled.csv]
} -returnCodes error -match glob -result {*unparsed line*}

file delete $output
cleanupTests
