# Calibration over mismatch draws on the real-number model, with spreads from transistor samples.

namespace eval calibration_yield {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss_cold ff_hot}
    variable draws 1000
    variable seed 1
}

proc calibration_yield::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$what is '$value', not a number"
    }
    return $value
}

# SAMPLES
# A figure printed by one bench in every mismatch sample of a corner, from the command logs
# that signoff sim leaves under spec/BENCH/CORNER_sample_N.
proc calibration_yield::sample_values {folder bench corner name} {
    set logs [glob -nocomplain -directory [file join $folder spec $bench] -- ${corner}_sample_*/command.log]
    if {[llength $logs] < 2} {
        error "$bench at $corner: [llength $logs] mismatch samples under $folder, at least 2 needed"
    }
    set values {}
    foreach log [lsort -dictionary $logs] {
        set handle [open $log]
        set text [read $handle]
        close $handle
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
            error "$log holds no $name"
        }
        lappend values [calibration_yield::number $value "$name in $log"]
    }
    return $values
}

# STATISTICS
proc calibration_yield::mean {values} {
    if {![llength $values]} { error "no values to average" }
    set total 0.0
    foreach value $values { set total [expr {$total + [calibration_yield::number $value "a value"]}] }
    return [expr {$total / [llength $values]}]
}

# The sample standard deviation, with n - 1 below.
proc calibration_yield::sigma {values} {
    if {[llength $values] < 2} { error "a spread needs at least two values, got [llength $values]" }
    set mean [calibration_yield::mean $values]
    set total 0.0
    foreach value $values { set total [expr {$total + ($value - $mean) ** 2}] }
    return [expr {sqrt($total / ([llength $values] - 1))}]
}

# DRAWS
# Lines "draw N code C ideal I ..." printed by model_run, as pairs of code and ideal code.
proc calibration_yield::draws {output count} {
    set pairs {}
    set expected 1
    foreach line [split $output \n] {
        if {![string match "draw *" $line]} { continue }
        if {![regexp {^draw (\d+) code (\d+) ideal (\d+) } $line -> draw code ideal]} {
            error "unparsed draw line '$line'"
        }
        if {$draw != $expected} { error "draw $draw follows draw [expr {$expected - 1}]" }
        lappend pairs $code $ideal
        incr expected
    }
    if {[llength $pairs] / 2 != $count} { error "[expr {[llength $pairs] / 2}] draws printed, $count expected" }
    return $pairs
}

# Counts of code errors, the share of draws more than one code off, and the spread of the codes.
proc calibration_yield::summary {pairs} {
    if {![llength $pairs] || [llength $pairs] % 2} { error "draws must come as pairs of code and ideal code" }
    set errors [dict create]
    set codes {}
    set misses 0
    foreach {code ideal} $pairs {
        foreach value [list $code $ideal] {
            if {![string is integer -strict $value] || $value < 0 || $value > 63} { error "code '$value' is outside 0 to 63" }
        }
        set error [expr {$code - $ideal}]
        dict incr errors $error
        lappend codes $code
        if {abs($error) > 1} { incr misses }
    }
    set count [llength $codes]
    return [dict create count $count misses $misses share [expr {double($misses) / $count}] \
        errors [lsort -integer -stride 2 -index 0 $errors] code_mean [calibration_yield::mean $codes] \
        code_sigma [calibration_yield::sigma $codes] code_min [tcl::mathfunc::min {*}$codes] \
        code_max [tcl::mathfunc::max {*}$codes]]
}

# RUN
proc calibration_yield::build {folder} {
    variable root
    file mkdir $folder
    set vvp [file join $folder model_run.vvp]
    if {[catch {
        exec iverilog -g2012 -o $vvp [file join $root rtl cal_logic.sv] [file join $root model lna_model.sv] \
            [file join $root model model_run.sv] 2>@1
    } message]} {
        error "iverilog failed on the model: $message"
    }
    return $vvp
}

# spreads is a dict of null_sigma (codes), offset_sigma (V), optimum_mean and optimum_sigma (codes).
proc calibration_yield::run {vvp parameters spreads log} {
    variable draws
    variable seed
    set arguments [list +params=$parameters +draws=$draws +seed=$seed]
    foreach name {null_sigma offset_sigma optimum_mean optimum_sigma} {
        lappend arguments +$name=[format %.6e [calibration_yield::number [dict get $spreads $name] $name]]
    }
    if {[catch {exec vvp -n $vvp {*}$arguments 2>@1} output]} { error "the model run failed: $output" }
    set handle [open $log w]
    puts -nonewline $handle $output
    close $handle
    return [calibration_yield::summary [calibration_yield::draws $output $draws]]
}

# RECORD
proc calibration_yield::error_counts {errors} {
    set parts {}
    dict for {error count} $errors { lappend parts "[format %+d $error]: $count" }
    return [join $parts ", "]
}

proc calibration_yield::document {rows date commit samples models} {
    variable draws
    variable seed
    set text "# Calibration yield on the model\n\n"
    append text "Every figure here comes from the real-number model (`model/lna_model.sv` with `rtl/cal_logic.sv` in\n"
    append text "Icarus), not from the transistors. `make calibration-yield` wrote this record on $date at $commit,\n"
    append text "from the sample runs in `$samples` and the model runs in `$models`. Each corner's model takes its\n"
    append text "parameters from the nominal `model` bench at that corner, and its spreads from the 8 mismatch samples\n"
    append text "(seeds 1 to 8) of the `system` and `detector` benches. $draws draws a corner start from seed $seed.\n\n"
    append text "Each draw moves the decision null by a Gaussian number of codes, gives the detector a Gaussian\n"
    append text "offset, and adds the model's Gaussian detector noise to every decision. The least-noise code of a draw\n"
    append text "is the code nearest its null once the half unit is on, less a Gaussian distance between the\n"
    append text "transistors' decision null and their least-noise code. A draw misses when its code lies more than one\n"
    append text "code from that least-noise code.\n\n"
    append text "| Corner | Null spread, codes | Offset spread, uV | Noise, uV | Null offset, codes | P(\\|code error\\| > 1) | Code errors | Codes, mean and sigma | Codes, range |\n"
    append text "|---|---|---|---|---|---|---|---|---|\n"
    foreach row $rows {
        dict with row {
            append text [format "| %s | %.2f | %.1f | %.1f | %+.2f, sigma %.2f | %s | %s | %.1f, %.2f | %d to %d |\n" \
                $corner $null_sigma [expr {1e6 * $offset_sigma}] [expr {1e6 * $noise}] $optimum_mean $optimum_sigma \
                [expr {$misses ? [format "%.3f (%d of %d, missed)" $share $misses $count] : "0 of $count"}] \
                [calibration_yield::error_counts $errors] $code_mean $code_sigma $code_min $code_max]
        }
    }
    append text "\n## Where the spreads come from\n\n"
    append text "- Null spread: the sample standard deviation of `system.decision_null` over the 8 samples.\n"
    append text "- Offset spread: the sample standard deviation of `detector.offset_code32_v` over the 8 samples,\n"
    append text "  the flip point at the DC difference of code 32, which is also the model's nominal offset.\n"
    append text "- Noise: the model's own parameter, `detector_noise.noise_estimate_v` of the nominal run. It is an\n"
    append text "  estimate from `.noise`, because devices are silent in a transient.\n"
    append text "- Null offset: the mean and sample standard deviation of `system.null_offset_signed_codes` over\n"
    append text "  the 8 samples, the decision null less half a code above the fractional least-noise code.\n\n"
    append text "Eight samples give each spread to within about a quarter of its value. The model's gm2 table, loads\n"
    append text "and test current are the nominal ones, so a draw moves the null and not the size of a code step.\n"
    return $text
}

# MAIN
# Arguments: the folder of the sample runs, the folder of the nominal model runs and the record to write.
proc calibration_yield::main {samples models record} {
    variable corners
    set vvp [calibration_yield::build [file join [file dirname $models] yield]]
    set rows {}
    foreach corner $corners {
        set parameters [file join $models spec model $corner model_parameters.txt]
        if {![file readable $parameters]} { error "no model parameters at $corner: $parameters" }
        set noise {}
        set handle [open $parameters]
        regexp -line {^noise\s+(\S+)\s*$} [read $handle] -> noise
        close $handle
        set offsets [calibration_yield::sample_values $samples detector $corner offset_code32_v]
        set optimum_offsets [calibration_yield::sample_values $samples system $corner null_offset_signed_codes]
        set spreads [dict create \
            null_sigma [calibration_yield::sigma [calibration_yield::sample_values $samples system $corner decision_null]] \
            offset_sigma [calibration_yield::sigma $offsets] \
            optimum_mean [calibration_yield::mean $optimum_offsets] \
            optimum_sigma [calibration_yield::sigma $optimum_offsets]]
        set log [file join [file dirname $vvp] draws_$corner.log]
        set summary [calibration_yield::run $vvp $parameters $spreads $log]
        lappend rows [dict merge $spreads $summary [dict create corner $corner \
            noise [calibration_yield::number $noise "noise in $parameters"]]]
        puts [format "%s: %d of %d draws more than one code off" $corner [dict get $summary misses] [dict get $summary count]]
    }
    set handle [open $record w]
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        set commit "a tree outside git"
    } else {
        set commit "commit $commit"
    }
    puts -nonewline $handle [calibration_yield::document $rows [clock format [clock seconds] -format %Y-%m-%d -gmt 1] $commit $samples $models]
    close $handle
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 3} { error "usage: tclsh scripts/calibration_yield.tcl SAMPLES MODELS RECORD" }
    calibration_yield::main {*}$::argv
}
