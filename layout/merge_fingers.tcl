# Usage: tclsh layout/merge_fingers.tcl EXTRACTED MERGED


proc parameters {words} {
    set values [dict create]
    foreach word $words {
        if {[regexp {^([a-z]+)=(.+)$} $word -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

proc number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[regexp -nocase {^([-+0-9.e]+)(t|g|meg|k|m|u|n|p|f)?$} $text -> value suffix]
            && [string is double -strict $value]} {
        if {$suffix eq ""} { return $value }
        return [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    error "cannot read '$text' as a number"
}

# Magic writes every finger of a transistor as its own device, which makes the whole-circuit
# benches several times slower. Fingers that share all four nets, the model, the length and the
# finger width are written back as one device with the total width, nf and the summed junction
# areas and perimeters, as the schematic gives them. Resistors and capacitors are copied unchanged.
#
# The kit's corner shift of the threshold is a function of the instance's w, which for an nf device
# is its total width, so M2's low-threshold fingers stay one device each, as the schematic has them.
proc merge {text {separate {sky130_fd_pr__nfet_01v8_lvt}}} {
    set text [regsub -all {\n\+} $text " "]
    set groups [dict create]
    set order {}
    set lines {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set model [lindex $words 5]
        if {[string index [lindex $words 0] 0] ni {x X} || ![string match *fet* $model] || $model in $separate} {
            lappend lines $line
            continue
        }
        lassign [lrange $words 0 4] name drain gate source body
        set values [parameters [lrange $words 6 end]]
        foreach key {w l} {
            if {![dict exists $values $key]} { error "$name has no $key" }
        }
        set swapped [expr {[string compare $drain $source] > 0}]
        if {$swapped} { lassign [list $source $drain] drain source }
        set key [list $model $drain $gate $source $body [dict get $values l] [dict get $values w]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
            lappend order $key
            lappend lines [list group $key]
        }
        set group [dict get $groups $key]
        dict incr group count
        foreach {side other} {ad as pd ps as ad ps pd} {
            if {[dict exists $values $side]} {
                set field [expr {$swapped ? $other : $side}]
                dict set group $field [expr {[dict get $group $field] + [number [dict get $values $side]]}]
            }
        }
        dict set groups $key $group
    }

    set result {}
    foreach line $lines {
        if {[lindex $line 0] eq "group" && [llength $line] == 2 && [dict exists $groups [lindex $line 1]]} {
            set key [lindex $line 1]
            lassign $key model drain gate source body length width
            set group [dict get $groups $key]
            set count [dict get $group count]
            lappend result [format "%s %s %s %s %s %s w=%.6g l=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
                [dict get $group name] $drain $gate $source $body $model [expr {[number $width] * $count}] \
                $length $count [dict get $group ad] [dict get $group as] [dict get $group pd] [dict get $group ps]]
        } else {
            lappend result $line
        }
    }
    return [join $result "\n"]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv source target
    set handle [open $source]
    set text [read $handle]
    close $handle
    set handle [open $target w]
    puts -nonewline $handle [merge $text]
    close $handle
}
