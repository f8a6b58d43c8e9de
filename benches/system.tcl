source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] logic.tcl]
source [file join [file dirname [info script]] .. scripts tone.tcl]

set vdd [spice::env vdd]
set dir [file normalize [spice::workdir]]

# TIMING
set period $harness::period
set first_edge 25e-9
set release 200e-9
set tone_start 3.5e-6
set tone_frequency 400e6
set settle_periods 20
set measure_periods 20
set tone_amplitude 1e-3
set stop [expr {$tone_start + ($settle_periods + $measure_periods + 1) / $tone_frequency}]

# LOGIC BUILD
# ngspice lower-cases the co-simulation path, so the build goes where the path has no capitals.
set build $dir
if {$build ne [string tolower $build]} {
    set build [file join /tmp [string tolower [file tail [file dirname $dir]]]_[pid]]
}
set vvp [logic::build $build]

# TONE SOURCE
# The tone is a pwl with 20 points a period, so its breakpoints hold the time step
# where the tone is measured and nowhere else.
proc tone_source {start frequency amplitude cycles} {
    set points [list 0 0 $start 0]
    set steps [expr {20 * $cycles}]
    for {set step 1} {$step <= $steps} {incr step} {
        set time [expr {$start + $step / (20.0 * $frequency)}]
        lappend points [format %.6e $time] [format %.6e [expr {$amplitude * sin(2 * acos(-1) * $step / 20.0)}]]
    }
    return "pwl([join $points])"
}

# DECK
set body ".include \"$harness::top\"\n\n* SUPPLY\nvdd vdd 0 dc $vdd\nvss vss 0 dc 0\n\n"
append body "* SOURCE AND PAD\n"
append body "vsrc emf 0 dc 0 [tone_source $tone_start $tone_frequency $tone_amplitude [expr {$settle_periods + $measure_periods + 1}]]\n"
append body "rsrc emf port 50\ncblock port in 1u\ncpad in 0 0.4p\n\n"
append body "* DEVICE UNDER TEST\n"
append body "xtop in outp outn code0 code1 code2 code3 code4 code5 cal inj pre hold store latch det_en dec vdd vss lna_top\n"
append body "cloadp outp 0 200f\ncloadn outn 0 200f\n\n"
append body "* LOGIC\n"
append body "[logic::cells][logic::netlist $vvp vdd][logic::clock vdd 20e6 $first_edge][logic::reset vdd $release]\n"
append body ".param vdd=$vdd\n"
append body ".control\n"
append body "tran 0.1n $stop 0 1n\n"
append body "meas tran release_time when v(rst_n)=[expr {$vdd / 2}] rise=1\n"
append body "meas tran done_time when v(done)=[expr {$vdd / 2}] rise=1\n"
append body "meas tran clock_edge when v(clk)=[expr {$vdd / 2}] rise=1\n"
append body "meas tran store_fall when v(store)=[expr {$vdd / 2}] fall=1\n"
append body "meas tran inj_rise when v(inj)=[expr {$vdd / 2}] rise=1\n"
append body "let gate_offset_wave = v(xtop.xcore.gate2) - v(xtop.vbcs)\n"
append body "meas tran gate_offset find gate_offset_wave at=\$&done_time\n"
append body "meas tran supply_current avg i(vdd) from=[expr {$tone_start - 100e-9}] to=$tone_start\n"
foreach bit {0 1 2 3 4 5} {
    append body "meas tran code${bit}_level find v(code$bit) at=$tone_start\n"
}
append body "meas tran cal_level find v(cal) at=$tone_start\n"
append body "let difference = v(outp) - v(outn)\n"
append body "wrdata [file join $dir tone.txt] v(in) difference\n"
append body ".endc\n"

set output [spice::run system [spice::deck "system bench" $body]]
logic::check $output
set values [spice::values $output]

# CALIBRATION RESULT
set code 0
foreach bit {0 1 2 3 4 5} {
    set level [spice::value $values code${bit}_level]
    if {$level > 0.8 * $vdd} {
        set code [expr {$code | (1 << $bit)}]
    } elseif {$level > 0.2 * $vdd} {
        error "code bit $bit sits at $level V after done"
    }
}
if {[spice::value $values cal_level] > 0.2 * $vdd} { error "cal is still high after done" }
set cycles [tone::cycles [spice::value $values clock_edge] $period \
    [spice::value $values release_time] [spice::value $values done_time]]

# TONE GAIN
set times {}
set inputs {}
set outputs {}
foreach row [spice::table [file join $dir tone.txt]] {
    lassign $row time input - difference
    if {$time >= $tone_start} {
        lappend times $time
        lappend inputs $input
        lappend outputs $difference
    }
}
set window_start [expr {$tone_start + $settle_periods / $tone_frequency}]
set pad [tone::amplitude $times $inputs $tone_frequency $window_start $measure_periods]
set differential [tone::amplitude $times $outputs $tone_frequency $window_start $measure_periods]

# LEAST-NOISE CODE
set session [spice::open_session noise_sweep [spice::deck "code sweep" [harness::netlist $vdd]]]
set powers [harness::noise_sweep $session $vdd]
set code_step [harness::vbcs_step $session $vdd $code]
spice::close_session $session
set optimum [rf::least_code $powers]

# FIGURES
spice::print code $code
spice::print code_optimum $optimum
spice::print code_error [expr {abs($code - $optimum)}]
spice::print cycles $cycles
spice::print inj_delay_ns [expr {1e9 * ([spice::value $values inj_rise] - [spice::value $values store_fall])}]
spice::print gate_offset_codes [expr {abs([spice::value $values gate_offset]) / $code_step}]
spice::print tone_gain_db [rf::gain_db $differential $pad]
spice::print supply_mw [expr {-1e3 * $vdd * [spice::value $values supply_current]}]
