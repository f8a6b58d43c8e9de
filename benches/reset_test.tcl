source [file join [file dirname [info script]] .. scripts reset_check.tcl]

# The logic under test is the project's RTL unless another copy is named.
set rtl [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join $reset_check::root rtl cal_logic.sv]}]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set build_dir [file join $::env(SIGNOFF_DIR) reset_test]
} else {
    set build_dir [file join $reset_check::root build reset_test]
}

set counts [reset_check::parse [reset_check::run $rtl $build_dir]]
foreach name {reset_checks done_edge unknown_outputs} {
    puts "$name = [dict get $counts $name]"
}
