source [file join [file dirname [info script]] calibration.tcl]

set vdd [spice::env vdd]
set dir [spice::workdir]

# CALIBRATION
# The whole circuit calibrates itself, and the small-signal runs take the code that it reached.
set code [calibration::code $vdd [calibration::build $dir]]
# The controls follow the supply, as the logic's buffers do after done.
set session [spice::open_session psrr [spice::deck "psrr bench" [harness::netlist $vdd 50 supply]]]
harness::set_code $session $code $vdd
harness::operate $session $vdd

# SUPPLY TO DIFFERENTIAL OUTPUT
spice::send $session "alter vsrc acmag=0"
spice::send $session "alter vdd acmag=1"
spice::send $session "ac lin 1 20meg 20meg"
spice::send $session "let transfer = mag(v(outp)-v(outn))"
spice::send $session "let common = mag(v(outp)+v(outn))/2"
spice::send $session "wrdata [file join $dir psrr.txt] transfer common"
spice::close_session $session

set rows [spice::table [file join $dir psrr.txt]]
if {[llength $rows] != 1} { error "expected one frequency at 20 MHz, got [llength $rows]" }
lassign [lindex $rows 0] frequency transfer - common

# FIGURES
spice::print code $code
spice::print psrr_min_db [expr {-[rf::gain_db $transfer 1.0]}]
spice::print supply_to_common_db [rf::gain_db $common 1.0]
