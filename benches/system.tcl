source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] logic.tcl]
source [file join [file dirname [info script]] .. scripts tone.tcl]

# The bench runs in one of three modes:
#   calibration  the whole circuit calibrates from its operating point, then amplifies a 400 MHz tone
#   wait         the same calibration again, started with the input block short of its charge at the rst_n wait
#   seeded       the calibration with seeded errors of the detector's noise budget added to each decision
set mode [expr {[llength $argv] ? [lindex $argv 0] : "calibration"}]
if {$mode ni {calibration wait seeded}} { error "unknown mode '$mode'" }

set vdd [spice::env vdd]
set dir [file normalize [spice::workdir]]

# TIMING
set period $harness::period
set first_edge 25e-9
set release 200e-9
set tone_start 3.7e-6
set tone_frequency 400e6
set settle_periods 20
set measure_periods 20
set tone_amplitude 1e-3
set tone_stop [expr {$tone_start + ($settle_periods + $measure_periods + 1) / $tone_frequency}]

# The rst_n wait of the port table, and the seeds and size of the per-decision errors.
set reset_wait 1e-3
set error_seeds {1 2 3 4}
set error_budget_codes 0.35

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
# options: tone (1 or 0), deficit (volts missing on the input block at the start), errors
# (a list of per-decision error voltages) with transimpedance (ohms, outn against outp).
proc system_deck {vdd vvp options} {
    global tone_start tone_frequency tone_amplitude settle_periods measure_periods tone_stop
    global first_edge release dir
    set tone [dict get $options tone]
    set stop [expr {$tone ? $tone_stop : $tone_start}]

    set body ".include \"$harness::top\"\n\n* SUPPLY\nvdd vdd 0 dc $vdd\nvss vss 0 dc 0\n\n"
    append body "* SOURCE AND PAD\n"
    if {$tone} {
        append body "vsrc emf 0 dc 0 [tone_source $tone_start $tone_frequency $tone_amplitude [expr {$settle_periods + $measure_periods + 1}]]\n"
    } else {
        append body "vsrc emf 0 dc 0\n"
    }
    append body "rsrc emf port 50\n"
    if {[dict exists $options deficit]} {
        # The block starts charged as at the operating point, and a step in series takes away
        # what it still lacks at the wait, so the circuit recharges it with its own time constant.
        set deficit [dict get $options deficit]
        append body "cblock port block 1u\nvdeficit in block pwl(0 0 1n [format %.6e [expr {-$deficit}]])\n"
    } else {
        append body "cblock port in 1u\n"
    }
    append body "cpad in 0 0.4p\n\n"
    append body "* DEVICE UNDER TEST\n"
    append body "xtop in outp outn code0 code1 code2 code3 code4 code5 inj pre hold store latch det_en dec vdd vss lna_top\n"
    append body "cloadp outp 0 200f\ncloadn outn 0 200f\n\n"
    if {[dict exists $options errors]} {
        # Each decision's error is a voltage across the outputs while the test current is on,
        # applied as a current through the outputs' transimpedance.
        append body "* DECISION ERRORS\n"
        append body "verror decision_error 0 [system_error_wave [dict get $options errors]]\n"
        set transimpedance [dict get $options transimpedance]
        append body "berror outp outn i = v(inj) / $vdd * v(decision_error) / $transimpedance\n\n"
    }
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
    if {[dict exists $options errors]} {
        for {set decision 1} {$decision <= 6} {incr decision} {
            append body "meas tran inj_rise_$decision when v(inj)=[expr {$vdd / 2}] rise=$decision\n"
        }
    }
    append body "let gate_offset_wave = v(xtop.xcore.gate2) - v(xtop.vbcs)\n"
    append body "meas tran gate_offset find gate_offset_wave at=\$&done_time\n"
    append body "meas tran supply_current avg i(vdd) from=[expr {$tone_start - 100e-9}] to=$tone_start\n"
    foreach bit {0 1 2 3 4 5} {
        append body "meas tran code${bit}_level find v(code$bit) at=[expr {$tone_start - 1e-9}]\n"
    }
    if {$tone} {
        append body "let difference = v(outp) - v(outn)\n"
        append body "wrdata [file join $dir tone.txt] v(in) difference\n"
    }
    append body ".endc\n"
    return $body
}

# Error voltages, one a decision, changed while the test current of the decision before is off.
proc system_error_wave {errors} {
    global first_edge release period
    set decision_cycles [harness::decision_cycles]
    set first_inj [harness::first_inj_time $first_edge $release]
    set points {0 0}
    foreach error $errors {
        set change [expr {$first_inj - 2.5 * $period}]
        lappend points [format %.6e $change] [lindex $points end] [format %.6e [expr {$change + 1e-9}]] [format %.6e $error]
        set first_inj [expr {$first_inj + $decision_cycles * $period}]
    }
    return "pwl([join $points])"
}

# RUN AND RESULT
proc system_run {name vdd vvp options} {
    global period
    set output [spice::run $name [spice::deck "system bench" [system_deck $vdd $vvp $options]]]
    logic::check $output
    set values [spice::values $output]
    set code 0
    foreach bit {0 1 2 3 4 5} {
        set level [spice::value $values code${bit}_level]
        if {$level > 0.8 * $vdd} {
            set code [expr {$code | (1 << $bit)}]
        } elseif {$level > 0.2 * $vdd} {
            error "$name: code bit $bit sits at $level V after done"
        }
    }
    dict set values code $code
    return $values
}

# LEAST-NOISE CODE AND SMALL-SIGNAL FIGURES
# One session gives the noise sweep, the CS bias step at a code, and the transfers that size the
# decision errors. The floating test source and the probe across the outputs are off in every other run.
proc system_sweep {vdd} {
    set extra "itest outp in dc 0 ac 0\niprobe outp outn dc 0 ac 0\nipad 0 in dc 0 ac 0\n"
    set session [spice::open_session noise_sweep [spice::deck "code sweep" "[harness::netlist $vdd]\n$extra"]]
    set powers [harness::noise_sweep $session $vdd]
    return [list $session $powers]
}

set values {}
lassign [system_sweep $vdd] session powers
set optimum [rf::least_code $powers]
set fractional_optimum [rf::fractional_least $powers]
spice::print code_optimum $optimum
spice::print rail_codes [expr {min($optimum, 63 - $optimum)}]

switch -- $mode {
    calibration {
        set values [system_run system $vdd $vvp {tone 1}]
        set code [dict get $values code]
        set code_step [harness::vbcs_step $session $vdd $code]

        # DECISION NULL
        harness::trial $session $vdd
        set null [harness::decision_null $session $vdd $code]
        spice::close_session $session

        # The SAR keeps the largest trial short of the null, so a null at trial code x gives the
        # code x - 0.5 on average.
        set null_offset [expr {$null - 0.5 - $fractional_optimum}]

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

        spice::print code $code
        spice::print code_error [expr {abs($code - $optimum)}]
        spice::print fractional_optimum $fractional_optimum
        spice::print decision_null $null
        spice::print null_offset_codes [expr {abs($null_offset)}]
        spice::print null_offset_signed_codes $null_offset
        spice::print cycles [tone::cycles [spice::value $values clock_edge] $period \
            [spice::value $values release_time] [spice::value $values done_time]]
        spice::print inj_delay_ns [expr {1e9 * ([spice::value $values inj_rise] - [spice::value $values store_fall])}]
        spice::print gate_offset_codes [expr {abs([spice::value $values gate_offset]) / $code_step}]
        spice::print tone_gain_db [rf::gain_db $differential $pad]
        spice::print supply_mw [expr {-1e3 * $vdd * [spice::value $values supply_current]}]
    }
    wait {
        # The block charges through the source and the pad's own DC resistance, read at 1 Hz.
        harness::operate $session $vdd
        spice::send $session "op"
        set pad_level [harness::probe $session "v(in)"]
        spice::send $session "alter vsrc acmag=0"
        spice::send $session "alter ipad acmag=1"
        spice::send $session "ac lin 1 1 1"
        set pad_resistance [harness::probe $session "real(v(in))"]
        spice::close_session $session
        set tau [expr {1e-6 * (50.0 + $pad_resistance)}]
        set deficit [expr {$pad_level * exp(-$reset_wait / $tau)}]

        set charged [system_run system $vdd $vvp {tone 0}]
        set short [system_run system_wait $vdd $vvp [dict create tone 0 deficit $deficit]]
        set code [dict get $charged code]
        set code_wait [dict get $short code]
        spice::print pad_tau_us [expr {1e6 * $tau}]
        spice::print pad_drift_uv_per_us [expr {$deficit / $tau}]
        spice::print code $code
        spice::print code_wait $code_wait
        spice::print wait_code_shift [expr {abs($code_wait - $code)}]
    }
    seeded {
        # Error size: the budget's share of the smallest code step at this corner, taken from the
        # floating test current as in the detector bench.
        harness::trial $session $vdd
        lassign [harness::smallest_step $session $vdd] code_step
        spice::send $session "alter vsrc acmag=0"
        spice::send $session "alter iprobe acmag=1"
        harness::set_levels $session [dict create hold $vdd]
        spice::send $session "ac lin 1 1meg 1meg"
        set transimpedance [harness::probe $session "real(v(outn) - v(outp))"]
        spice::close_session $session
        rf::number $transimpedance "output transimpedance"
        if {$transimpedance <= 0} { error "the outputs' transimpedance is $transimpedance ohm" }
        set sigma [expr {$error_budget_codes * $code_step}]

        set worst 0
        foreach seed $error_seeds {
            set errors [harness::gaussian_errors $seed 6 $sigma]
            set values [system_run system_seed$seed $vdd $vvp [dict create tone 0 errors $errors transimpedance $transimpedance]]
            harness::check_inj_times $values [harness::first_inj_time $first_edge $release] 6
            set error [expr {abs([dict get $values code] - $optimum)}]
            spice::print seed${seed}_code [dict get $values code]
            spice::print seed${seed}_code_error $error
            set worst [expr {max($worst, $error)}]
        }
        spice::print error_sigma_v $sigma
        spice::print seeded_code_error $worst
    }
}
