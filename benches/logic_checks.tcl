# The self-checking testbench around the model, then the reset test. Each prints its own figures,
# and an error in either stops the bench.
set here [file dirname [file normalize [info script]]]
foreach script {logic_bench.tcl reset_test.tcl} {
    puts [exec tclsh [file join $here $script] 2>@stderr]
}
