# Builds and runs the reset testbench on a copy of the logic, and reads its counts.

namespace eval reset_check {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable least_checks 100
}

# RUN
proc reset_check::run {rtl build_dir} {
    variable root
    if {![file readable $rtl]} { error "cannot read $rtl" }
    file mkdir $build_dir
    set vvp [file join $build_dir reset_tb.vvp]
    if {[catch {
        exec iverilog -g2012 -o $vvp $rtl [file join $root tests reset_tb.sv] 2>@1
    } message]} {
        error "iverilog failed on $rtl: $message"
    }
    if {[catch {exec vvp -n $vvp 2>@1} output]} {
        error "vvp failed on the reset testbench: $output"
    }
    return $output
}

# RESULT
# The testbench prints its counts last. A run that never reached done, or checked too few
# edges to cover reset, calibration and the cycles after done, counts as failed.
proc reset_check::parse {output} {
    variable least_checks
    set counts [dict create]
    foreach name {reset_checks done_edge unknown_outputs} {
        set lines [regexp -all -inline -line "^$name = (.*)\$" $output]
        if {[llength $lines] != 2} { error "expected one '$name = N' line in the testbench output" }
        set value [string trim [lindex $lines 1]]
        if {![string is integer -strict $value] || $value < 0} {
            error "$name is '$value', not a count"
        }
        dict set counts $name $value
    }
    if {[dict get $counts done_edge] == 0} { error "done never rose in the reset testbench" }
    if {[dict get $counts reset_checks] < $least_checks} {
        error "the reset testbench checked [dict get $counts reset_checks] times, fewer than $least_checks"
    }
    return $counts
}
