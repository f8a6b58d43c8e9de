# Noise of one detector decision, estimated from .noise runs and a noiseless transient.

namespace eval decision_noise {
    # Storage capacitor pairs in release order, and the switches that release them.
    variable storage {
        0 {xcin_p xcin_n}
        1 {xcc1_p xcc1_n}
        2 {xcc2_p xcc2_n}
        3 {xcc3_p xcc3_n}
    }
    variable switch_pattern {^xsw([0-3])_}
}

# PROBE VARIANT OF THE DETECTOR
# The detector's text is copied as detector_probe, in which every storage capacitor gets a
# series node (for a step source that stands for a frozen sample) and every storage switch
# gate gets its own net (so a small-signal run can hold any mix of open and closed switches).
# Internal nets that a bench must reach are appended to the ports under their own names.
proc decision_noise::probe_variant {text} {
    variable storage
    variable switch_pattern
    set ports {}
    set body {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside && [regexp -nocase {^\s*\.subckt\s+detector\s+(.*)$} $line -> ports]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends\y} $line]} {
            set inside 2
            break
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {$inside != 2} { error "no whole detector subcircuit in the netlist" }
    set ports [regexp -all -inline {\S+} $ports]
    set added {vbg s0 s0_b s1 s1_b s2 s2_b s3 s3_b}
    set nodes [dict create]
    set switches 0
    set lines {}
    foreach line $body {
        set fields [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $fields 0]]
        dict for {release pair} $storage {
            set side [lsearch -exact $pair $name]
            if {$side < 0} continue
            lassign $fields - drive released
            set series ${drive}_series
            if {[dict exists $nodes $release $side]} { error "capacitor $name appears twice" }
            dict set nodes $release $side [dict create drive $drive series $series released $released]
            lappend added $drive $series $released
            set line [regsub {^(\s*\S+\s+)\S+} $line "\\1$series"]
        }
        if {[regexp $switch_pattern $name -> release]} {
            set gate [lindex $fields 2]
            if {![regexp "^s${release}(_b)?\$" $gate]} {
                error "switch $name is driven by $gate, not by s$release"
            }
            set line [regsub {^(\s*\S+\s+\S+\s+)\S+} $line "\\1switch_$gate"]
            lappend added switch_$gate
            incr switches
        }
        lappend lines $line
    }
    dict for {release pair} $storage {
        foreach side {0 1} {
            if {![dict exists $nodes $release $side]} {
                error "storage capacitor [lindex $pair $side] is missing"
            }
        }
    }
    if {$switches != 16} { error "found $switches storage switches, expected 16" }
    foreach node $added {
        if {[lsearch -exact $ports $node] < 0} { lappend ports $node }
    }
    set text ".subckt detector_probe [join $ports]\n[join $lines \n]\n.ends detector_probe\n"
    return [dict create text $text ports $ports nodes $nodes]
}

# NUMBERS
proc decision_noise::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$what is '$value', not a number"
    }
    return $value
}

# WEIGHTED INTEGRAL
# A sample frozen at a release and the value at the latch T later cancel for noise much slower
# than T. Each of the two is given the weight 2 sin^2(pi f T), so that together they make the
# correlated double sampling's 4 sin^2(pi f T) and each counts once for white noise.
# rows hold {frequency density} with the density in V/sqrt(Hz), frequencies rising.
# The weight is averaged over each interval, because it swings faster than a log sweep's points.
proc decision_noise::weighted_power {rows interval} {
    decision_noise::number $interval "sampling interval"
    if {$interval < 0} { error "sampling interval $interval is negative" }
    if {[llength $rows] < 2} { error "a spectrum needs at least two frequencies" }
    set power 0.0
    set previous {}
    set pi [expr {acos(-1)}]
    foreach row $rows {
        if {[llength $row] != 2} { error "spectrum row '$row' is not a frequency and a density" }
        lassign $row frequency density
        decision_noise::number $frequency "frequency"
        decision_noise::number $density "noise density at $frequency Hz"
        if {$previous ne ""} {
            lassign $previous low low_density
            if {$frequency <= $low} { error "frequencies do not rise at $frequency Hz" }
            set mean_power [expr {($low_density ** 2 + $density ** 2) / 2.0}]
            if {$interval == 0} {
                set weight 0.0
            } else {
                set phase [expr {2 * $pi * $interval}]
                set weight [expr {1.0 - (sin($phase * $frequency) - sin($phase * $low)) / ($phase * ($frequency - $low))}]
            }
            set power [expr {$power + $mean_power * $weight * ($frequency - $low)}]
        }
        set previous [list $frequency $density]
    }
    return $power
}

# SHARES
# The response at the latch to a step of +amplitude and of -amplitude, so that an offset and
# second-order terms drop out.
proc decision_noise::response {plus minus amplitude} {
    decision_noise::number $plus "response to the positive step"
    decision_noise::number $minus "response to the negative step"
    decision_noise::number $amplitude "step amplitude"
    if {$amplitude == 0} { error "step amplitude is zero" }
    return [expr {($plus - $minus) / (2.0 * $amplitude)}]
}

# TOTALS
# powers is a dict of contributor to input-referred power in V^2; they are taken as uncorrelated.
proc decision_noise::total {powers} {
    if {![dict size $powers]} { error "no noise contributions" }
    set sum 0.0
    dict for {name power} $powers {
        decision_noise::number $power "power of $name"
        if {$power < 0} { error "power of $name is negative" }
        set sum [expr {$sum + $power}]
    }
    return [expr {sqrt($sum)}]
}

proc decision_noise::codes {noise code_step} {
    decision_noise::number $noise "noise"
    decision_noise::number $code_step "code step"
    if {$code_step <= 0} { error "code step $code_step is not positive" }
    return [expr {double($noise) / $code_step}]
}

# The contributor with the largest power; a tie keeps the first.
proc decision_noise::largest {powers} {
    if {![dict size $powers]} { error "no noise contributions" }
    set best {}
    dict for {name power} $powers {
        decision_noise::number $power "power of $name"
        if {$best eq "" || $power > [dict get $powers $best]} { set best $name }
    }
    return $best
}

# SPECTRA
# Device totals among the vectors that ngspice's display lists after a noise run with
# per-device output. A MOSFET's own generators follow its model name, and a resistor's
# end in _1overf or _thermal, so both are left out.
proc decision_noise::vectors {display} {
    set names {}
    foreach line [split $display \n] {
        if {![regexp {^\s*(onoise\S*?)\s*:} $line -> name]} continue
        if {$name in {onoise_spectrum onoise_total}} continue
        if {[regexp {_(1overf|thermal)$} $name]} continue
        if {[string match onoise.m.* $name] && ![regexp {\.m[^.]*$} $name]} continue
        lappend names $name
    }
    if {![llength $names]} { error "no device noise vectors in the noise plot" }
    return $names
}

# wrdata writes a frequency and a value for every vector; returns a dict of name to rows.
proc decision_noise::spectra {path names} {
    set spectra [dict create]
    set count [llength $names]
    foreach row [spice::table $path] {
        if {[llength $row] != 2 * $count} {
            error "$path: expected [expr {2 * $count}] columns, got [llength $row]"
        }
        set frequency [lindex $row 0]
        foreach name $names {x value} $row {
            if {$x != $frequency} { error "$path: columns disagree on the frequency at $frequency Hz" }
            dict lappend spectra $name [list $frequency $value]
        }
    }
    return $spectra
}

# The magnitude of a transfer from the output and input-referred densities of one run.
proc decision_noise::transfer {output input} {
    if {[llength $output] != [llength $input]} { error "output and input spectra differ in length" }
    set rows {}
    foreach out_row $output in_row $input {
        lassign $out_row frequency out_density
        lassign $in_row in_frequency in_density
        if {$frequency != $in_frequency} { error "output and input spectra disagree at $frequency Hz" }
        decision_noise::number $out_density "output density at $frequency Hz"
        decision_noise::number $in_density "input density at $frequency Hz"
        if {$in_density <= 0} { error "input density at $frequency Hz is not positive" }
        lappend rows [list $frequency [expr {double($out_density) / $in_density}]]
    }
    return $rows
}

# A density carried through a transfer given on the same frequencies.
proc decision_noise::carried {density transfer} {
    if {[llength $density] != [llength $transfer]} { error "density and transfer differ in length" }
    set rows {}
    foreach row $density gain $transfer {
        lassign $row frequency value
        lassign $gain gain_frequency magnitude
        if {abs($frequency - $gain_frequency) > 1e-6 * abs($frequency)} {
            error "density and transfer disagree at $frequency Hz"
        }
        lappend rows [list $frequency [expr {$value * $magnitude}]]
    }
    return $rows
}

# CONTRIBUTORS
# Detector devices are grouped by stage, LNA devices by block. Detector devices met in the
# LNA's run are left out (empty group), since the detector's own run counts them.
proc decision_noise::group {vector deck} {
    if {![regexp {^onoise[._](?:m\.|r\.)?(.*)$} $vector -> path]} {
        error "'$vector' is not a device noise vector"
    }
    set parts [split $path .]
    if {$deck eq "lna"} {
        if {[lindex $parts 0] ne "xtop"} { return lna_source }
        switch -- [lindex $parts 1] {
            xdet { return "" }
            xbias { return lna_bias }
            xcore { return lna_core }
            xinj { return lna_injector }
            xdac { return lna_dac }
            default { return lna_other }
        }
    }
    if {$deck ne "detector"} { error "unknown deck '$deck'" }
    set device [lindex $parts [expr {[lindex $parts 0] eq "xdut" ? 1 : 0}]]
    switch -regexp -- $device {
        {^x(m1|r1|t1)_} { return stage1 }
        {^x(m2|r2|t2)_} { return stage2 }
        {^x(m3|r3|t3)_} { return stage3 }
        {^xsw0_} { return input_switches }
        {^xsw[1-3]_} { return storage_switches }
        {^x(ib|pm|bg|cb)_} { return detector_bias }
        default { return detector_other }
    }
}
