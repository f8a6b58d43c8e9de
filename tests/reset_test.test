package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases reset_test]
source [file join $root scripts reset_check.tcl]

set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set build [file join $temporary reset_test.[pid]]
file mkdir $build

proc read_case {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# A copy of the RTL with one change from a patch in the cases folder.
proc patched_rtl {patch name} {
    global root build cases
    set copy [file join $build $name]
    exec patch --quiet -o $copy [file join $root rtl cal_logic.sv] [file join $cases $patch]
    return $copy
}

# READING THE COUNTS
test parse-1 {counts are read from a known output} -body {
    reset_check::parse [read_case output_good.txt]
} -result {reset_checks 177 done_edge 62 unknown_outputs 3}

test parse-2 {a garbled count is refused} -body {
    reset_check::parse [read_case output_garbled.txt]
} -returnCodes error -result {unknown_outputs is '3x', not a count}

test parse-3 {an output without the count is refused} -body {
    reset_check::parse "reset_checks = 177\ndone_edge = 62\n"
} -returnCodes error -match glob -result {expected one 'unknown_outputs = N' line*}

test parse-4 {a count given twice is refused} -body {
    reset_check::parse "[read_case output_good.txt]unknown_outputs = 0\n"
} -returnCodes error -match glob -result {expected one 'unknown_outputs = N' line*}

test parse-5 {a run that never reached done is refused} -body {
    reset_check::parse "reset_checks = 400\ndone_edge = 0\nunknown_outputs = 0\n"
} -returnCodes error -result {done never rose in the reset testbench}

test parse-6 {a run with too few checks is refused} -body {
    reset_check::parse "reset_checks = 12\ndone_edge = 62\nunknown_outputs = 0\n"
} -returnCodes error -match glob -result {*checked 12 times*}

test parse-7 {empty output is refused} -body {
    reset_check::parse ""
} -returnCodes error -match glob -result {expected one 'reset_checks = N' line*}

# THE RTL
test rtl-1 {the project's RTL leaves no output unknown after reset} -body {
    set counts [reset_check::parse [reset_check::run [file join $root rtl cal_logic.sv] [file join $build clean]]]
    list [dict get $counts unknown_outputs] [dict get $counts done_edge]
} -result {0 62}

test rtl-2 {a copy with latch left out of reset is caught} -body {
    set rtl [patched_rtl latch_unreset.patch cal_logic_latch_unreset.sv]
    set counts [reset_check::parse [reset_check::run $rtl [file join $build latch]]]
    expr {[dict get $counts unknown_outputs] > 0}
} -result 1

test rtl-3 {RTL that does not compile fails the run} -setup {
    set broken [makeFile "module cal_logic (input logic clk\n" broken.sv $build]
} -body {
    reset_check::run $broken [file join $build broken]
} -returnCodes error -match glob -result {iverilog failed*}

test rtl-4 {a missing RTL file fails the run} -body {
    reset_check::run [file join $build absent.sv] [file join $build absent]
} -returnCodes error -match glob -result {cannot read*absent.sv}

set failed $::tcltest::numTests(Failed)
file delete -force $build
cleanupTests
exit [expr {$failed > 0}]
