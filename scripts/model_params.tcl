# Parameters of the LNA model from block runs: device lookup, load fits and the parameter file.

namespace eval model_params {
    variable scalars {gm1 gmbs1 gds1 rin rsource rcg rcg_step pole_p rcs pole_n eta eta_step itest offset noise half_unit line rline rs1 rs2}
    variable codes 64
    variable pi [expr {acos(-1)}]
}

proc model_params::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$what is '$value', not a number"
    }
    return $value
}

# DEVICES
# Instances of a model in one subcircuit whose gate is on a given net, as ngspice names them
# (lower case). The extraction renames devices but keeps the nets, so a transistor is found by
# its gate's net (a piece NET__* counts as NET); every finger that the extraction left apart is returned.
proc model_params::devices {text cell gate model} {
    set text [regsub -all {\n\+} $text " "]
    set inside 0
    set found 0
    set names {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lrange $words 0 1] eq [list .subckt [string tolower $cell]]} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} { continue }
        if {[lindex $words 0] eq ".ends"} { set inside 0; continue }
        if {[string index [lindex $words 0] 0] ne "x" || [lindex $words 5] ne [string tolower $model]} { continue }
        if {[regsub {__.*} [lindex $words 2] ""] eq [string tolower $gate]} { lappend names [lindex $words 0] }
    }
    if {!$found} { error "no subcircuit $cell in the netlist" }
    if {![llength $names]} { error "no $model in $cell with its gate on $gate" }
    return $names
}

# SMALL-SIGNAL ARITHMETIC
# The CS stage's transconductance seen at outn: M2's, less what M2's output conductance
# takes from the cascode node that the cascode's source holds.
proc model_params::cascoded_gm {gm2 gds2 gm3 gmbs3 gds3} {
    foreach {name value} [list gm2 $gm2 gds2 $gds2 gm3 $gm3 gmbs3 $gmbs3 gds3 $gds3] {
        model_params::number $value $name
    }
    set source [expr {double($gm3) + $gmbs3 + $gds3}]
    if {$gm2 <= 0 || $source <= 0 || $gds2 < 0} { error "cascode needs positive conductances, got gm2 $gm2 and the cascode's $source" }
    return [expr {$gm2 * $source / ($source + $gds2)}]
}

# An output's load from its admittance: the conductance from the low frequency, the capacitance
# from the imaginary part at the high one, and the pole they make. less is a conductance that
# the load excludes but the pole's resistance includes (M1's output conductance on outp).
proc model_params::load_fit {low_frequency low_real low_imaginary high_frequency high_real high_imaginary {less 0.0}} {
    variable pi
    foreach {name value} [list "low frequency" $low_frequency "low real part" $low_real \
            "low imaginary part" $low_imaginary "high frequency" $high_frequency \
            "high real part" $high_real "high imaginary part" $high_imaginary "excluded conductance" $less] {
        model_params::number $value $name
    }
    if {$low_frequency <= 0 || $high_frequency <= $low_frequency} {
        error "the fit needs 0 < low frequency < high frequency, got $low_frequency and $high_frequency"
    }
    if {$low_real <= 0 || $high_imaginary <= 0} {
        error "the admittance is not that of a resistor and a capacitor: [format %.4g $low_real] S, [format %.4g $high_imaginary] S imaginary"
    }
    if {$less < 0 || $less >= $low_real} { error "the excluded conductance $less is not below the load's $low_real" }
    set capacitance [expr {$high_imaginary / (2.0 * $pi * $high_frequency)}]
    return [dict create resistance [expr {1.0 / ($low_real - $less)}] capacitance $capacitance \
        pole [expr {$low_real / (2.0 * $pi * $capacitance)}]]
}

# outp's load as a test current between outp and the input node sees it: outp falls by the current
# G v_in that the input node's conductance G takes, through the load.
proc model_params::step_load {outp input conductance} {
    foreach {name value} [list "outp's step" $outp "the input node's step" $input "the input node's conductance" $conductance] {
        model_params::number $value $name
    }
    if {$input <= 0 || $conductance <= 0} { error "the input node's step $input and conductance $conductance must be positive" }
    if {$outp >= 0} { error "outp rises by $outp with the test current, where it must fall" }
    return [expr {-double($outp) / ($conductance * $input)}]
}

# The pad's line from the source's emf, the pad and the input node, all real parts at a low
# frequency with the source driving: the line carries the source's current (emf - pad) / Rs.
proc model_params::line_resistance {emf pad input rsource} {
    foreach {name value} [list "the emf" $emf "the pad" $pad "the input node" $input "the source resistance" $rsource] {
        model_params::number $value $name
    }
    if {$emf <= $pad || $rsource <= 0} { error "the source delivers no current: emf $emf, pad $pad, Rs $rsource" }
    if {$input > $pad} { error "the input node at $input lies above the pad at $pad with the source driving" }
    return [expr {double($rsource) * ($pad - $input) / ($emf - $pad)}]
}

# The source resistance that brings a device's conductance down to the one that a measured gain
# shows, from the gain, the load that turns conductance into gain, and the device's own conductance.
proc model_params::source_resistance {gain load conductance} {
    foreach {name value} [list "the gain" $gain "the load" $load "the conductance" $conductance] {
        model_params::number $value $name
    }
    if {$gain == 0 || $load <= 0 || $conductance <= 0} {
        error "a source resistance needs a gain, a positive load and a positive conductance, got $gain, $load and $conductance"
    }
    return [expr {double($load) / abs($gain) - 1.0 / $conductance}]
}

# The half unit in codes, from the CS transconductance with it on and off at one code and off
# at the next.
proc model_params::half_unit {off next on} {
    foreach {name value} [list "transconductance with the half unit off" $off "at the next code" $next "with it on" $on] {
        model_params::number $value $name
    }
    if {$next <= $off} { error "the CS transconductance does not rise from one code to the next" }
    return [expr {double($on - $off) / ($next - $off)}]
}

proc model_params::ratio {numerator denominator what} {
    model_params::number $numerator "$what numerator"
    model_params::number $denominator "$what denominator"
    if {$denominator == 0} { error "$what has a zero denominator" }
    return [expr {double($numerator) / $denominator}]
}

# PARAMETER FILE
# scalars is a dict of every scalar parameter, and gm2 a list of the 64 codes' values.
proc model_params::text {scalars gm2} {
    variable codes
    set text ""
    foreach name $model_params::scalars {
        if {![dict exists $scalars $name]} { error "no value for model parameter $name" }
        append text [format "%s %.9e\n" $name [model_params::number [dict get $scalars $name] $name]]
    }
    foreach name [dict keys $scalars] {
        if {$name ni $model_params::scalars} { error "$name is not a model parameter" }
    }
    if {[llength $gm2] != $codes} { error "gm2 needs $codes values, got [llength $gm2]" }
    set code 0
    foreach value $gm2 {
        append text [format "gm2_%d %.9e\n" $code [model_params::number $value "gm2 at code $code"]]
        incr code
    }
    return $text
}

proc model_params::write {path scalars gm2} {
    set text [model_params::text $scalars $gm2]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Reads a parameter file back as a dict of scalars and a gm2 list, with the same checks as the model.
proc model_params::load {path} {
    variable codes
    if {![file readable $path]} { error "cannot read parameter file $path" }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set scalars [dict create]
    set table [dict create]
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} { continue }
        if {[llength $words] != 2} { error "$path line $number: expected a name and a value, got '$line'" }
        lassign $words name value
        model_params::number $value "$path line $number, $name"
        if {[regexp {^gm2_(\d+)$} $name -> code]} {
            set code [scan $code %d]
            if {$code >= $codes} { error "$path line $number: no code $code" }
            dict set table $code $value
        } elseif {$name in $model_params::scalars} {
            dict set scalars $name $value
        } else {
            error "$path line $number: unknown parameter $name"
        }
    }
    foreach name $model_params::scalars {
        if {![dict exists $scalars $name]} { error "$path has no $name" }
    }
    set gm2 {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $table $code]} { error "$path has no gm2_$code" }
        lappend gm2 [dict get $table $code]
    }
    return [list $scalars $gm2]
}

# FIGURES FROM THE MODEL RUN
# Lines "name = number" printed by model_run; every one of names must be there.
proc model_params::figures {output names} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} { error "the model run printed no $name" }
        model_params::number [dict get $values $name] "model figure $name"
    }
    return $values
}

proc model_params::gain_error {model_db transistor_db} {
    model_params::number $model_db "model gain"
    model_params::number $transistor_db "transistor gain"
    return [expr {abs(double($model_db) - $transistor_db)}]
}
