package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases cal_logic]
set done_edge 62

# CASE FILES
# Every non-blank line holds the same count of numbers: nulls.txt has the
# comparator null, restarts.txt the final null, the null of the interrupted
# run and the rising edge after which rst_n pulses low.
proc read_cases {path columns} {
    if {![file readable $path]} {
        error "case file $path is missing or unreadable"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        set valid [expr {[llength $fields] == $columns}]
        foreach field $fields {
            if {![string is double -strict $field]} { set valid 0 }
        }
        if {!$valid} {
            set wanted [expr {$columns == 1 ? "one number" : "$columns numbers"}]
            error "case file $path line $number: expected $wanted, got '$line'"
        }
        lappend rows $fields
    }
    if {![llength $rows]} {
        error "case file $path holds no cases"
    }
    return $rows
}

proc expected_code {null} {
    set code [expr {int(floor($null))}]
    return [expr {min(max($code, 0), 63)}]
}

# BUILD
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set build [file join $temporary cal_logic.[pid]]
file mkdir $build
set bench [file join $build cal_logic_tb.vvp]
set build_error ""
if {[catch {
    exec iverilog -g2012 -Wall -o $bench \
        [file join $root rtl cal_logic.sv] [file join $root tests cal_logic_tb.sv] 2>@1
} message]} {
    set build_error "iverilog failed: $message"
}

# Returns the final code, the done edge and the edges from the release to done, or the
# failure lines of the testbench.
proc run_bench {arguments} {
    global bench build_error
    if {$build_error ne ""} { error $build_error }
    set output [exec vvp -n $bench {*}$arguments 2>@1]
    set failures [lsearch -all -inline -regexp [split $output \n] {^FAIL}]
    if {[llength $failures] || ![regexp -line {^PASS$} $output]} {
        error "testbench failed:\n[join $failures \n]"
    }
    if {![regexp {RESULT null=\S+ code=(\d+) expected=\d+ done_edge=(\d+) release_edges=(\d+)} $output -> code edge edges]} {
        error "no RESULT line in:\n$output"
    }
    return [list code $code done_edge $edge release_edges $edges]
}

# SYNTHESIS FRONT END
# The flow reads the RTL through Yosys's slang front end, which is stricter than Icarus.
test slang-1 {Yosys's read_slang takes the RTL and finds no driver conflicts} -body {
    exec yosys -q -p "read_slang [file join $root rtl cal_logic.sv]; hierarchy -check -top cal_logic; proc; check -assert" 2>@1
} -result {}

# CASE FILE CHECKS
test cases-1 {comparator nulls are readable} -body {
    llength [read_cases [file join $cases nulls.txt] 1]
} -match regexp -result {^[1-9][0-9]*$}

test cases-2 {restart cases are readable} -body {
    llength [read_cases [file join $cases restarts.txt] 3]
} -match regexp -result {^[1-9][0-9]*$}

test cases-3 {a garbled case file is refused} -setup {
    set garbled [makeFile "17.2\n32,6\n" garbled.txt $build]
} -body {
    read_cases $garbled 1
} -returnCodes error -match glob -result {*line 2: expected one number, got '32,6'}

test cases-4 {a missing case file is refused} -body {
    read_cases [file join $build absent.txt] 1
} -returnCodes error -match glob -result {*absent.txt is missing*}

test cases-5 {an empty case file is refused} -setup {
    set empty [makeFile "" empty.txt $build]
} -body {
    read_cases $empty 1
} -returnCodes error -match glob -result {*holds no cases}

# CALIBRATION
if {![catch {read_cases [file join $cases nulls.txt] 1} rows]} {
    foreach row $rows {
        set null [lindex $row 0]
        test calibrate-$null "null at $null trim units" -body {
            run_bench [list +null=$null]
        } -result [list code [expected_code $null] done_edge $done_edge release_edges $done_edge]
    }
}

# RELEASE AGAINST THE CLOCK
# rst_n rises a given share of a period before an edge. A release at the edge itself races with
# it, as a release inside the synchroniser's recovery window does on silicon, so either edge may
# take it; done must still rise within 64 edges of the release.
foreach fraction {0.1 0.5 0.9} {
    test release-$fraction "rst_n released $fraction of a period before an edge" -body {
        run_bench [list +null=32.6 +release=$fraction]
    } -result [list code 32 done_edge $done_edge release_edges $done_edge]
}

test release-0 "rst_n released on an edge" -body {
    set result [run_bench [list +null=32.6 +release=0]]
    list [dict get $result code] [expr {[dict get $result release_edges] in [list $done_edge [expr {$done_edge + 1}]]}]
} -result {32 1}

test release-out-of-range "a release share outside one period is refused" -body {
    run_bench [list +null=32.6 +release=1.5]
} -returnCodes error -match glob -result {*release must lie in*}

# RESTART IN THE MIDDLE
if {![catch {read_cases [file join $cases restarts.txt] 3} rows]} {
    foreach row $rows {
        lassign $row null first abort
        test restart-$abort "rst_n pulse after edge $abort, then null at $null" -body {
            run_bench [list +null=$null +first=$first +abort=[expr {int($abort)}]]
        } -result [list code [expected_code $null] done_edge $done_edge release_edges $done_edge]
    }
}

# RESTART AT EVERY STEP
# rst_n falls once after each edge from the release to eight edges past done, early in a cycle
# and late in it, so that the pulse also spans the next edge. The run must then calibrate
# from the start to the new null.
foreach fall {10 40} {
    for {set abort 0} {$abort <= $done_edge + 8} {incr abort} {
        test every-step-$fall-$abort "rst_n falls $fall ns after edge $abort" -body {
            run_bench [list +null=12.3 +first=52.7 +abort=$abort +fall=$fall]
        } -result [list code 12 done_edge $done_edge release_edges $done_edge]
    }
}

test fall-out-of-range "a fall outside one period after the edge is refused" -body {
    run_bench [list +null=12.3 +first=52.7 +abort=3 +fall=50]
} -returnCodes error -match glob -result {*fall must lie*}

set failed $::tcltest::numTests(Failed)
file delete -force $build
cleanupTests
exit [expr {$failed > 0}]
