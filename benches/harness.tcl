# Bench around lna_top for the script-driven benches: source, pad, loads and control drivers.

source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts trim.tcl]
source [file join [file dirname [info script]] .. scripts rf.tcl]
source [file join [file dirname [info script]] .. scripts offset_search.tcl]

namespace eval harness {
    variable top [file normalize [file join [file dirname [info script]] .. circuits lna_top.spice]]
    variable period 50e-9
    variable edge 0.2e-9
    variable controls {code0 code1 code2 code3 code4 code5 inj pre hold store store_latch latch det_en done}
    # One decision of the calibration, as high intervals in clock cycles of the decision.
    # The logic keeps the bit on the edge that ends the last cycle.
    variable sequence {
        hold {1 9}
        store {0 3}
        store_latch {0 5}
        pre {2 9}
        inj {6 9}
        latch {8 9}
    }
    # Rising clock edge, counted from the first that sees rst_n high, after which the first decision starts.
    variable first_decision_edge 7
}

# DECISION SCHEDULE
proc harness::decision_cycles {} {
    variable sequence
    set cycles 0
    dict for {control intervals} $sequence {
        foreach {start stop} $intervals { set cycles [expr {max($cycles, $stop)}] }
    }
    return $cycles
}

# The time at which the test current of the first decision turns on, for a clock whose first
# rising edge is at first_edge and a reset released at release.
proc harness::first_inj_time {first_edge release} {
    variable period
    variable sequence
    variable first_decision_edge
    set first_high [expr {$first_edge + $period * ceil(($release - $first_edge) / $period)}]
    set inj_start [lindex [dict get $sequence inj] 0]
    return [expr {$first_high + ($first_decision_edge + $inj_start - 1) * $period}]
}

# Each decision's test current must turn on within a quarter period of its planned time.
proc harness::check_inj_times {values first_inj decisions} {
    variable period
    set planned $first_inj
    for {set decision 1} {$decision <= $decisions} {incr decision} {
        set measured [spice::value $values inj_rise_$decision]
        if {abs($measured - $planned) > 0.25 * $period} {
            error "decision $decision: inj rose at $measured s, planned near $planned s"
        }
        set planned [expr {$planned + [harness::decision_cycles] * $period}]
    }
}

# SEEDED ERRORS
# Gaussian values of a given sigma from Tcl's own seeded generator, by the Box-Muller method.
proc harness::gaussian_errors {seed count sigma} {
    if {![string is integer -strict $seed] || ![string is integer -strict $count] || $count < 0} {
        error "gaussian errors need a whole seed and count, got '$seed' and '$count'"
    }
    rf::number $sigma "sigma"
    expr {srand($seed)}
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
        lappend values [expr {$sigma * $radius * cos(2.0 * acos(-1) * rand())}]
    }
    return $values
}

# PWL TEXT
proc harness::pwl {intervals high} {
    variable period
    variable edge
    set points [list 0 [expr {[lindex $intervals 0] == 0 ? $high : 0}]]
    foreach {start stop} $intervals {
        set edges [list $stop $high 0]
        if {$start > 0} { set edges [list $start 0 $high {*}$edges] }
        foreach {cycle from to} $edges {
            set time [expr {$cycle * $period}]
            lappend points [format %.4g $time] $from [format %.4g [expr {$time + $edge}]] $to
        }
    }
    return "pwl([join $points])"
}

# INTEGRATION
# Transients integrate with Gear's second order. Under the trapezoidal rule the bypass dummy, whose drain
# and source are both gate2, made Newton fail at every step near 4 ps in some mismatch draws, so a run
# crawled at about 1 ps a step for hours.
proc harness::integration {} {
    return ".option method=gear"
}

# BENCH TOP
# lna_top with the injector's taps as two more ports, so that a bench's small-signal test current
# (itest, from the drain tap to the source tap) flows where the injector's does.
proc harness::top_text {} {
    variable top
    set handle [open $top]
    set text [read $handle]
    close $handle
    if {[regsub -line {^(\.subckt lna_top .*\S)\s*$} $text {\1 tap_drain tap_source} text] != 1} {
        error "no lna_top subcircuit in $top"
    }
    return $text
}

# NETLIST
# Controls come through 100 ohm from sources whose dc value serves the small-signal runs
# and whose pwl plays one decision in a transient. With the drive "supply", each source only sets a
# level and a behavioural driver scales the supply node by it, so a high control carries the
# supply's ripple as the logic's buffers do and a low one sits on vss.
proc harness::netlist {vdd {rsource 50} {drive fixed}} {
    variable controls
    variable sequence
    variable top
    if {$drive ni {fixed supply}} { error "control drive '$drive' is neither fixed nor supply" }
    set text "[harness::top_text]\n[harness::integration]\n\n* SUPPLY\nvdd vdd 0 dc $vdd ac 0\n\n"
    append text "* SOURCE AND PAD\n"
    append text "vsrc emf 0 dc 0 ac 1\n"
    append text "rsrc emf port $rsource noisy=0\n"
    append text "cblock port in 1u\n"
    append text "cpad in 0 0.4p\n\n"
    append text "* DEVICE UNDER TEST\n"
    append text "xtop in outp outn [join $controls] dec vdd 0 tap_drain tap_source lna_top\n"
    append text "cloadp outp 0 200f\ncloadn outn 0 200f\ncloaddec dec 0 5f\n\n"
    append text "* CONTROLS\n"
    foreach control $controls {
        set wave ""
        if {[dict exists $sequence $control]} {
            set wave " [harness::pwl [dict get $sequence $control] $vdd]"
        }
        if {$drive eq "supply"} {
            append text "v$control level_$control 0 dc 0$wave\n"
            append text "b$control drive_$control 0 v = v(level_$control) * v(vdd) / $vdd\n"
        } else {
            append text "v$control drive_$control 0 dc 0$wave\n"
        }
        append text "r$control drive_$control $control 100\n"
    }
    return $text
}

# SESSION HELPERS
proc harness::set_code {session code vdd} {
    set bit 0
    foreach level [trim::levels $code $vdd] {
        spice::send $session "alter vcode$bit dc=$level"
        incr bit
    }
}

proc harness::set_levels {session levels} {
    dict for {control level} $levels {
        spice::send $session "alter v$control dc=$level"
    }
}

# Controls for a trial (detector on and storing), and for normal operation after done
# (detector and injector off, half DAC unit on, CS gate on its hold element).
proc harness::trial {session vdd} {
    harness::set_levels $session [dict create det_en $vdd store $vdd store_latch $vdd done 0]
}

proc harness::operate {session vdd} {
    harness::set_levels $session [dict create det_en 0 hold $vdd store 0 store_latch 0 pre 0 inj 0 latch 0 done $vdd]
}

# The value of a vector expression at the last operating point or single-point analysis.
proc harness::probe {session expression} {
    spice::send $session "let probed = $expression"
    return [spice::value [spice::values [spice::send $session "print probed"]] probed]
}

# CG NOISE AGAINST CODE
# The noise vectors of the CG transistor in lna_core: the schematic's xm1, or every finger of an
# extracted core, which Magic renumbers. Fingers are found by their gate on vbcg or on one of its
# pieces (vbcg__*).
proc harness::cg_noise_vectors {text} {
    set text [regsub -all {\n\+} $text " "]
    set inside 0
    set vectors {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lrange $words 0 1] eq {.subckt lna_core}} {
            set inside 1
            continue
        }
        if {!$inside} { continue }
        if {[lindex $words 0] eq ".ends"} { break }
        if {[string index [lindex $words 0] 0] ne "x" || [lindex $words 5] ne "sky130_fd_pr__nfet_01v8"} { continue }
        if {[regsub {__.*} [lindex $words 2] ""] eq "vbcg"} {
            lappend vectors onoise.m.xtop.xcore.[lindex $words 0].msky130_fd_pr__nfet_01v8
        }
    }
    if {!$inside} { error "no lna_core subcircuit in the netlist" }
    if {![llength $vectors]} { error "no CG transistor with its gate on vbcg in lna_core" }
    return $vectors
}

# The CG transistor's output noise power, summed over its fingers and over 100 to 800 MHz, as in
# normal operation. It is the square of a residual that moves monotonically with the code, so it has
# one least code, and the sweep takes every fourth code and then every code near the least of those.
proc harness::noise_sweep {session vdd} {
    set handle [open [spice::env netlist]]
    set vectors [harness::cg_noise_vectors [read $handle]]
    close $handle
    harness::operate $session $vdd
    set powers [dict create]
    foreach code [rf::coarse_codes 4] {
        dict set powers $code [harness::cg_noise_power $session $vdd $code $vectors]
    }
    foreach code [rf::codes_near [rf::least_code $powers] 3] {
        if {![dict exists $powers $code]} {
            dict set powers $code [harness::cg_noise_power $session $vdd $code $vectors]
        }
    }
    return $powers
}

proc harness::cg_noise_power {session vdd code vectors} {
    set file [file join [spice::workdir] cg_noise.txt]
    harness::set_code $session $code $vdd
    spice::send $session "noise v(outp,outn) vsrc lin 8 100meg 800meg 1"
    spice::send $session "setplot [spice::newest_plot $session {Noise Spectral Density Curves}]"
    spice::send $session "wrdata $file [join $vectors]"
    set power 0.0
    set rows [spice::table $file]
    if {[llength $rows] != 8} { error "code $code: expected 8 noise frequencies, got [llength $rows]" }
    foreach row $rows {
        if {[llength $row] != 2 * [llength $vectors]} {
            error "code $code: expected [llength $vectors] noise vectors, got [expr {[llength $row] / 2}]"
        }
        foreach {frequency density} $row {
            set power [expr {$power + $density ** 2}]
        }
    }
    spice::send $session "destroy all"
    return $power
}

# CS INPUT
# The CS stage's input is Cc's top plate, a few ohms of wiring from the pad in the extracted core.
# Returns an expression for the mean voltage of the top plates of every Cc unit in lna_core.
proc harness::cs_input_expression {text} {
    set text [regsub -all {\n\+} $text " "]
    set inside 0
    set probes {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lrange $words 0 1] eq {.subckt lna_core}} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} { continue }
        if {[lindex $words 0] eq ".ends"} { break }
        if {[string index [lindex $words 0] 0] ne "x" || [lindex $words 3] ne "sky130_fd_pr__cap_mim_m3_1"} { continue }
        set plate [lindex $words 1]
        if {[regsub {__.*} $plate ""] ne "in"} { continue }
        lappend probes [expr {$plate in $ports ? "v($plate)" : "v(xtop.xcore.$plate)"}]
    }
    if {!$inside} { error "no lna_core subcircuit in the netlist" }
    if {![llength $probes]} { error "no coupling capacitor with its top plate on in in lna_core" }
    return "([join $probes +]) / [llength $probes]"
}

# The change of the CS bias for one code about a given code.
proc harness::vbcs_step {session vdd code} {
    set neighbour [expr {$code < 63 ? $code + 1 : $code - 1}]
    set levels {}
    foreach trial [list $code $neighbour] {
        harness::set_code $session $trial $vdd
        spice::send $session "op"
        lappend levels [harness::probe $session "v(xtop.vbcs)"]
    }
    set step [expr {abs([lindex $levels 1] - [lindex $levels 0])}]
    if {$step <= 0} { error "the CS bias does not move between codes $code and $neighbour" }
    return $step
}

# LEVELS AT THE DETECTOR
# The detector sees outn on its positive input. Its DC difference is taken at codes 0, 32 and 63
# with the detector on, as in a trial, and its step from just before inj rises to just before latch.
proc harness::step_at {session vdd code} {
    variable period
    variable sequence
    set before [expr {[lindex [dict get $sequence inj] 0] * $period - 1e-9}]
    set after [expr {[lindex [dict get $sequence latch] 0] * $period - 1e-9}]
    harness::set_code $session $code $vdd
    spice::send $session "tran 0.1n [expr {$after + 1e-9}]"
    spice::send $session "let difference = v(outn) - v(outp)"
    spice::send $session "let common = (v(outn) + v(outp)) / 2"
    set values {}
    foreach {name vector time} [list before_difference difference $before \
            after_difference difference $after \
            before_common common $before \
            after_common common $after] {
        set output [spice::send $session "meas tran $name find $vector at=$time"]
        dict set values $name [spice::value [spice::values $output] $name]
    }
    dict with values {
        return [list [expr {$after_difference - $before_difference}] [expr {$after_common - $before_common}]]
    }
}

proc harness::detector_levels {session vdd} {
    harness::trial $session $vdd
    set differences [dict create]
    foreach code {0 32 63} {
        harness::set_code $session $code $vdd
        spice::send $session "op"
        dict set differences code$code [harness::probe $session "v(outn) - v(outp)"]
    }
    lassign [harness::smallest_step $session $vdd] code_step common
    return [dict create dc_difference_v $differences common_step_v $common code_step_v $code_step]
}

# The smallest code step and the common-mode step of the test current at code 63, with the
# controls of a trial already set.
proc harness::smallest_step {session vdd} {
    lassign [harness::step_at $session $vdd 63] - common
    return [list [harness::code_step $session $vdd $common] $common]
}

# The change of the differential step for one code, from code low to the next, by default between
# codes 62 and 63 where it is smallest. The difference of two transients is lost in their tolerance,
# so it is taken from a small-signal floating test current (itest, between the taps) and scaled by the
# transient's common-mode step.
proc harness::code_step {session vdd common {low 62}} {
    spice::send $session "alter vsrc acmag=0"
    spice::send $session "alter itest acmag=1"
    harness::set_levels $session [dict create hold $vdd]
    set transfers {}
    foreach code [list $low [expr {$low + 1}]] {
        harness::set_code $session $code $vdd
        spice::send $session "ac lin 1 1meg 1meg"
        lappend transfers [harness::probe $session "real(v(outn) - v(outp))"] \
            [harness::probe $session "real(v(outn) + v(outp)) / 2"]
    }
    spice::send $session "alter itest acmag=0"
    spice::send $session "alter vsrc acmag=1"
    harness::set_levels $session [dict create hold 0]
    lassign $transfers low - high common_transfer
    return [harness::scaled_step $low $high $common_transfer $common]
}

# The change of a small-signal differential transfer, in volts of a transient whose
# common-mode step is known, through the common-mode transfer of the same source.
proc harness::scaled_step {low high common_transfer common_step} {
    foreach {name value} [list low $low high $high "common-mode transfer" $common_transfer "common-mode step" $common_step] {
        rf::number $value $name
    }
    if {$common_transfer == 0 || $high == $low} {
        error "the test current moves nothing between the two codes"
    }
    return [expr {abs(double($high - $low) / $common_transfer * $common_step)}]
}
