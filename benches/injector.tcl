source [file join [file dirname [info script]] harness.tcl]

set vdd [spice::env vdd]
set session [spice::open_session injector [spice::deck "injector bench" [harness::netlist $vdd]]]

# PAD LEVELS
# The pad's DC level with the injector off, with the pre-bias sink alone, and with the sink and
# the floating source, at the middle code with the CS gate on its hold element as in a trial.
harness::trial $session $vdd
harness::set_code $session 32 $vdd
set levels {}
foreach {pre inj} [list 0 0 $vdd 0 $vdd $vdd] {
    harness::set_levels $session [dict create hold $vdd pre $pre inj $inj]
    spice::send $session "op"
    lappend levels [harness::probe $session "v(in)"]
}
spice::close_session $session
lassign $levels quiet sinking stepped

# FIGURES
spice::print pad_quiet_v $quiet
spice::print pad_step_mv [expr {1e3 * ($stepped - $sinking)}]
spice::print pre_share [rf::step_share $quiet $sinking $stepped]
