source [file join [file dirname [info script]] harness.tcl]

set vdd [spice::env vdd]
set session [spice::open_session injector [spice::deck "injector bench" [harness::netlist $vdd]]]

# CS INPUT LEVELS
# The DC level of the CS stage's input with the injector off, with the pre-bias sink alone, and with
# the sink and the floating source, at the middle code with the CS gate on its hold element as in a
# trial. The sink draws at the pad pin and the test current enters at M1's source tap, so the pin
# itself moves by the sink's drop in the wiring on top of the input's own step.
set handle [open [spice::env netlist]]
set input [harness::cs_input_expression [read $handle]]
close $handle
harness::trial $session $vdd
harness::set_code $session 32 $vdd
set levels {}
foreach {pre inj} [list 0 0 $vdd 0 $vdd $vdd] {
    harness::set_levels $session [dict create hold $vdd pre $pre inj $inj]
    spice::send $session "op"
    lappend levels [harness::probe $session $input]
}
spice::close_session $session
lassign $levels quiet sinking stepped

# FIGURES
spice::print input_quiet_v $quiet
spice::print input_step_mv [expr {1e3 * ($stepped - $sinking)}]
spice::print pre_share [rf::step_share $quiet $sinking $stepped]
