source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] logic.tcl]

namespace eval calibration {
    # The clock's first rising edge and the release of rst_n. The bench starts from the
    # operating point with the input block charged, which stands for a release after the wait.
    variable first_edge 25e-9
    variable release 200e-9
    # Codes are read here, after done and after the DAC's dump switches have opened.
    variable settled 3.7e-6
    variable decisions 6
}

# LOGIC BUILD
# ngspice lower-cases the co-simulation path, so the build goes where the path has no capitals.
proc calibration::build {dir} {
    set build [file normalize $dir]
    if {$build ne [string tolower $build]} {
        set build [file join /tmp [string tolower [file tail [file dirname $build]]]_[pid]]
    }
    return [logic::build $build]
}

# DECK
# options: stop (s), source (the emf's waveform, default dc 0), rsource (ohms, default 50),
# deficit (volts missing on the input block at the start), errors (a list of per-decision error
# voltages) with transimpedance (ohms, outn against outp), and extra (control lines run last).
proc calibration::deck {vdd vvp options} {
    variable first_edge
    variable release
    variable settled
    variable decisions
    set options [dict merge [dict create source "dc 0" rsource 50 extra ""] $options]
    set half [expr {$vdd / 2}]

    set body "[harness::top_text]\n\n* SUPPLY\nvdd vdd 0 dc $vdd\nvss vss 0 dc 0\n\n"
    append body "* SOURCE AND PAD\n"
    append body "vsrc emf 0 [dict get $options source]\n"
    append body "rsrc emf port [dict get $options rsource]\n"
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
    append body "xtop in outp outn [join $harness::controls] dec vdd vss tap_drain tap_source lna_top\n"
    append body "cloadp outp 0 200f\ncloadn outn 0 200f\n\n"
    if {[dict exists $options errors]} {
        # Each decision's error is a voltage across the outputs while the test current is on,
        # applied as a current through the outputs' transimpedance.
        append body "* DECISION ERRORS\n"
        append body "verror decision_error 0 [calibration::error_wave [dict get $options errors]]\n"
        set transimpedance [dict get $options transimpedance]
        append body "berror outp outn i = v(inj) / $vdd * v(decision_error) / $transimpedance\n\n"
    }
    append body "* LOGIC\n"
    append body "[logic::cells][logic::netlist $vvp vdd][logic::clock vdd 20e6 $first_edge][logic::reset vdd $release]\n"
    append body ".param vdd=$vdd\n"
    append body "[harness::integration]\n"
    append body ".control\n"
    append body "tran 0.1n [dict get $options stop] 0 1n\n"
    append body "meas tran release_time when v(rst_n)=$half rise=1\n"
    append body "meas tran done_time when v(done)=$half rise=1\n"
    append body "meas tran clock_edge when v(clk)=$half rise=1\n"
    append body "let difference = v(outn) - v(outp)\n"

    # Each decision's test step at the detector's input, from just before inj rises to just
    # before latch rises, the trial code while the test current is on, and the detector's last
    # release (its latch storage, s3 falling) before the test step.
    for {set decision 1} {$decision <= $decisions} {incr decision} {
        append body "meas tran inj_rise_$decision when v(inj)=$half rise=$decision\n"
        append body "meas tran latch_rise_$decision when v(latch)=$half rise=$decision\n"
        append body "meas tran release_$decision when v(xtop.xdet.s3)=$half fall=$decision\n"
        append body "let before_time = inj_rise_$decision - 1e-9\n"
        append body "let after_time = latch_rise_$decision - 1e-9\n"
        append body "meas tran before_$decision find difference at=\$&before_time\n"
        append body "meas tran after_$decision find difference at=\$&after_time\n"
        foreach bit {0 1 2 3 4 5} {
            append body "meas tran trial${decision}_bit$bit find v(code$bit) at=\$&inj_rise_$decision\n"
        }
    }
    # The CS gate against the DAC's replica once the bypass has opened on the edge that raises done,
    # and before the dump switches open and kick the replica.
    append body "let gate_offset_wave = v(xtop.xcore.gate2) - v(xtop.vbcs)\n"
    append body "let gate_time = done_time + 20e-9\n"
    append body "meas tran gate_offset find gate_offset_wave at=\$&gate_time\n"
    append body "meas tran supply_current avg i(vdd) from=[expr {$settled - 100e-9}] to=$settled\n"
    foreach bit {0 1 2 3 4 5} {
        append body "meas tran code${bit}_level find v(code$bit) at=[expr {$settled - 1e-9}]\n"
    }
    append body [dict get $options extra]
    append body ".endc\n"
    return $body
}

# Error voltages, one a decision, changed while the test current of the decision before is off.
proc calibration::error_wave {errors} {
    variable first_edge
    variable release
    set period $harness::period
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

# A code from six logic levels, least significant first.
proc calibration::code_from_levels {levels vdd} {
    if {[llength $levels] != 6} { error "a code needs 6 bit levels, got [llength $levels]" }
    set code 0
    set bit 0
    foreach level $levels {
        rf::number $level "bit $bit level"
        if {$level > 0.8 * $vdd} {
            set code [expr {$code | (1 << $bit)}]
        } elseif {$level > 0.2 * $vdd} {
            error "code bit $bit sits at $level V"
        }
        incr bit
    }
    return $code
}

# RUN AND RESULT
# The values printed by the run, with the final code, and each decision's trial code and test
# step residual as a list of pairs under trials.
proc calibration::run {name vdd vvp options} {
    variable decisions
    set output [spice::run $name [spice::deck "calibration of the whole circuit" [calibration::deck $vdd $vvp $options]]]
    logic::check $output
    set values [spice::values $output]

    set levels {}
    foreach bit {0 1 2 3 4 5} { lappend levels [spice::value $values code${bit}_level] }
    if {[catch {calibration::code_from_levels $levels $vdd} code]} { error "$name: after done, $code" }
    dict set values code $code

    set trials {}
    for {set decision 1} {$decision <= $decisions} {incr decision} {
        set levels {}
        foreach bit {0 1 2 3 4 5} { lappend levels [spice::value $values trial${decision}_bit$bit] }
        if {[catch {calibration::code_from_levels $levels $vdd} trial]} { error "$name: decision $decision, $trial" }
        set residual [expr {[spice::value $values after_$decision] - [spice::value $values before_$decision]}]
        lappend trials $trial $residual
    }
    dict set values trials $trials
    return $values
}

# The least time from the detector's last release to the test current over the decisions.
proc calibration::release_margin {values} {
    variable decisions
    set margin Inf
    for {set decision 1} {$decision <= $decisions} {incr decision} {
        set gap [expr {[spice::value $values inj_rise_$decision] - [spice::value $values release_$decision]}]
        set margin [expr {min($margin, $gap)}]
    }
    return $margin
}

# The code that the whole circuit calibrates to, from a run that stops once the code is read.
proc calibration::code {vdd vvp} {
    variable settled
    set values [calibration::run calibration $vdd $vvp [dict create stop [expr {$settled + 1e-9}]]]
    return [dict get $values code]
}
