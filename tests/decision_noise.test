package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]
source [file join $root scripts decision_noise.tcl]
set cases [file join $root tests cases decision_noise]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc flat {density low high points} {
    set rows {}
    for {set i 0} {$i <= $points} {incr i} {
        lappend rows [list [expr {$low + ($high - $low) * $i / double($points)}] $density]
    }
    return $rows
}

proc read_case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# WEIGHTED POWER
# A flat 10 nV/sqrt(Hz) to 100 MHz, sampled 100 ns apart, holds 1e-8 V^2: the weight averages to 1.
test power-white {white noise counts once} -body {
    near [decision_noise::weighted_power [flat 10e-9 0 100e6 400] 100e-9] 1e-8 0.001
} -result 1

test power-double {twice the density gives four times the power} -body {
    near [decision_noise::weighted_power [flat 20e-9 0 100e6 400] 100e-9] 4e-8 0.001
} -result 1

# Below 1/T the two samples cancel: to 1 MHz with T = 100 ns the weight gives 1e-14 * (1e6 - sin(0.2 pi) / 2e-7 pi).
test power-slow {slow noise is mostly cancelled} -body {
    set expected [expr {1e-16 * (1e6 - sin(0.2 * acos(-1)) / (2e-7 * acos(-1)))}]
    set power [decision_noise::weighted_power [flat 10e-9 0 1e6 50] 100e-9]
    list [near $power $expected 0.001] [expr {$power < 0.07e-10}]
} -result {1 1}

test power-no-interval {a zero interval cancels everything} -body {
    decision_noise::weighted_power [flat 10e-9 0 1e6 10] 0
} -result 0.0

test power-garbled {a garbled density fails} -body {
    decision_noise::weighted_power {{1e6 1e-9} {2e6 abc}} 1e-7
} -returnCodes error -match glob -result {*not a number*}

test power-falling {falling frequencies fail} -body {
    decision_noise::weighted_power {{2e6 1e-9} {1e6 1e-9}} 1e-7
} -returnCodes error -match glob -result {*do not rise*}

test power-short {one frequency fails} -body {
    decision_noise::weighted_power {{1e6 1e-9}} 1e-7
} -returnCodes error -match glob -result {*at least two*}

test power-negative {a negative interval fails} -body {
    decision_noise::weighted_power [flat 1e-9 0 1e6 10] -1e-9
} -returnCodes error -match glob -result {*negative*}

# RESPONSE TO A STEP
test response-known {+20 mV and -20 mV for 100 uV is a gain of 200} -body {
    near [decision_noise::response 0.02 -0.02 1e-4] 200 1e-9
} -result 1

test response-sign {swapped responses give -200} -body {
    near [decision_noise::response -0.02 0.02 1e-4] -200 1e-9
} -result 1

test response-offset {an offset common to both runs drops out} -body {
    near [decision_noise::response 0.025 -0.015 1e-4] 200 1e-9
} -result 1

test response-zero {a zero step fails} -body {
    decision_noise::response 0.02 -0.02 0
} -returnCodes error -match glob -result {*zero*}

test response-missing {a missing response fails} -body {
    decision_noise::response {} -0.02 1e-4
} -returnCodes error -match glob -result {*not a number*}

# TOTALS AND CODES
test total-known {9 and 16 pV^2 give 5 uV} -body {
    near [decision_noise::total {a 9e-12 b 16e-12}] 5e-6 1e-9
} -result 1

test total-negative {a negative power fails} -body {
    decision_noise::total {a 9e-12 b -1e-12}
} -returnCodes error -match glob -result {*negative*}

test total-empty {no contributions fail} -body {
    decision_noise::total {}
} -returnCodes error -match glob -result {no noise*}

test codes-known {40 uV over a 120 uV step is a third of a code} -body {
    near [decision_noise::codes 40e-6 120e-6] 0.333333 1e-5
} -result 1

test codes-step {a zero step fails} -body {
    decision_noise::codes 40e-6 0
} -returnCodes error -match glob -result {*not positive*}

test largest-first {largest first} -body { decision_noise::largest {stage1 4e-9 lna 1e-9} } -result stage1
test largest-last {largest last} -body { decision_noise::largest {lna 1e-9 stage1 4e-9} } -result stage1
test largest-garbled {a garbled power fails} -body {
    decision_noise::largest {lna x}
} -returnCodes error -match glob -result {*not a number*}

# TRANSFERS
test transfer-known {the ratio of output to input density} -body {
    lmap row [decision_noise::transfer {{1e6 4e-7} {2e6 2e-7}} {{1e6 1e-9} {2e6 1e-9}}] {
        format "%g %.6g" {*}$row
    }
} -result {{1e+06 400} {2e+06 200}}

test transfer-zero {a zero input density fails} -body {
    decision_noise::transfer {{1e6 4e-7}} {{1e6 0}}
} -returnCodes error -match glob -result {*not positive*}

test transfer-frequencies {unequal frequencies fail} -body {
    decision_noise::transfer {{1e6 4e-7}} {{2e6 1e-9}}
} -returnCodes error -match glob -result {*disagree*}

test carried-known {a density times a transfer} -body {
    format "%.6g" [lindex [decision_noise::carried {{1e6 2e-9}} {{1e6 3.0}}] 0 1]
} -result 6e-09

# NGSPICE OUTPUT
test vectors-display {device totals are kept and their generators dropped} -body {
    decision_noise::vectors [read_case display.txt]
} -result {onoise.m.xtop.xcore.xm1.msky130_fd_pr__nfet_01v8 onoise_r.xtop.xcore.xrcg1.rbody onoise_rsrc}

test vectors-none {a plot without device vectors fails} -body {
    decision_noise::vectors "    onoise_spectrum     : voltage-density, real, 11 long\n"
} -returnCodes error -match glob -result {no device noise*}

test spectra-read {columns are split by vector} -body {
    dict get [decision_noise::spectra [file join $cases spectra_good.txt] {total onoise_rsrc}] onoise_rsrc
} -result {{1.0e+04 2.0e-09} {1.0e+05 3.0e-09}}

test spectra-columns {a short row fails} -body {
    decision_noise::spectra [file join $cases spectra_short.txt] {total onoise_rsrc}
} -returnCodes error -match glob -result {*expected 4 columns*}

test spectra-missing {a missing file fails} -body {
    decision_noise::spectra [file join $cases absent.txt] {total}
} -returnCodes error -match glob -result {cannot read*}

# GROUPS
test group-detector {detector devices go by stage} -body {
    lmap vector {onoise.m.xdut.xm1_p.msky130_fd_pr__nfet_01v8_lvt onoise_r.xdut.xr2_n.rbody onoise.m.xdut.xsw0_np.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xsw3_pn.msky130_fd_pr__nfet_01v8} {
        decision_noise::group $vector detector
    }
} -result {stage1 stage2 input_switches storage_switches}

test group-lna {LNA devices go by block, and its detector is left out} -body {
    lmap vector {onoise.m.xtop.xbias.xmn_cascode.msky130_fd_pr__nfet_01v8 onoise_r.xtop.xcore.xrcg1.rbody onoise_rsrc onoise.m.xtop.xdet.xm1_p.msky130_fd_pr__nfet_01v8_lvt} {
        decision_noise::group $vector lna
    }
} -result {lna_bias lna_core lna_source {}}

test group-garbled {a name that is not a noise vector fails} -body {
    decision_noise::group frequency lna
} -returnCodes error -match glob -result {*not a device noise vector*}

# PROBE VARIANT
test variant-ports {storage nodes and switch gates become ports} -body {
    set probe [decision_noise::probe_variant [read_case detector_small.spice]]
    list [lrange [dict get $probe ports] 10 end] [dict get [dict get $probe nodes] 1 0]
} -result {{vbg s0 s0_b s1 s1_b s2 s2_b s3 s3_b inp_series g1p inn_series g1n switch_s0 switch_s0_b o1p o1p_series g2p o1n o1n_series g2n switch_s1 switch_s1_b o2p o2p_series g3p o2n o2n_series g3n switch_s2 switch_s2_b o3p o3p_series g4p o3n o3n_series g4n switch_s3 switch_s3_b} {drive o1p series o1p_series released g2p}}

test variant-lines {a capacitor and a switch are rewired} -body {
    set text [dict get [decision_noise::probe_variant [read_case detector_small.spice]] text]
    list [regexp -line {^xcc2_n o2n_series g3n cap$} $text] [regexp -line {^xsw2_np g3n switch_s2_b vbg vdd pfet$} $text]
} -result {1 1}

test variant-missing-cap {a missing storage capacitor fails} -body {
    decision_noise::probe_variant [regsub -line {^xcc3_n .*$} [read_case detector_small.spice] {}]
} -returnCodes error -match glob -result {*xcc3_n is missing}

test variant-wrong-gate {a switch on another release's gate fails} -body {
    decision_noise::probe_variant [regsub -line {^(xsw1_pn g2p) s1 } [read_case detector_small.spice] {\1 s2 }]
} -returnCodes error -match glob -result {*driven by s2, not by s1}

test variant-no-detector {a netlist without the detector fails} -body {
    decision_noise::probe_variant ".subckt injector a b\n.ends injector\n"
} -returnCodes error -match glob -result {no whole detector*}

cleanupTests
