source [file join [file dirname [info script]] calibration.tcl]

set vdd [spice::env vdd]
set dir [spice::workdir]

# CALIBRATION
# The whole circuit calibrates itself, and the small-signal runs take the code that it reached.
set code [calibration::code $vdd [calibration::build $dir]]
set session [spice::open_session rf [spice::deck "rf bench" [harness::netlist $vdd]]]
harness::set_code $session $code $vdd
harness::operate $session $vdd

# GAIN AND REFLECTION
spice::send $session "ac lin 8 100meg 800meg"
spice::send $session "let gain = mag(v(outp)-v(outn))/mag(v(in))"
spice::send $session "let s11 = mag(2*v(port)-1)"
spice::send $session "wrdata [file join $dir ac.txt] gain s11"
set gains {}
set reflections {}
foreach row [spice::table [file join $dir ac.txt]] {
    lassign $row frequency gain - s11
    lappend gains [rf::gain_db $gain 1.0]
    lappend reflections [rf::s11_db $s11 0.0]
}

# NOISE
spice::send $session "noise v(outp,outn) vsrc lin 8 100meg 800meg"
spice::send $session "setplot [spice::newest_plot $session {Noise Spectral Density Curves}]"
spice::send $session "wrdata [file join $dir noise.txt] inoise_spectrum"
set figures {}
foreach row [spice::table [file join $dir noise.txt]] {
    lassign $row frequency density
    lappend figures [rf::nf_db $density 50.0]
}

# DATASHEET CURVES
# Gain, reflection and noise over a wider band, and the noise figure at codes about the calibrated
# one, written to the run folder for the datasheet's plots. No row reads them.
spice::send $session "ac dec 20 10meg 3g"
spice::send $session "let gain = mag(v(outp)-v(outn))/mag(v(in))"
spice::send $session "let s11 = mag(2*v(port)-1)"
spice::send $session "wrdata [file join $dir ac_wide.txt] gain s11"
spice::send $session "noise v(outp,outn) vsrc dec 20 10meg 3g"
spice::send $session "setplot [spice::newest_plot $session {Noise Spectral Density Curves}]"
spice::send $session "wrdata [file join $dir noise_wide.txt] inoise_spectrum"
set handle [open [file join $dir nf_code.txt] w]
foreach trial [rf::codes_near $code 8] {
    harness::set_code $session $trial $vdd
    spice::send $session "noise v(outp,outn) vsrc lin 2 400meg 800meg"
    spice::send $session "setplot [spice::newest_plot $session {Noise Spectral Density Curves}]"
    spice::send $session "wrdata [file join $dir nf_trial.txt] inoise_spectrum"
    set row [list $trial]
    foreach pair [spice::table [file join $dir nf_trial.txt]] {
        lappend row [rf::nf_db [lindex $pair 1] 50.0]
    }
    puts $handle $row
}
close $handle
spice::close_session $session

if {[llength $gains] != 8 || [llength $figures] != 8} {
    error "expected 8 frequencies from 100 to 800 MHz, got [llength $gains] and [llength $figures]"
}

# FIGURES
spice::print code $code
spice::print gain_min_db [rf::worst $gains least]
spice::print nf_max_db [rf::worst $figures greatest]
spice::print s11_max_db [rf::worst $reflections greatest]
spice::print nf_400mhz_db [lindex $figures 3]
spice::print gain_400mhz_db [lindex $gains 3]
