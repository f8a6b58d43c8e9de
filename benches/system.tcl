source [file join [file dirname [info script]] calibration.tcl]
source [file join [file dirname [info script]] .. scripts tone.tcl]

# The bench runs in one of three modes:
#   calibration  the whole circuit calibrates from its operating point, then amplifies a 400 MHz tone
#   wait         the same calibration again, started with the input block short of its charge at the rst_n wait
#   seeded       the calibration with seeded errors of the detector's noise budget added to each decision
set mode [expr {[llength $argv] ? [lindex $argv 0] : "calibration"}]
if {$mode ni {calibration wait seeded}} { error "unknown mode '$mode'" }

set vdd [spice::env vdd]
set dir [file normalize [spice::workdir]]
set vvp [calibration::build $dir]

# A source other than 50 ohm, for runs outside CI (signoff sim ... --at rsource=45). The calibration
# tunes for the source that terminates the input while it runs.
set rsource [expr {[info exists ::env(SIGNOFF_RSOURCE)] ? $::env(SIGNOFF_RSOURCE) : 50}]

# TONE
set period $harness::period
set tone_start $calibration::settled
set tone_frequency 400e6
set settle_periods 20
set measure_periods 20
set tone_amplitude 1e-3
set tone_stop [expr {$tone_start + ($settle_periods + $measure_periods + 1) / $tone_frequency}]

# The rst_n wait of the port table, and the seeds and size of the per-decision errors.
set reset_wait 1e-3
set error_seeds {1 2 3 4}
set error_budget_codes 0.35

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

proc calibration_only {} {
    return [dict create stop [expr {$::tone_start + 1e-9}] rsource $::rsource]
}

# LEAST-NOISE CODE AND SMALL-SIGNAL FIGURES
# One session gives the noise sweep, the CS bias step at a code, and the transfers that size the
# decision errors. The floating test source and the probe across the outputs are off in every other run.
proc system_sweep {vdd rsource} {
    set extra "itest tap_drain tap_source dc 0 ac 0\niprobe outp outn dc 0 ac 0\nipad 0 in dc 0 ac 0\n"
    set session [spice::open_session noise_sweep [spice::deck "code sweep" "[harness::netlist $vdd $rsource]\n$extra"]]
    set powers [harness::noise_sweep $session $vdd]
    return [list $session $powers]
}

set values {}
lassign [system_sweep $vdd $rsource] session powers
set optimum [rf::least_code $powers]
set fractional_optimum [rf::fractional_least $powers]
spice::print code_optimum $optimum
spice::print rail_codes [expr {min($optimum, 63 - $optimum)}]

switch -- $mode {
    calibration {
        set cycles [expr {$settle_periods + $measure_periods + 1}]
        set options [dict create stop $tone_stop rsource $rsource \
            source "dc 0 [tone_source $tone_start $tone_frequency $tone_amplitude $cycles]" \
            extra "wrdata [file join $dir tone.txt] v(in) difference\n"]
        set values [calibration::run system $vdd $vvp $options]
        set code [dict get $values code]
        set code_step [harness::vbcs_step $session $vdd $code]
        spice::close_session $session

        # DECISION NULL
        # The null of the chained calibration, from the test steps at the final code and the next
        # one. The half DAC unit that comes on after done puts the applied current at the null on
        # average, so the null less half a code is set against the least-noise code. A search that
        # ends on the top code has no trial above it, and the null_offset row then stays unmeasured.
        if {$code < 63} {
            set null [rf::chained_null [dict get $values trials] $code]
            set null_offset [expr {$null - 0.5 - $fractional_optimum}]
        }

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

        set decision 0
        foreach {trial residual} [dict get $values trials] {
            incr decision
            spice::print trial${decision}_code $trial
            spice::print trial${decision}_residual_uv [expr {1e6 * $residual}]
        }
        spice::print code $code
        spice::print code_error [expr {abs($code - $optimum)}]
        spice::print fractional_optimum $fractional_optimum
        if {[info exists null]} {
            spice::print decision_null $null
            spice::print null_offset_codes [expr {abs($null_offset)}]
            spice::print null_offset_signed_codes $null_offset
        } else {
            puts "the search ended on code 63, so no trial brackets the decision null"
        }
        spice::print cycles [tone::cycles [spice::value $values clock_edge] $period \
            [spice::value $values release_time] [spice::value $values done_time]]
        spice::print release_margin_ns [expr {1e9 * [calibration::release_margin $values]}]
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
        set tau [expr {1e-6 * ($rsource + $pad_resistance)}]
        set deficit [expr {$pad_level * exp(-$reset_wait / $tau)}]

        set charged [calibration::run system $vdd $vvp [calibration_only]]
        set short [calibration::run system_wait $vdd $vvp [dict merge [calibration_only] [dict create deficit $deficit]]]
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
            set options [dict merge [calibration_only] [dict create errors $errors transimpedance $transimpedance]]
            set values [calibration::run system_seed$seed $vdd $vvp $options]
            harness::check_inj_times $values [harness::first_inj_time $calibration::first_edge $calibration::release] 6
            set error [expr {abs([dict get $values code] - $optimum)}]
            spice::print seed${seed}_code [dict get $values code]
            spice::print seed${seed}_code_error $error
            set worst [expr {max($worst, $error)}]
        }
        spice::print error_sigma_v $sigma
        spice::print seeded_code_error $worst
    }
}
