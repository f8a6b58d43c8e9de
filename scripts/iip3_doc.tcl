# Writes doc/iip3.md from a finished iip3 run: tclsh scripts/iip3_doc.tcl RUN_FOLDER OUTPUT

namespace eval iip3_doc {
    variable names {code iip3_dbm slope gain_db input_low_dbm input_high_dbm
        fundamental_low_dbv third_low_dbv fundamental_high_dbv third_high_dbv step_ps settle_ns window_ns}
}

# Figures printed by the bench as "name = number"; every one that the note quotes must be there.
proc iip3_doc::figures {text} {
    variable names
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "$name is '$value', not a number"
            }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} { error "the run printed no $name" }
    }
    return $figures
}

proc iip3_doc::note {figures date commit} {
    dict with figures {}
    set text "# Two-tone intercept\n\n"
    append text "We measure the input third-order intercept of the whole circuit at 400 MHz with two tones at 400 and\n"
    append text "410 MHz. The bench `iip3` drives the pad through the 50 ohm source and the 1 uF block, with the drawn core\n"
    append text "from its reduced resistance and capacitance extraction and the bias generator, trim DAC, injector and\n"
    append text "detector from their schematics. The figures below are therefore from the extracted layout of the core.\n\n"
    append text "## Method\n\n"
    append text "- The code is the least-noise code of the `.noise` sweep of the CG transistor, as in the `system` bench.\n"
    append text "- The controls are those after done: the CS gate on its hold element, detector and injector off, and the\n"
    append text "  half DAC unit on.\n"
    append text [format "- Two transients run at %g and %g dBm of available power for each tone, with a fixed step of %g ps.\n" \
        $input_low_dbm $input_high_dbm $step_ps]
    append text [format "  The first %g ns are left to settle, and the Fourier sum runs over the next %g ns, whole periods of the\n" \
        $settle_ns $window_ns]
    append text "  10 MHz spacing, so both tones and both third-order products (390 and 420 MHz) are orthogonal in it.\n"
    append text "- The fundamental is the mean in dB of the two tones at the differential output, and the third-order\n"
    append text "  level is the larger of the two products. The intercept is extrapolated from the lower power, and the\n"
    append text "  slope is the growth of the third-order level against the fundamental's between the two powers.\n\n"
    append text "## Result\n\n"
    append text "| Figure | Value |\n|---|---|\n"
    append text [format "| IIP3 at 400 MHz, input-referred at the source | %.1f dBm |\n" $iip3_dbm]
    append text [format "| Slope of the third-order products | %.2f dB/dB |\n" $slope]
    append text [format "| Code | %d |\n" [expr {int($code)}]]
    append text [format "| Gain, pad to differential output | %.1f dB |\n" $gain_db]
    append text [format "| Fundamental and third-order level at %g dBm | %.1f dBV, %.1f dBV |\n" $input_low_dbm $fundamental_low_dbv $third_low_dbv]
    append text [format "| Fundamental and third-order level at %g dBm | %.1f dBV, %.1f dBV |\n" $input_high_dbm $fundamental_high_dbv $third_high_dbv]
    append text "\nThe limit is at least -10 dBm at tt (a stretch row). "
    append text "These figures are from `make iip3` on $date at commit $commit, at tt without mismatch.\n"
    return $text
}

proc iip3_doc::commit {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} { error "cannot read the commit: $hash" }
    if {[string length [exec git -C $root status --porcelain --untracked-files=no]]} {
        append hash " with uncommitted changes"
    }
    return $hash
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $argv run output
    set log [file join $run spec iip3 tt command.log]
    if {![file readable $log]} { error "cannot read $log" }
    set handle [open $log]
    set figures [iip3_doc::figures [read $handle]]
    close $handle
    set root [file dirname [file dirname [file normalize [info script]]]]
    set date [clock format [file mtime $log] -format %Y-%m-%d -gmt 1]
    # The commit is read before the record is opened, since opening it empties a tracked file.
    set commit [iip3_doc::commit $root]
    set handle [open $output w]
    puts -nonewline $handle [iip3_doc::note $figures $date $commit]
    close $handle
}
