set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches harness.tcl]
source [file join $root scripts model_params.tcl]
source [file join $root scripts calibration_yield.tcl]

set vdd [spice::env vdd]
set dir [file normalize [spice::workdir]]
set rsource 50.0
set frequency 400e6
set low_frequency 1e6
set middle_code 32
set noise_seed 1

# DEVICES
# M1 has its gate on vbcg, M2 on gate2 and the cascode on vbcas, in the schematic and in the extraction.
set handle [open [spice::env netlist]]
set netlist [read $handle]
close $handle
set devices [dict create \
    m1 [list sky130_fd_pr__nfet_01v8 [model_params::devices $netlist lna_core vbcg sky130_fd_pr__nfet_01v8]] \
    m2 [list sky130_fd_pr__nfet_01v8_lvt [model_params::devices $netlist lna_core gate2 sky130_fd_pr__nfet_01v8_lvt]] \
    m3 [list sky130_fd_pr__nfet_01v8 [model_params::devices $netlist lna_core vbcas sky130_fd_pr__nfet_01v8]]]

# A quantity summed over a transistor's fingers, at the last operating point.
proc device_sum {session device quantity} {
    global devices
    lassign [dict get $devices $device] model names
    set total 0.0
    foreach name $names {
        set value [harness::probe $session "@m.xtop.xcore.$name.m$model\[$quantity\]"]
        set total [expr {$total + [model_params::number $value "$device $quantity"]}]
    }
    return $total
}

proc cs_gm {session} {
    set values {}
    foreach {device quantity} {m2 gm m2 gds m3 gm m3 gmbs m3 gds} {
        lappend values [device_sum $session $device $quantity]
    }
    return [model_params::cascoded_gm {*}$values]
}

# The admittance at an output into which the probe drives 1 A, at one frequency.
proc admittance {session output frequency} {
    spice::send $session "ac lin 1 $frequency $frequency"
    return [list [harness::probe $session "real(1/v($output))"] [harness::probe $session "imag(1/v($output))"]]
}

# BLOCK RUNS
# itest is the floating test source's small-signal twin, the probes drive each output, and
# cground holds the pad at ac ground while the outputs' loads are read.
set extra "itest tap_drain tap_source dc 0 ac 0\niprobep 0 outp dc 0 ac 0\niproben 0 outn dc 0 ac 0\ncground in 0 1e-18\n"
set session [spice::open_session model [spice::deck "model parameters" "[harness::netlist $vdd $rsource]\n$extra"]]

# M1's operating point in normal operation, and Rin from its current and the pad's level, which is the
# input node's at DC.
harness::operate $session $vdd
harness::set_code $session $middle_code $vdd
spice::send $session "op"
set fixed [dict create rsource $rsource]
foreach {name quantity} {gm1 gm gmbs1 gmbs gds1 gds} {
    dict set fixed $name [device_sum $session m1 $quantity]
}
set m1_current [expr {abs([device_sum $session m1 id])}]
dict set fixed rin [model_params::ratio [harness::probe $session "v(in)"] $m1_current "Rin"]

# The CS transconductance at every code in a trial as the test step finds it (hold and pre high),
# with the half unit off.
harness::trial $session $vdd
harness::set_levels $session [dict create hold $vdd pre $vdd]
set gm2 {}
for {set code 0} {$code < 64} {incr code} {
    harness::set_code $session $code $vdd
    spice::send $session "op"
    lappend gm2 [cs_gm $session]
}

# The parameters that move with the code, read at one code: the coupling to M2's gate, both
# outputs' loads and poles, and the half unit in normal operation; outp's load as the step sees
# it and the test current in a trial. The pre-bias source on outp and its sink on the pad load
# both nodes in a trial, so outp's load for the step is read from the small-signal test current
# itself, as outp's voltage over the current G v_pad that the node sum sends into it.
proc code_parameters {session code} {
    global vdd fixed gm2 frequency low_frequency rsource
    set values [dict create]
    harness::operate $session $vdd
    harness::set_code $session $code $vdd
    spice::send $session "op"
    set gm2_on [cs_gm $session]
    set low [expr {min($code, 62)}]
    set off [lindex $gm2 $code]
    set step [expr {[lindex $gm2 [expr {$low + 1}]] - [lindex $gm2 $low]}]
    dict set values half_unit [model_params::half_unit $off [expr {$off + $step}] $gm2_on]
    # The input node, where M1's sources meet Rin, Cc and the pad's line, is read at the source tap,
    # which carries no current while the injector is off.
    foreach {name at} [list eta_step $low_frequency eta $frequency] {
        spice::send $session "ac lin 1 $at $at"
        dict set values $name [harness::probe $session "mag(v(xtop.xcore.gate2) / v(tap_source))"]
        if {$name eq "eta"} {
            dict set values line [harness::probe $session "mag(v(tap_source) / v(in))"]
        } else {
            dict set values rline [model_params::line_resistance [harness::probe $session "real(v(emf))"] \
                [harness::probe $session "real(v(in))"] [harness::probe $session "real(v(tap_source))"] $rsource]
        }
    }

    # The CG stage from the input node and the CS stage from M2's gate at low frequency, for the source
    # resistances that the extraction's wiring puts under M1 and M2.
    spice::send $session "ac lin 1 $low_frequency $low_frequency"
    set cg_gain [harness::probe $session "real(v(outp) / v(tap_source))"]
    set cs_gain [harness::probe $session "real(v(outn) / v(xtop.xcore.gate2))"]

    spice::send $session "alter vsrc acmag=0"
    spice::send $session "alter cground = 1"
    foreach {output probe parameter pole less} [list outp iprobep rcg pole_p [dict get $fixed gds1] outn iproben rcs pole_n 0.0] {
        spice::send $session "alter $probe acmag=1"
        set fit [model_params::load_fit $low_frequency {*}[admittance $session $output $low_frequency] \
            $frequency {*}[admittance $session $output $frequency] $less]
        spice::send $session "alter $probe acmag=0"
        dict set values $parameter [dict get $fit resistance]
        dict set values $pole [dict get $fit pole]
    }
    spice::send $session "alter cground = 1e-18"
    set g1 [expr {[dict get $fixed gm1] + [dict get $fixed gmbs1] + [dict get $fixed gds1]}]
    dict set values rs1 [model_params::source_resistance $cg_gain \
        [expr {1.0 / (1.0 / [dict get $values rcg] + [dict get $fixed gds1])}] $g1]
    dict set values rs2 [model_params::source_resistance $cs_gain [dict get $values rcs] $gm2_on]

    harness::trial $session $vdd
    harness::set_levels $session [dict create hold $vdd pre $vdd]
    spice::send $session "alter itest acmag=1"
    spice::send $session "ac lin 1 $low_frequency $low_frequency"
    # The test current passes the source tap's net tie, so the input node's step is taken from the
    # pad's, which the source's current through the line sets.
    set rline [dict get $values rline]
    set input [expr {[harness::probe $session "real(v(in))"] * ($rsource + $rline) / $rsource}]
    dict set values rcg_step [model_params::step_load [harness::probe $session "real(v(outp))"] $input \
        [expr {1.0 / ($rsource + $rline) + 1.0 / [dict get $fixed rin]}]]
    spice::send $session "alter itest acmag=0"
    spice::send $session "alter vsrc acmag=1"
    harness::set_levels $session [dict create inj $vdd]
    spice::send $session "op"
    dict set values itest [expr {abs([harness::probe $session @m.xtop.xinj.xmsrc.msky130_fd_pr__nfet_01v8_lvt\[id\]])}]
    harness::set_levels $session [dict create inj 0 pre 0]
    return $values
}

# DETECTOR
# Its offset and its noise per decision come from the detector benches themselves, each run in a
# folder of this run. The offset is the flip point at the middle code's DC difference, and the
# model adds its negative to the step.
proc bench_values {name} {
    global root dir
    set folder [file join $dir $name]
    file mkdir $folder
    set saved $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root benches $name.tcl] 2>@1} output]
    set ::env(SIGNOFF_DIR) $saved
    set handle [open [file join $folder output.txt] w]
    puts -nonewline $handle $output
    close $handle
    if {$status} { error "the $name bench failed, see [file join $folder output.txt]" }
    return [spice::values $output]
}
set offset_values [bench_values detector]
set noise_values [bench_values detector_noise]
set detector [dict create offset [expr {-[spice::value $offset_values offset_code${middle_code}_v]}] \
    noise [spice::value $noise_values noise_estimate_v]]

# MODEL
# The first pass reads the parameters that move with the code at the middle code, and the second
# at the code that the first calibrated to, which the gain is compared at.
set vvp [calibration_yield::build $dir]

proc model_pass {name code} {
    global session fixed detector gm2 dir vvp noise_seed
    set scalars [dict merge $fixed $detector [code_parameters $session $code]]
    set parameters [model_params::write [file join $dir $name.txt] $scalars $gm2]
    if {[catch {exec vvp -n $vvp +params=$parameters +seed=$noise_seed 2>@1} output]} {
        error "the model run failed: $output"
    }
    set handle [open [file join $dir $name.log] w]
    puts -nonewline $handle $output
    close $handle
    set figures [model_params::figures $output {code null_code residual_uv input_step_mv gain_db}]
    set code [dict get $figures code]
    if {![string is integer -strict $code] || $code < 0 || $code > 63} { error "the model calibrated to code '$code'" }
    return [list $scalars $figures]
}

lassign [model_pass model_first $middle_code] - first
set measured_at [dict get $first code]
lassign [model_pass model_parameters $measured_at] scalars figures
set code [dict get $figures code]

# TRANSISTORS AT THE MODEL'S CODE
# The gain as the rf bench reads it, pad to differential output with the half unit on, and the
# test step's residual from the small-signal test current in a trial.
harness::operate $session $vdd
harness::set_code $session $code $vdd
spice::send $session "ac lin 1 $frequency $frequency"
set transistor_gain [harness::probe $session "mag(v(outp) - v(outn)) / mag(v(in))"]
harness::trial $session $vdd
harness::set_levels $session [dict create hold $vdd pre $vdd]
spice::send $session "alter vsrc acmag=0"
spice::send $session "alter itest acmag=1"
spice::send $session "ac lin 1 $low_frequency $low_frequency"
set transistor_residual [expr {[dict get $scalars itest] * [harness::probe $session "real(v(outn) - v(outp))"]}]
spice::close_session $session

# FIGURES
set transistor_db [rf::gain_db $transistor_gain 1.0]
spice::print code $code
spice::print measured_at_code $measured_at
spice::print rail_codes [expr {min($code, 63 - $code)}]
spice::print null_code [dict get $figures null_code]
spice::print residual_uv [dict get $figures residual_uv]
spice::print residual_transistors_uv [expr {1e6 * $transistor_residual}]
spice::print gain_db [dict get $figures gain_db]
spice::print gain_transistors_db $transistor_db
spice::print gain_error_db [model_params::gain_error [dict get $figures gain_db] $transistor_db]
foreach name {gm1 gmbs1 gds1 rin rcg rcg_step rcs eta eta_step half_unit} {
    spice::print $name [dict get $scalars $name]
}
spice::print pole_p_ghz [expr {1e-9 * [dict get $scalars pole_p]}]
spice::print pole_n_ghz [expr {1e-9 * [dict get $scalars pole_n]}]
spice::print itest_ua [expr {1e6 * [dict get $scalars itest]}]
spice::print offset_uv [expr {1e6 * [dict get $scalars offset]}]
spice::print noise_uv [expr {1e6 * [dict get $scalars noise]}]
spice::print gm2_code0_ms [expr {1e3 * [lindex $gm2 0]}]
spice::print gm2_code63_ms [expr {1e3 * [lindex $gm2 63]}]
