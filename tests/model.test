package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model]
source [file join $root scripts model_params.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc read_case {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

set temporary [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_test.[pid]]
file mkdir $temporary

# DEVICES
test devices-fingers {both fingers of M2 are found, the continuation line too} -body {
    model_params::devices [read_case core.spice] lna_core gate2 sky130_fd_pr__nfet_01v8_lvt
} -result {x0 x12}
test devices-gate {M1 is told from the bypass switch and from another cell's device by its gate} -body {
    model_params::devices [read_case core.spice] lna_core vbcg sky130_fd_pr__nfet_01v8
} -result {x36}
test devices-model {a device of another model on the same gate is left out} -body {
    model_params::devices [read_case core.spice] lna_core gate2 sky130_fd_pr__nfet_01v8
} -returnCodes error -match glob -result {*no sky130_fd_pr__nfet_01v8 in lna_core*}
test devices-piece {a gate on a piece of the net, as the reduced extraction names its hubs, counts} -body {
    model_params::devices ".subckt lna_core in vbcg__hub1 vss
X24 in__hub2 vbcg__hub1 outp__hub2 vss__hub4 sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=36
X25 a vbcgx b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends" lna_core vbcg sky130_fd_pr__nfet_01v8
} -result {x24}
test devices-cell {a missing subcircuit fails} -body {
    model_params::devices [read_case core.spice] trim_dac vbcs sky130_fd_pr__nfet_01v8_lvt
} -returnCodes error -match glob -result {*no subcircuit trim_dac*}

# CASCODE
test cascode-known {M2's output conductance takes its share of the cascode node} -body {
    near [model_params::cascoded_gm 0.1 0.004 0.09 0.01 0.0] [expr {0.1 * 0.1 / 0.104}] 1e-12
} -result 1
test cascode-ideal {with no output conductance the cascode passes all of gm2} -body {
    near [model_params::cascoded_gm 0.1 0.0 0.09 0.01 0.005] 0.1 1e-15
} -result 1
test cascode-garbled {a garbled conductance fails} -body {
    model_params::cascoded_gm 0.1 nan 0.09 0.01 0.005
} -returnCodes error -match glob -result {*not a number*}

# LOAD FIT
# 250 ohm against 300 fF: the pole is at 2.122 GHz.
set omega [expr {2.0 * acos(-1) * 400e6}]
test fit-rc {a parallel RC gives back its resistance, capacitance and pole} -body {
    set fit [model_params::load_fit 1e6 4e-3 [expr {2.0 * acos(-1) * 1e6 * 300e-15}] 400e6 4e-3 [expr {$omega * 300e-15}]]
    list [near [dict get $fit resistance] 250.0 1e-9] [near [dict get $fit capacitance] 300e-15 1e-24] \
        [near [dict get $fit pole] [expr {1.0 / (2.0 * acos(-1) * 250.0 * 300e-15)}] 1.0]
} -result {1 1 1}
test fit-excluded {an excluded conductance leaves the resistance and not the pole} -body {
    set fit [model_params::load_fit 1e6 5e-3 0.0 400e6 5e-3 [expr {$omega * 300e-15}] 1e-3]
    list [near [dict get $fit resistance] 250.0 1e-9] \
        [near [dict get $fit pole] [expr {5e-3 / (2.0 * acos(-1) * 300e-15)}] 1.0]
} -result {1 1}
test fit-order {frequencies given in the wrong order fail} -body {
    model_params::load_fit 400e6 4e-3 0.0 1e6 4e-3 1e-6
} -returnCodes error -match glob -result {*low frequency < high frequency*}
test fit-inductive {a negative imaginary part fails} -body {
    model_params::load_fit 1e6 4e-3 0.0 400e6 4e-3 -1e-3
} -returnCodes error -match glob -result {*not that of a resistor and a capacitor*}
test fit-excess {an excluded conductance above the load's fails} -body {
    model_params::load_fit 1e6 4e-3 0.0 400e6 4e-3 1e-3 5e-3
} -returnCodes error -match glob -result {*not below*}

# STEP LOAD
test step-load-known {outp at -108 ohm for a pad at 18.5 ohm and 24 mS reads 243 ohm} -body {
    near [model_params::step_load -107.76 18.456 0.024] [expr {107.76 / (0.024 * 18.456)}] 1e-9
} -result 1
test step-load-sign {outp rising with the test current fails} -body {
    model_params::step_load 107.76 18.456 0.024
} -returnCodes error -match glob -result {*must fall*}
test step-load-pad {a pad that does not move fails} -body {
    model_params::step_load -107.76 0.0 0.024
} -returnCodes error -match glob -result {*must be positive*}

# HALF UNIT
test half-known {half of a step reads 0.5 code} -body {
    near [model_params::half_unit 0.100 0.102 0.101] 0.5 1e-12
} -result 1
test half-sign {a transconductance that falls with the half unit on reads negative} -body {
    near [model_params::half_unit 0.100 0.102 0.099] -0.5 1e-12
} -result 1
test half-flat {a code step that does not rise fails} -body {
    model_params::half_unit 0.100 0.100 0.101
} -returnCodes error -match glob -result {*does not rise*}

# LINE
test line-known {the line's resistance is the pad's drop over the source's current} -body {
    near [model_params::line_resistance 1.0 0.55 0.45 50.0] [expr {50.0 * 0.1 / 0.45}] 1e-12
} -result 1
test line-order {an input node above the pad fails} -body {
    model_params::line_resistance 1.0 0.45 0.55 50.0
} -returnCodes error -match glob -result {*lies above the pad*}
test line-no-current {a source that delivers no current fails} -body {
    model_params::line_resistance 0.5 0.55 0.45 50.0
} -returnCodes error -match glob -result {*delivers no current*}

# SOURCE RESISTANCE
test source-known {a stage whose gain falls to 3.8 over a 204.6 ohm load from 21.99 mS has 8.4 ohm under it} -body {
    near [model_params::source_resistance 3.797 204.6 0.021987] [expr {204.6 / 3.797 - 1.0 / 0.021987}] 1e-9
} -result 1
test source-sign {an inverting stage gives the same resistance} -body {
    near [model_params::source_resistance -5.713 77.1 0.081] [model_params::source_resistance 5.713 77.1 0.081] 1e-12
} -result 1
test source-load {a load that is not positive fails} -body {
    model_params::source_resistance 3.8 0 0.022
} -returnCodes error -match glob -result {*positive load*}

# PARAMETER FILE
test file-roundtrip {a written file reads back} -body {
    lassign [model_params::load [file join $cases known.txt]] scalars gm2
    set path [model_params::write [file join $temporary round.txt] $scalars $gm2]
    lassign [model_params::load $path] again again_gm2
    list [near [dict get $again rcs] 70.0 1e-9] [llength $again_gm2] [near [lindex $again_gm2 63] 0.123 1e-12]
} -result {1 64 1}
test file-garbled {a value that is not a number fails} -body {
    model_params::load [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*gmbs1*not a number*}
test file-short {a file without every parameter fails} -body {
    model_params::load [file join $cases short.txt]
} -returnCodes error -match glob -result {*has no gmbs1*}
test file-missing {a missing file fails} -body {
    model_params::load [file join $cases absent.txt]
} -returnCodes error -match glob -result {*cannot read*}
test write-missing {writing without every parameter fails} -body {
    model_params::text [dict create gm1 0.02] {}
} -returnCodes error -match glob -result {*no value for model parameter gmbs1*}
test write-table {a gm2 table of the wrong length fails} -body {
    lassign [model_params::load [file join $cases known.txt]] scalars gm2
    model_params::text $scalars [lrange $gm2 0 62]
} -returnCodes error -match glob -result {*needs 64 values, got 63*}

# FIGURES
test figures-read {figures are read from the model run} -body {
    dict get [model_params::figures "draw 1 code 40\ncode = 40\ngain_db = 20.3678\n" {code gain_db}] gain_db
} -result 20.3678
test figures-missing {a missing figure fails} -body {
    model_params::figures "code = 40\n" {code gain_db}
} -returnCodes error -match glob -result {*printed no gain_db*}
test figures-garbled {a garbled figure fails} -body {
    model_params::figures "code = 40\ngain_db = x\n" {code gain_db}
} -returnCodes error -match glob -result {*not a number*}
test gain-error-order {the gain error is the same in both orders} -body {
    list [near [model_params::gain_error 20.3 19.9] 0.4 1e-12] [near [model_params::gain_error 19.9 20.3] 0.4 1e-12]
} -result {1 1}

# MODEL IN ICARUS
# The known case: G = 24 mS, so the null lies where 0.85 gm2 70 ohm = 6, at code 40.84, and the
# pad steps by 280 uA / 53 mS. The gain at code 40 uses gm2 at 40.5 with both poles.
set vvp [file join $temporary model_run.vvp]
set build_error ""
if {[catch {
    exec iverilog -g2012 -o $vvp [file join $root rtl cal_logic.sv] [file join $root model lna_model.sv] \
        [file join $root model model_run.sv] 2>@1
} message]} {
    set build_error "iverilog failed: $message"
}

proc run_model {arguments} {
    global vvp build_error
    if {$build_error ne ""} { error $build_error }
    return [exec vvp -n $vvp {*}$arguments 2>@1]
}

test model-known {the model calibrates to the code short of the null and gives its gain} -body {
    set values [model_params::figures [run_model [list +params=[file join $cases known.txt]]] \
        {code null_code residual_uv input_step_mv gain_db}]
    list [dict get $values code] [near [dict get $values null_code] 40.8403 1e-3] \
        [near [dict get $values input_step_mv] 5.28302 1e-4] [near [dict get $values residual_uv] 264.151 1e-2] \
        [near [dict get $values gain_db] 20.3678 1e-3]
} -result {40 1 1 1 1}
# The same case with the load on outp 4 % lower in a trial: the null falls to where
# 0.85 gm2 70 ohm = 0.024 * 240, code 36.81, and the gain keeps the normal load.
test model-trial-load {the step takes the load on outp of a trial} -body {
    set values [model_params::figures [run_model [list +params=[file join $cases trial_load.txt]]] \
        {code null_code input_step_mv gain_db}]
    list [dict get $values code] [near [dict get $values null_code] 36.8067 1e-3] \
        [near [dict get $values input_step_mv] 5.30705 1e-4]
} -result {36 1 1}
# The known case behind a pad's line of 10 ohm that passes 0.9 of the pad at 400 MHz: G = 1/60 +
# 1/250 S = 20.67 mS, so the null lies where 0.85 gm2 70 ohm = 5.167, at code 26.84, and the input
# node steps by 280 uA / 48.83 mS. The gain at code 26 is 0.9 times the input node's, 18.74 dB.
test model-line {the pad's line lowers the input node's conductance and the gain} -body {
    set values [model_params::figures [run_model [list +params=[file join $cases line.txt]]] \
        {code null_code input_step_mv gain_db}]
    list [dict get $values code] [near [dict get $values null_code] 26.835 1e-3] \
        [near [dict get $values input_step_mv] 5.7338 1e-3] [near [dict get $values gain_db] 18.737 1e-2]
} -result {26 1 1 1}
# The known case with 10 ohm under M1 and 0.5 ohm under M2: M1 conducts 23 mS / 1.23 = 18.70 mS, so
# the input node steps by 280 uA / 48.70 mS, and the null needs gm2 / (1 + 0.5 gm2) = 100.84 mS, gm2 =
# 106.20 mS at code 46.20.
test model-degenerated {source resistances bring both stages' conductances down} -body {
    set values [model_params::figures [run_model [list +params=[file join $cases degenerated.txt]]] \
        {code null_code input_step_mv}]
    list [dict get $values code] [near [dict get $values null_code] 46.195 1e-3] \
        [near [dict get $values input_step_mv] 5.7496 1e-3]
} -result {46 1 1}
test model-draws {mismatch draws move the null and the code follows it} -body {
    set output [run_model [list +params=[file join $cases known.txt] +draws=20 +seed=3 +null_sigma=4]]
    set lines [regexp -all -inline -line {^draw \d+ code (\d+) ideal (\d+) null \S+} $output]
    set codes {}
    set worst 0
    foreach {- code ideal} $lines {
        lappend codes $code
        set worst [expr {max($worst, abs($code - $ideal))}]
    }
    list [llength $codes] [expr {[llength [lsort -unique $codes]] > 5}] [expr {$worst <= 1}]
} -result {20 1 1}
test model-garbled {the model refuses a garbled parameter file} -body {
    run_model [list +params=[file join $cases garbled.txt]]
} -returnCodes error -match glob -result {*no value in line 'gmbs1 two*}
test model-short {the model refuses a file without every parameter} -body {
    run_model [list +params=[file join $cases short.txt]]
} -returnCodes error -match glob -result {*has no*}
test model-unnamed {the model refuses to run without a file} -body {
    run_model {}
} -returnCodes error -match glob -result {*no +params*}

file delete -force $temporary
cleanupTests
