package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]
source [file join $root scripts rf.tcl]
source [file join $root scripts trim.tcl]
source [file join $root benches calibration.tcl]
set cases [file join $root tests cases spice]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# NOISE FIGURE
test nf-3db {a circuit noise equal to the source's at 290 K gives 3.01 dB} -body {
    set source [expr {sqrt(4 * 1.380649e-23 * 290 * 50)}]
    near [rf::nf_db $source 50] 3.0103 0.001
} -result 1
test nf-double {twice that noise voltage gives 6.99 dB, not 3 dB} -body {
    set source [expr {sqrt(4 * 1.380649e-23 * 290 * 50)}]
    near [rf::nf_db [expr {2 * $source}] 50] 6.9897 0.001
} -result 1
test nf-noiseless {a noiseless circuit gives 0 dB} -body {
    rf::nf_db 0 50
} -result 0.0
test nf-garbled {a non-number fails} -body {
    rf::nf_db nan(ind) 50
} -returnCodes error -match glob -result {*not a number*}
test nf-resistance {a zero source resistance fails} -body {
    rf::nf_db 1e-9 0
} -returnCodes error -match glob -result {*positive source resistance*}

# REFLECTION AND GAIN
test s11-real {0.1 gives -20 dB} -body { near [rf::s11_db 0.1 0] -20 1e-9 } -result 1
test s11-complex {0.3 + j0.4 gives -6.02 dB} -body { near [rf::s11_db 0.3 0.4] -6.0206 1e-4 } -result 1
test s11-sign {the sign of either part does not matter} -body { near [rf::s11_db -0.3 -0.4] -6.0206 1e-4 } -result 1
test s11-zero {a zero reflection fails} -body { rf::s11_db 0 0 } -returnCodes error -match glob -result {*exactly zero*}
test gain-up {8 over 2 is 12.04 dB} -body { near [rf::gain_db 8 2] 12.0412 1e-4 } -result 1
test gain-down {2 over 8 is -12.04 dB} -body { near [rf::gain_db 2 8] -12.0412 1e-4 } -result 1
test gain-missing {an empty amplitude fails} -body { rf::gain_db "" 1 } -returnCodes error -match glob -result {*not a number*}

# WORST PICKS
test worst-least-first {least, smallest first} -body { rf::worst {12.5 18.2 14.0} least } -result 12.5
test worst-least-last {least, smallest last} -body { rf::worst {18.2 14.0 12.5} least } -result 12.5
test worst-greatest-first {greatest, largest first} -body { rf::worst {4.6 3.9 4.1} greatest } -result 4.6
test worst-greatest-last {greatest, largest last} -body { rf::worst {3.9 4.1 4.6} greatest } -result 4.6
test worst-empty {no values fail} -body { rf::worst {} least } -returnCodes error -match glob -result {no values*}
test worst-garbled {a garbled value fails} -body { rf::worst {1.0 x} least } -returnCodes error -match glob -result {*not a number*}

# LEAST-NOISE CODE
test least-ascending {the minimum is found with codes in ascending order} -body {
    rf::least_code {31 4.3e-19 32 4.1e-19 33 4.2e-19}
} -result 32
test least-descending {and in descending order} -body {
    rf::least_code {33 4.2e-19 32 4.1e-19 31 4.3e-19}
} -result 32
test least-tie {a tie keeps the lower code in either order} -body {
    list [rf::least_code {40 1e-19 39 1e-19}] [rf::least_code {39 1e-19 40 1e-19}]
} -result {39 39}
test least-empty {an empty sweep fails} -body { rf::least_code {} } -returnCodes error -match glob -result {no codes*}

# CODE GRIDS
test coarse-grid {every fourth code and the top one} -body {
    rf::coarse_codes 4
} -result {0 4 8 12 16 20 24 28 32 36 40 44 48 52 56 60 63}
test coarse-bad-step {a zero step fails} -body { rf::coarse_codes 0 } -returnCodes error -match glob -result {*not a positive integer}
test near-middle {three codes either side} -body { rf::codes_near 30 3 } -result {27 28 29 30 31 32 33}
test near-ends {clipped at both ends of the range} -body {
    list [rf::codes_near 1 3] [rf::codes_near 62 3]
} -result {{0 1 2 3 4} {59 60 61 62 63}}
test near-bad-code {a fractional code fails} -body { rf::codes_near 30.5 3 } -returnCodes error -match glob -result {code '30.5'*}
test grid-finds-least {the coarse grid and its neighbourhood find the least code of any parabola} -body {
    set misses {}
    foreach null {0.2 3.6 17.5 29.9 31.1 45.4 62.7 63.0} {
        set powers [dict create]
        foreach code [rf::coarse_codes 4] { dict set powers $code [expr {($code - $null) ** 2 + 1.0}] }
        foreach code [rf::codes_near [rf::least_code $powers] 3] { dict set powers $code [expr {($code - $null) ** 2 + 1.0}] }
        set full [dict create]
        for {set code 0} {$code < 64} {incr code} { dict set full $code [expr {($code - $null) ** 2 + 1.0}] }
        if {[rf::least_code $powers] != [rf::least_code $full]} { lappend misses $null }
    }
    set misses
} -result {}

# FRACTIONAL CODES
test fractional-vertex {the parabola through 3, 1 and 2 puts the least at 10.1667} -body {
    near [rf::fractional_least {9 3.0 10 1.0 11 2.0}] 10.16667 1e-4
} -result 1
test fractional-mirror {the mirrored sweep puts it at 9.8333} -body {
    near [rf::fractional_least {11 3.0 10 1.0 9 2.0}] 9.83333 1e-4
} -result 1
test fractional-edge {a least code at the end of the sweep stays whole} -body {
    rf::fractional_least {0 1.0 1 2.0 2 3.0}
} -result 0.0
test fractional-empty {an empty sweep fails} -body { rf::fractional_least {} } -returnCodes error -match glob -result {no codes*}
test crossing-falling {4 uV then -12 uV cross at a quarter code} -body {
    near [rf::null_crossing 27 4e-6 -12e-6] 27.25 1e-9
} -result 1
test crossing-rising {the other sign crosses at the same place} -body {
    near [rf::null_crossing 27 -4e-6 12e-6] 27.25 1e-9
} -result 1
test crossing-order {12 then -4 crosses at three quarters} -body {
    near [rf::null_crossing 27 12e-6 -4e-6] 27.75 1e-9
} -result 1
test crossing-flat {a residual that does not move fails} -body {
    rf::null_crossing 27 3e-6 3e-6
} -returnCodes error -match glob -result {*does not move*}
test crossing-far {a crossing far outside the pair fails} -body {
    rf::null_crossing 27 10e-6 9e-6
} -returnCodes error -match glob -result {*outside*}
test crossing-garbled {a garbled residual fails} -body {
    rf::null_crossing 27 nan 1e-6
} -returnCodes error -match glob -result {*not a number*}

# DECISION SCHEDULE AND SEEDED ERRORS
set kept_sequence $harness::sequence
set kept_edge $harness::first_decision_edge
set harness::first_decision_edge 7
set harness::sequence {hold {1 8} store {0 3} pre {2 7} inj {4 7} latch {6 7}}
test schedule-cycles {an eight-cycle decision lasts as long as its latest control} -body {
    harness::decision_cycles
} -result 8
test schedule-first-inj {reset released at 200 ns with edges at 25 + 50n ns turns inj on at 725 ns} -body {
    near [harness::first_inj_time 25e-9 200e-9] 725e-9 1e-12
} -result 1
set harness::sequence {hold {1 9} store {0 3} pre {2 9} inj {6 9} latch {8 9}}
test schedule-nine {a nine-cycle decision with inj from cycle 6 turns inj on two cycles later} -body {
    list [harness::decision_cycles] [near [harness::first_inj_time 25e-9 200e-9] 825e-9 1e-12]
} -result {9 1}
set harness::sequence {hold {1 8} store {0 3} pre {2 7} inj {4 7} latch {6 7}}
test schedule-check {times within a quarter period pass} -body {
    set values [dict create inj_rise_1 625.4e-9 inj_rise_2 1025.6e-9]
    harness::check_inj_times $values 625e-9 2
} -result {}
test schedule-late {a decision a cycle late fails} -body {
    set values [dict create inj_rise_1 625.4e-9 inj_rise_2 1075.6e-9]
    harness::check_inj_times $values 625e-9 2
} -returnCodes error -match glob -result {decision 2:*}
test schedule-missing {a missing rise fails} -body {
    harness::check_inj_times [dict create inj_rise_1 625e-9] 625e-9 2
} -returnCodes error -match glob -result {*no value for inj_rise_2*}
set harness::sequence $kept_sequence
set harness::first_decision_edge $kept_edge
test gaussian-repeat {a seed gives the same values every time} -body {
    expr {[harness::gaussian_errors 3 6 1e-4] eq [harness::gaussian_errors 3 6 1e-4]}
} -result 1
test gaussian-seeds {two seeds give different values} -body {
    expr {[harness::gaussian_errors 3 6 1e-4] ne [harness::gaussian_errors 4 6 1e-4]}
} -result 1
test gaussian-sigma {4000 values have a sigma within 5 % of the one asked, and a mean near zero} -body {
    set values [harness::gaussian_errors 1 4000 2.0]
    set sum 0.0
    set squares 0.0
    foreach value $values { set sum [expr {$sum + $value}]; set squares [expr {$squares + $value * $value}] }
    set mean [expr {$sum / 4000}]
    set sigma [expr {sqrt($squares / 4000 - $mean * $mean)}]
    list [llength $values] [near $sigma 2.0 0.1] [near $mean 0.0 0.1]
} -result {4000 1 1}
test gaussian-garbled {a garbled sigma fails} -body {
    harness::gaussian_errors 1 6 x
} -returnCodes error -match glob -result {*not a number*}
test gaussian-seed {a seed that is no whole number fails} -body {
    harness::gaussian_errors 1.5 6 1e-4
} -returnCodes error -match glob -result {*whole seed*}

# SHARE OF A STEP
test share-half {a step from -1.5 mV to +1.5 mV about the level has half below} -body {
    near [rf::step_share 0.5 0.4985 0.5015] 0.5 1e-9
} -result 1
test share-full {a step that starts at the level has none below} -body {
    near [rf::step_share 0.5 0.5 0.503] 0.0 1e-9
} -result 1
test share-sunk {a sink of the whole step puts all of it below} -body {
    near [rf::step_share 0.5 0.497 0.5] 1.0 1e-9
} -result 1
test share-falling {a falling step is measured the same way} -body {
    near [rf::step_share 0.5 0.501 0.497] 0.25 1e-9
} -result 1
test share-empty {an empty step fails} -body { rf::step_share 0.5 0.49 0.49 } -returnCodes error -match glob -result {*empty*}
test share-garbled {a garbled level fails} -body { rf::step_share x 0.49 0.5 } -returnCodes error -match glob -result {*not a number*}

# CHAINED NULL
set chain {32 -300e-6 16 500e-6 24 200e-6 28 -100e-6 26 100e-6 27 20e-6}
test chained-known {20 uV at 27 and -100 uV at 28 cross a sixth of a code above 27} -body {
    near [rf::chained_null $chain 27] 27.16667 1e-4
} -result 1
test chained-order {the pair is found wherever it stands in the chain} -body {
    near [rf::chained_null {27 20e-6 16 500e-6 28 -100e-6 32 -300e-6} 27] 27.16667 1e-4
} -result 1
test chained-unequal {-100 uV at 27 and 20 uV at 28 cross five sixths above 27} -body {
    near [rf::chained_null {28 20e-6 27 -100e-6} 27] 27.83333 1e-4
} -result 1
test chained-unbracketed {a final code whose next code was never tried fails} -body {
    rf::chained_null $chain 29
} -returnCodes error -match glob -result {*no trial at code 29*}
test chained-odd {a trial without its residual fails} -body {
    rf::chained_null {27 20e-6 28} 27
} -returnCodes error -match glob -result {*pairs*}
test chained-garbled {a garbled residual fails} -body {
    rf::chained_null {27 20e-6 28 nan} 27
} -returnCodes error -match glob -result {*not a number*}

# CODE FROM LOGIC LEVELS
test code-levels {levels of bits 0, 2 and 5 read as 37} -body {
    calibration::code_from_levels {1.79 0.01 1.8 0.0 0.02 1.75} 1.8
} -result 37
test code-levels-order {the same levels reversed read as 41} -body {
    calibration::code_from_levels {1.75 0.02 0.0 1.8 0.01 1.79} 1.8
} -result 41
test code-levels-middle {a bit at half the supply fails} -body {
    calibration::code_from_levels {1.8 0.9 0 0 0 0} 1.8
} -returnCodes error -match glob -result {*bit 1 sits at 0.9*}
test code-levels-count {five levels fail} -body {
    calibration::code_from_levels {1.8 0 0 0 0} 1.8
} -returnCodes error -match glob -result {*needs 6*}

# TRIM LEVELS
test levels-bits {code 37 sets bits 0, 2 and 5} -body { trim::levels 37 1.8 } -result {1.8 0.0 1.8 0.0 0.0 1.8}
test levels-range {code 64 fails} -body { trim::levels 64 1.8 } -returnCodes error -match glob -result {*outside*}

# SIMULATION OUTPUT
test values-last {a name given twice keeps its last value, in lower case} -body {
    set handle [open [file join $cases log_values.txt]]
    set values [spice::values [read $handle]]
    close $handle
    list [spice::value $values gain] [spice::value $values dec_level] [dict exists $values note] \
        [spice::value $values supply_current]
} -result {3.5e-3 1.800000e+00 0 -9.783181e-03}
test values-missing {a missing figure fails} -body {
    spice::value [dict create] offset
} -returnCodes error -match glob -result {no value for offset*}
test check-error {an error line in a log fails the run} -body {
    set handle [open [file join $cases log_error.txt]]
    set text [read $handle]
    close $handle
    spice::check $text log_error.txt
} -returnCodes error -match glob -result {*no such vector*}
test table-good {wrdata columns are read as numbers} -body {
    lindex [spice::table [file join $cases table_good.txt]] 1 3
} -result 5.51796877e-02
test table-garbled {an unparsed line fails} -body {
    spice::table [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {unparsed line*}
test table-missing {a missing file fails} -body {
    spice::table [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {cannot read*}

# TONE AND CYCLES
source [file join $root scripts tone.tcl]
proc sampled {frequency amplitude phase step count} {
    set times {}
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        lappend values [expr {0.3 + $amplitude * sin(2 * acos(-1) * $frequency * $time + $phase)}]
    }
    list $times $values
}
test tone-known {a 2 mV tone at 400 MHz with an offset reads 2 mV} -body {
    lassign [sampled 400e6 2e-3 0.7 62.5e-12 400] times values
    near [tone::amplitude $times $values 400e6 1e-9 8] 2e-3 2e-6
} -result 1
test tone-other {a tone at twice the frequency reads near zero} -body {
    lassign [sampled 800e6 2e-3 0.0 62.5e-12 400] times values
    expr {[tone::amplitude $times $values 400e6 1e-9 8] < 1e-5}
} -result 1
test tone-uneven {uneven sample spacing gives the same amplitude} -body {
    lassign [sampled 400e6 1e-3 0.2 31.25e-12 800] times values
    set sparse_times {}
    set sparse_values {}
    foreach time $times value $values index [lsearch -all $times *] {
        if {$index % 3 != 1} { lappend sparse_times $time; lappend sparse_values $value }
    }
    near [tone::amplitude $sparse_times $sparse_values 400e6 2e-9 8] 1e-3 5e-6
} -result 1
test tone-short {samples that miss the window fail} -body {
    lassign [sampled 400e6 1e-3 0.0 62.5e-12 40] times values
    tone::amplitude $times $values 400e6 1e-9 8
} -returnCodes error -match glob -result {samples cover*}
test tone-garbled {a garbled sample fails} -body {
    tone::amplitude {0 1e-9 2e-9 3e-9} {0 x 0 0} 400e6 0 1
} -returnCodes error -match glob -result {unparsed sample*}
test cycles-count {edges after the release up to the one that raised done} -body {
    tone::cycles 25e-9 50e-9 200.4e-9 2875.6e-9
} -result 54
test cycles-edge {an edge just before the release is not counted} -body {
    tone::cycles 25e-9 50e-9 175.1e-9 275.2e-9
} -result 2
test cycles-order {done before the release fails} -body {
    tone::cycles 25e-9 50e-9 2875.6e-9 200.4e-9
} -returnCodes error -match glob -result {done rose*}
test cycles-garbled {a missing time fails} -body {
    tone::cycles 25e-9 50e-9 {} 200.4e-9
} -returnCodes error -match glob -result {release is*}

# CODE STEP
test scaled-known {a differential change of 0.4 per 100 of common mode is 60 uV of a 15 mV step} -body {
    near [harness::scaled_step 12.0 12.4 -100.0 -15e-3] 60e-6 1e-12
} -result 1
test scaled-order {the two codes in either order give the same size} -body {
    expr {[harness::scaled_step 12.4 12.0 -100.0 -15e-3] == [harness::scaled_step 12.0 12.4 -100.0 -15e-3]}
} -result 1
test scaled-double {twice the change is twice the step} -body {
    near [harness::scaled_step 12.0 12.8 -100.0 -15e-3] 120e-6 1e-12
} -result 1
test scaled-flat {no change between the codes fails} -body {
    harness::scaled_step 12.0 12.0 -100.0 -15e-3
} -returnCodes error -match glob -result {*moves nothing*}
test scaled-garbled {a garbled transfer fails} -body {
    harness::scaled_step 12.0 nan -100.0 -15e-3
} -returnCodes error -match glob -result {*not a number*}

# CONTROL WAVEFORMS
test pwl-from-zero {an interval from cycle 0 starts high} -body {
    harness::pwl {0 3} 1.8
} -result {pwl(0 1.8 1.5e-07 1.8 1.502e-07 0)}
test pwl-interval {one high interval from cycle 1 to 3 with 0.2 ns edges} -body {
    harness::pwl {1 3} 1.8
} -result {pwl(0 0 5e-08 0 5.02e-08 1.8 1.5e-07 1.8 1.502e-07 0)}

# CONTROL DRIVE
proc drive_lines {text control} {
    lsearch -all -inline -regexp [split $text \n] "^\[vbr\]$control "
}
test drive-fixed {by default a control's source drives its 100 ohm directly} -body {
    drive_lines [harness::netlist 1.8] hold
} -result [list "vhold drive_hold 0 dc 0 [harness::pwl {1 9} 1.8]" {rhold drive_hold hold 100}]
test drive-default {the default netlist is the fixed one} -body {
    expr {[harness::netlist 1.8] eq [harness::netlist 1.8 50 fixed]}
} -result 1
test drive-supply {with the supply drive, the source sets a level that scales vdd} -body {
    drive_lines [harness::netlist 1.8 50 supply] det_en
} -result {{vdet_en level_det_en 0 dc 0} {bdet_en drive_det_en 0 v = v(level_det_en) * v(vdd) / 1.8} {rdet_en drive_det_en det_en 100}}
test drive-unknown {an unknown drive fails} -body {
    harness::netlist 1.8 50 ideal
} -returnCodes error -match glob -result {*neither fixed nor supply*}

# CG NOISE VECTORS
test cg-schematic {the schematic core gives its one CG device} -body {
    harness::cg_noise_vectors ".subckt lna_core in outp outn vbcg vbcs vbcas hold vdd vss
xm1 outp vbcg in vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=36
xm2 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=720 l=0.25 nf=144
.ends lna_core"
} -result {onoise.m.xtop.xcore.xm1.msky130_fd_pr__nfet_01v8}
test cg-extracted {an extracted core gives every finger on vbcg, continuation lines too, and no cascode finger} -body {
    harness::cg_noise_vectors "* lna_core, extracted
.subckt lna_core in outp outn vbcg vbcs vbcas hold vdd vss
X7 in vbcg outp vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33
+ as=0.33 ps=2.33 w=2 l=0.15
X8 outn vbcas cascode vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X9 outp vbcg in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
C1 in vss 1f
.ends
.subckt other a vbcg b vss
X1 a vbcg b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends"
} -result {onoise.m.xtop.xcore.x7.msky130_fd_pr__nfet_01v8 onoise.m.xtop.xcore.x9.msky130_fd_pr__nfet_01v8}
test cg-hub {the reduced extraction's CG device has its gate on a hub of vbcg, and a net named alike is left out} -body {
    harness::cg_noise_vectors ".subckt lna_core in outp outn vbcg vss
X24 in__hub2 vbcg__hub1 outp__hub2 vss__hub4 sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=36
X25 a vbcg2 b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends"
} -result {onoise.m.xtop.xcore.x24.msky130_fd_pr__nfet_01v8}
# CS INPUT
test cs-input-schematic {the schematic's Cc units have their top plates on the port in} -body {
    harness::cs_input_expression ".subckt lna_core in outp outn vbcg vss
xcc1 in gate2 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc2 in gate2 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends"
} -result {(v(in)+v(in)) / 2}
test cs-input-extracted {the reduced extraction's top plates are hubs inside the core, and other capacitors are left out} -body {
    harness::cs_input_expression ".subckt lna_core in outp vss
X21 in__hub1 gate2__hub1 sky130_fd_pr__cap_mim_m3_1 l=35 w=35
X96 in__hub4 gate2__hub4 sky130_fd_pr__cap_mim_m3_1 l=35 w=35
X97 outp__hub2 vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Ch1 in__hub1 vss 1f
.ends"
} -result {(v(xtop.xcore.in__hub1)+v(xtop.xcore.in__hub4)) / 2}
test cs-input-none {a core without Cc fails} -body {
    harness::cs_input_expression ".subckt lna_core in vss\nX1 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n.ends"
} -returnCodes error -match glob -result {*no coupling capacitor*}
test cg-missing {a netlist without the core fails} -body {
    harness::cg_noise_vectors ".subckt bias_gen vbcg vss\n.ends"
} -returnCodes error -match glob -result {*no lna_core*}
test cg-none {a core without a device on vbcg fails} -body {
    harness::cg_noise_vectors ".subckt lna_core in vbcg vss\nxm2 a gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25\n.ends"
} -returnCodes error -match glob -result {*no CG transistor*}

cleanupTests
