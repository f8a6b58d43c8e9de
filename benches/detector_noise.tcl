set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches harness.tcl]
source [file join $root scripts decision_noise.tcl]

# The noise figures are estimates from .noise, because devices are silent in a transient.

set vdd [spice::env vdd]
set dir [spice::workdir]

# TIMING
# The transients start 10 ns before store falls. The test step and the latch follow the
# calibration sequence.
set period $harness::period
set sequence $harness::sequence
set store_fall 10e-9
set cycles_to_inj [expr {[lindex [dict get $sequence inj] 0] - [lindex [dict get $sequence store] 1]}]
set cycles_to_latch [expr {[lindex [dict get $sequence latch] 0] - [lindex [dict get $sequence store] 1]}]
set inj_time [expr {$store_fall + $cycles_to_inj * $period}]
set latch_time [expr {$store_fall + $cycles_to_latch * $period}]
set latch_store_fall [expr {$store_fall + ([lindex [dict get $sequence store_latch] 1] - [lindex [dict get $sequence store] 1]) * $period}]

# SWEEP
set sweep "dec 40 10k 10g 1"

# LNA AT ITS NULL
# The source resistor is noisy here, because the source's own noise reaches the detector
# while the loop runs.
set bench_text [harness::netlist $vdd]
set lna_text [string map {"rsrc emf port 50 noisy=0" "rsrc emf port 50"} $bench_text]
if {$lna_text eq $bench_text} { error "no noiseless source resistor found in the bench netlist" }
set session [spice::open_session lna_noise [spice::deck "lna output noise" "$lna_text\nitest tap_drain tap_source dc 0 ac 0\n"]]
harness::trial $session $vdd

lassign [harness::smallest_step $session $vdd] code_step common_step

# The null is found bit by bit from the sign of the small-signal test-current transfer,
# with hold high as in a trial.
spice::send $session "alter vsrc acmag=0"
spice::send $session "alter itest acmag=1"
harness::set_levels $session [dict create hold $vdd]
set null 0
for {set bit 5} {$bit >= 0} {incr bit -1} {
    set trial [expr {$null | (1 << $bit)}]
    harness::set_code $session $trial $vdd
    spice::send $session "ac lin 1 1meg 1meg"
    if {[harness::probe $session "real(v(outn) - v(outp))"] > 0} { set null $trial }
}
spice::send $session "alter itest acmag=0"
spice::send $session "alter vsrc acmag=1"
# The step at the null too, where this corner's decisions are close, for the record beside the smallest.
set null_step [harness::code_step $session $vdd $common_step [expr {min($null, 62)}]]
harness::set_code $session $null $vdd

# Comparison state: hold, pre and inj high, detector storing.
harness::set_levels $session [dict create hold $vdd pre $vdd inj $vdd]
spice::send $session "op"
set outp_level [harness::probe $session "v(outp)"]
set outn_level [harness::probe $session "v(outn)"]
spice::send $session "noise v(outn,outp) vsrc $sweep"
spice::send $session "setplot [spice::newest_plot $session {Noise Spectral Density Curves}]"
set lna_vectors [decision_noise::vectors [spice::send $session "display"]]
set lna_file [file join $dir lna_spectra.txt]
spice::send $session "wrdata $lna_file onoise_spectrum [join $lna_vectors]"
spice::close_session $session
set lna_spectra [decision_noise::spectra $lna_file [list total {*}$lna_vectors]]

# DETECTOR PROBE
set netlist_path [spice::env netlist]
set handle [open $netlist_path]
set probe [decision_noise::probe_variant [read $handle]]
close $handle
set probe_ports [dict get $probe ports]
set probe_nodes [dict get $probe nodes]

# The detector's inputs see the LNA's levels at the null through 100 ohm, whose noise is
# counted in the LNA's own run.
proc detector_deck {mode} {
    global vdd probe probe_ports probe_nodes outp_level outn_level store_fall latch_store_fall latch_time
    set common [expr {($outp_level + $outn_level) / 2.0}]
    set difference [expr {$outn_level - $outp_level}]
    set text "[dict get $probe text]\n"
    append text "* SUPPLY AND BIAS\nvsupply vdd 0 $vdd\n"
    append text "xbias vbcg vbcas ib_inj ib vdd 0 bias_gen\n"
    append text "xinjector_load ib_inj ib_inj 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58\n\n"
    append text "* LNA OUTPUTS\n"
    append text "vcommon common 0 $common\n"
    append text "vdifference difference 0 dc $difference ac 1 pwl(0 $difference 1 $difference)\n"
    append text "esource_p source_p common difference 0 0.5\n"
    append text "esource_n source_n common difference 0 -0.5\n"
    append text "rsource_p source_p inp 100 noisy=0\nrsource_n source_n inn 100 noisy=0\n"
    append text "cload_p inp 0 200f\ncload_n inn 0 200f\n\n"
    append text "* FROZEN SAMPLE STEPS AND CAPACITOR VOLTAGES\n"
    dict for {release pair} $probe_nodes {
        foreach side {0 1} suffix {p n} {
            dict with pair $side {
                append text "vseries${release}_$suffix $series $drive dc 0 pwl(0 0 1 0)\n"
                append text "ecap${release}_$suffix cap${release}_$suffix 0 $series $released 1\n"
                # Released nodes are held at vbg for the operating point by a noiseless resistor,
                # whose pole near 0.5 kHz is far below the frequencies that reach the latch.
                append text "rhold${release}_$suffix $released vbg 1g noisy=0\n"
            }
        }
    }
    append text "\n* CONTROLS\n"
    set ports $probe_ports
    if {$mode eq "noise"} {
        append text "vstore store 0 0\nvstore_latch store_latch 0 0\nvlatch latch 0 0\nvenable det_en 0 $vdd\n"
        foreach release {0 1 2 3} {
            append text "vswitch$release switch_s$release 0 $vdd\n"
            append text "vswitch${release}_b switch_s${release}_b 0 0\n"
        }
    } else {
        append text "vstore store 0 pwl(0 $vdd $store_fall $vdd [expr {$store_fall + 0.2e-9}] 0)\n"
        append text "vstore_latch store_latch 0 pwl(0 $vdd $latch_store_fall $vdd [expr {$latch_store_fall + 0.2e-9}] 0)\n"
        append text "vlatch latch 0 0\nvenable det_en 0 $vdd\n"
        set ports [string map {switch_s s} $ports]
    }
    append text "cdec dec 0 5f\n\n"
    set ports [lmap port $ports { expr {$port eq "vss" ? 0 : $port} }]
    append text "xdut [join $ports] detector_probe\n"
    return [spice::deck "detector decision noise, $mode" $text]
}

# RELEASE TIMES AND WEIGHTS
# A release freezes the voltage across its storage pair. A differential series step on the pair
# just after the release stands for that sample, and a step on the input at the test step for
# the signal. Each is run with both signs, and the change at the latch input just before the
# latch, over the input step's, is the input-referred weight of the frozen sample.
set amplitudes {input 100e-6 0 50e-6 1 0.5e-3 2 2e-3 3 10e-3}
set session [spice::open_session decision_weights [detector_deck transient]]
spice::send $session "save v(s0) v(s1) v(s2) v(s3) v(g4p) v(g4n)"
spice::send $session "tran 0.1n $latch_time 0 0.1n"
set release_times {}
foreach release {0 1 2 3} {
    set output [spice::send $session "meas tran release$release when v(s$release)=[expr {$vdd / 2}] fall=1"]
    lappend release_times [spice::value [spice::values $output] release$release]
}
spice::send $session "destroy all"

set responses [dict create]
set base [expr {$outn_level - $outp_level}]
set read [expr {$latch_time - 0.5e-9}]
dict for {name amplitude} $amplitudes {
    set start [expr {$name eq "input" ? $inj_time : [lindex $release_times $name] + 0.5e-9}]
    set levels {}
    foreach sign {1 -1} {
        set step [expr {$sign * $amplitude}]
        if {$name eq "input"} {
            set level [expr {$base + $step}]
            spice::send $session "alter @vdifference\[pwl\] = \[ 0 $base $start $base [expr {$start + 0.2e-9}] $level \]"
        } else {
            foreach suffix {p n} half [list [expr {$step / 2}] [expr {-$step / 2}]] {
                spice::send $session "alter @vseries${name}_$suffix\[pwl\] = \[ 0 0 $start 0 [expr {$start + 0.2e-9}] $half \]"
            }
        }
        spice::send $session "tran 0.1n $latch_time 0 0.1n"
        set values [spice::values [spice::send $session "meas tran latch_p find v(g4p) at=$read"]]
        set values [dict merge $values [spice::values [spice::send $session "meas tran latch_n find v(g4n) at=$read"]]]
        lappend levels [expr {[spice::value $values latch_p] - [spice::value $values latch_n]}]
        spice::send $session "destroy all"
    }
    dict set responses $name [decision_noise::response {*}$levels $amplitude]
    if {$name eq "input"} {
        spice::send $session "alter @vdifference\[pwl\] = \[ 0 $base 1 $base \]"
    } else {
        foreach suffix {p n} {
            spice::send $session "alter @vseries${name}_$suffix\[pwl\] = \[ 0 0 1 0 \]"
        }
    }
}
spice::close_session $session
set gain [dict get $responses input]
if {$gain == 0} { error "the test step does not reach the latch" }

# SPECTRA AT EACH RELEASE AND AT THE COMPARISON
# Phase k has switches 0 to k-1 open and the rest closed, and phase 4 has every switch open.
set session [spice::open_session decision_spectra [detector_deck noise]]
set detector_spectra [dict create]
set transfers [dict create]
foreach phase {0 1 2 3 4} {
    foreach release {0 1 2 3} {
        set closed [expr {$release >= $phase}]
        spice::send $session "alter vswitch$release dc=[expr {$closed ? $vdd : 0}]"
        spice::send $session "alter vswitch${release}_b dc=[expr {$closed ? 0 : $vdd}]"
    }
    set output [expr {$phase < 4 ? "v(cap${phase}_p,cap${phase}_n)" : "v(g4p,g4n)"}]
    spice::send $session "noise $output vdifference $sweep"
    spice::send $session "setplot [spice::newest_plot $session {Noise Spectral Density Curves}]"
    set vectors [decision_noise::vectors [spice::send $session "display"]]
    set file [file join $dir detector_spectra_$phase.txt]
    spice::send $session "wrdata $file onoise_spectrum inoise_spectrum [join $vectors]"
    set spectra [decision_noise::spectra $file [list total input {*}$vectors]]
    dict set detector_spectra $phase $spectra
    dict set transfers $phase [decision_noise::transfer [dict get $spectra total] [dict get $spectra input]]
    spice::send $session "destroy all"
}
spice::close_session $session

# POWERS
# Each part's input-referred power: its density at the capacitor pair, the LNA's carried there
# by the detector's transfer in that phase, weighted over frequency and scaled by the weight.
# The samples and the comparison are taken as uncorrelated apart from that frequency weight.
# The StrongARM's own noise is left out, because the preamplifier's gain of several hundred
# divides it.
set powers [dict create]
set release_powers [dict create]
foreach phase {0 1 2 3 4} {
    if {$phase < 4} {
        set factor [expr {[dict get $responses $phase] / $gain}]
        set interval [expr {$latch_time - [lindex $release_times $phase]}]
    } else {
        set factor [expr {1.0 / $gain}]
        set interval [expr {$latch_time - [lindex $release_times 3]}]
    }
    set spectra [dict get $detector_spectra $phase]
    set parts [dict create]
    dict for {vector rows} $spectra {
        if {$vector in {total input}} continue
        dict lappend parts [decision_noise::group $vector detector] $rows
    }
    dict for {vector rows} $lna_spectra {
        if {$vector eq "total"} continue
        set group [decision_noise::group $vector lna]
        if {$group eq ""} continue
        dict lappend parts $group [decision_noise::carried $rows [dict get $transfers $phase]]
    }
    set phase_power 0.0
    dict for {group list} $parts {
        set power 0.0
        foreach rows $list {
            set power [expr {$power + $factor ** 2 * [decision_noise::weighted_power $rows $interval]}]
        }
        if {![dict exists $powers $group]} { dict set powers $group 0.0 }
        dict set powers $group [expr {[dict get $powers $group] + $power}]
        set phase_power [expr {$phase_power + $power}]
    }
    dict set release_powers $phase $phase_power
}
set noise [decision_noise::total $powers]

# FIGURES
spice::print null_code $null
spice::print code_step_v $code_step
foreach release {0 1 2 3} {
    spice::print release${release}_ns [expr {1e9 * ([lindex $release_times $release] - $store_fall)}]
    spice::print release${release}_weight [expr {[dict get $responses $release] / $gain}]
}
spice::print latch_ns [expr {1e9 * ($latch_time - $store_fall)}]
spice::print detector_gain $gain
dict for {phase power} $release_powers {
    set name [expr {$phase < 4 ? "release$phase" : "comparison"}]
    spice::print noise_estimate_${name}_v [expr {sqrt($power)}]
}
dict for {group power} $powers {
    spice::print noise_estimate_${group}_v [expr {sqrt($power)}]
}
spice::print noise_estimate_v $noise
spice::print noise_estimate_codes [decision_noise::codes $noise $code_step]
spice::print null_step_v $null_step
spice::print noise_at_null_codes [decision_noise::codes $noise $null_step]
