source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. scripts two_tone.tcl]

set vdd [spice::env vdd]
set dir [spice::workdir]

# TONES
# The spacing's period is 100 ns, so a window of whole spacing periods holds whole periods of both
# tones and of both third-order products. Both powers sit well below the intercept.
# At tt the products read from 100 ns on agree within 0.02 dB with those from 200 ns on, and the
# intercept with a 2 ps step lies within 0.1 dB of that with 1 ps (4 ps is 0.3 dB off).
set f1 400e6
set f2 410e6
set rsource 50
set powers_dbm {-35 -30}
set settle 100e-9
set window 100e-9
set step 2e-12

# NETLIST
# The emf is the sum of two tone sources in series with the harness's own source, which keeps
# its ac 1 for the noise sweep.
set netlist [harness::netlist $vdd $rsource]
set source "vsrc emf 0 dc 0 ac 1\n"
if {[string first $source $netlist] < 0} { error "no '[string trim $source]' line in the harness netlist" }
set tones "vsrc emf tone_a dc 0 ac 1\nvtone1 tone_a tone_b dc 0 sin(0 0 $f1)\nvtone2 tone_b 0 dc 0 sin(0 0 $f2)\n"
set netlist [string map [list $source $tones] $netlist]

# The harness's control sources play one decision in a transient. Here they keep the dc levels
# of normal operation, so their waves are dropped.
set netlist [regsub -all {(\nv\w+ drive_\w+ 0 dc 0) pwl\([^)]*\)} $netlist {\1}]
if {[string first pwl( $netlist] >= 0} { error "a control source still plays a wave" }
set session [spice::open_session iip3 [spice::deck "two-tone intercept" $netlist]]

# LEAST-NOISE CODE
set code [rf::least_code [harness::noise_sweep $session $vdd]]
harness::set_code $session $code $vdd
harness::operate $session $vdd

# TWO-TONE RUNS
set results {}
foreach power $powers_dbm {
    set amplitude [two_tone::emf_amplitude $power $rsource]
    foreach {name frequency} [list vtone1 $f1 vtone2 $f2] {
        spice::send $session "alter @$name\[sin\] = \[ 0 [format %.6e $amplitude] $frequency \]"
    }
    set file [file join $dir tones_[string map {- m} $power].txt]
    spice::send $session "tran $step [expr {$settle + $window}] 0 $step"
    spice::send $session "let difference = v(outp) - v(outn)"
    spice::send $session "wrdata $file difference v(in)"
    spice::send $session "destroy all"

    set rows [spice::table $file]
    lassign [two_tone::columns $rows 0] times outputs
    lassign [two_tone::columns $rows 1] - pads
    set products [two_tone::products $times $outputs $f1 $f2 $settle $window]
    set pad [two_tone::products $times $pads $f1 $f2 $settle $window]
    dict set results $power [dict create products $products pad $pad amplitude $amplitude]
}
spice::close_session $session

# FIGURES
set low [lindex $powers_dbm 0]
set high [lindex $powers_dbm 1]
set low_products [dict get $results $low products]
spice::print code $code
foreach tag {low high} power [list $low $high] {
    lassign [two_tone::levels_db [dict get $results $power products]] fundamental third
    spice::print fundamental_${tag}_dbv $fundamental
    spice::print third_${tag}_dbv $third
}
set pad_level [expr {sqrt([dict get $results $low pad f1] * [dict get $results $low pad f2])}]
spice::print gain_db [rf::gain_db [expr {sqrt([dict get $low_products f1] * [dict get $low_products f2])}] $pad_level]
spice::print input_low_dbm $low
spice::print input_high_dbm $high
spice::print step_ps [expr {$step * 1e12}]
spice::print settle_ns [expr {$settle * 1e9}]
spice::print window_ns [expr {$window * 1e9}]
spice::print iip3_dbm [two_tone::iip3_dbm $low $low_products]
spice::print slope [two_tone::slope $low_products [dict get $results $high products]]
