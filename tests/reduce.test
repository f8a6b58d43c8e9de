package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout reduce_extraction.tcl]
set workdir [makeDirectory reduce]

proc lines_like {text pattern} {
    lsearch -all -inline -regexp [split $text "\n"] $pattern
}

# The value of the one resistor between two nodes, in either order.
proc resistor_between {text a b} {
    foreach line [lines_like $text {^Rh}] {
        lassign $line name first second value
        if {[lsort [list $first $second]] eq [lsort [list $a $b]]} { return $value }
    }
    error "no resistor between $a and $b"
}

# WIRING
test reduce-series {a chain from the pin to a device end becomes one resistor of the summed value} -body {
    set text [reduce ".subckt core a vss
X1 a__t1 vss vss sky130_fd_pr__res_high_po w=4 l=11.1
Rw1 a a__n1 1.5
Rw2 a__n1 a__t1 2.5
.ends" $workdir]
    format %.6f [resistor_between $text a a__hub1]
} -result 4.000000

test reduce-star {an inner node between three hubs becomes the triangle of the star-mesh transform} -body {
    set text [reduce ".subckt core a b c vss
X1 a b vss sky130_fd_pr__res_high_po w=4 l=11.1
X2 b__t1 c__t1 vss sky130_fd_pr__res_high_po w=4 l=11.1
Rw1 a a__n1 1
Rw2 a__n1 a__t1 2
Rw3 a__n1 a__t2 4
X3 a__t1 vss vss sky130_fd_pr__res_high_po w=4 l=11.1
X4 vss a__t2 vss sky130_fd_pr__res_high_po w=4 l=11.1
.ends" $workdir]
    # Conductances 1, 0.5 and 0.25 S: each side of the triangle is ga gb over their sum, 1.75 S.
    list [format %.5f [resistor_between $text a a__hub1]] [format %.5f [resistor_between $text a a__hub2]] \
        [format %.5f [resistor_between $text a__hub1 a__hub2]]
} -result {3.50000 7.00000 14.00000}

test reduce-fingers {two fingers become one device whose joined sources keep both paths to the pin} -body {
    set text [reduce ".subckt core d g vss
X1 d g vss__t1 vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.6 ps=4.6 w=2 l=0.15
X2 vss__t2 g d vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.1 as=0.2 ps=2.2 w=2 l=0.15
Rw1 vss vss__t1 2
Rw2 vss vss__t2 2
.ends" $workdir]
    list [lines_like $text {^X}] [format %.6f [resistor_between $text vss vss__hub1]]
} -result {{{X1 d g vss__hub1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.5 as=0.7 pd=4.5 ps=5.7}} 1.000000}

test reduce-low-threshold {low-threshold fingers become one finger with m and mult for their count, on shared hubs} -body {
    set text [reduce ".subckt core d g vss
X1 d g vss__t1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 as=1.6 pd=5.3 ps=5.6 w=5 l=0.25
X2 vss__t2 g d vss sky130_fd_pr__nfet_01v8_lvt ad=1.6 as=0.7 pd=5.6 ps=5.3 w=5 l=0.25
Rw1 vss vss__t1 1
Rw2 vss__t1 vss__t2 1
.ends" $workdir]
    lines_like $text {^X}
} -result {{X1 d g vss__hub1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 ad=0.7 as=1.6 pd=5.3 ps=5.6 mult=2 m=2}}

test reduce-apart {fingers on other gates, lengths or widths stay apart} -body {
    set text [reduce ".subckt core a b g h vss
X1 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 a h b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
X4 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends" $workdir]
    llength [lines_like $text {^X}]
} -result 4

test reduce-capacitor {a wiring capacitor moves to the hub nearer its node} -body {
    set text [reduce ".subckt core a b vss
X1 a__t1 vss vss sky130_fd_pr__res_high_po w=4 l=11.1
Rw1 a a__n1 1
Rw2 a__n1 a__t1 9
Cw1 a__n1 b 2f
Cw2 a__t1 b 1f
.ends" $workdir]
    lines_like $text {^Ch}
} -result {{Ch1 a b 2e-15} {Ch2 a__hub1 b 1e-15}}

test reduce-metal-resistor {a kit metal resistor is a device, so the nets on either side stay apart} -body {
    set text [reduce ".subckt core a t vss
R0 a__t1 t sky130_fd_pr__res_generic_m4 w=0.4 l=0.4
Rw1 a a__t1 0.5
X1 a vss vss sky130_fd_pr__res_high_po w=4 l=11.1
.ends" $workdir]
    list [lines_like $text {^R0}] [format %.3f [resistor_between $text a a__hub1]]
} -result {{{R0 a__hub1 t sky130_fd_pr__res_generic_m4 w=0.4 l=0.4}} 0.500}

test reduce-pin-names {pins and named nets keep their names} -body {
    set text [reduce ".subckt core in gate2 vss
X1 in__t1 gate2 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
X2 gate2__t1 vss vss sky130_fd_pr__res_high_po w=4 l=11.1
Rw1 in in__t1 1
Rw2 gate2 gate2__t1 1
.ends" $workdir]
    lindex [split $text "\n"] 1
} -result {.subckt core in gate2 vss}

# FAILURES
test reduce-garbled-value {a garbled resistor value fails} -body {
    reduce ".subckt core a vss\nRw1 a vss lots\n.ends" $workdir
} -returnCodes error -match glob -result {*cannot read 'lots'*}

test reduce-negative {a negative resistor fails} -body {
    reduce ".subckt core a vss\nRw1 a vss -1\n.ends" $workdir
} -returnCodes error -match glob -result {*non-positive*}

test reduce-no-subcircuit {a netlist without a subcircuit fails} -body {
    reduce "Rw1 a vss 1" $workdir
} -returnCodes error -match glob -result {*no subcircuit*}

test reduce-no-width {a finger without a width fails} -body {
    reduce ".subckt core a g b vss\nX1 a g b vss sky130_fd_pr__nfet_01v8 l=0.15\n.ends" $workdir
} -returnCodes error -match glob -result {*has no w*}

test reduce-unparsed {a line of another kind fails} -body {
    reduce ".subckt core a vss\nL1 a vss 1n\n.ends" $workdir
} -returnCodes error -match glob -result {*unparsed line*}

test reduce-raw-garbled {an operating point that cannot be read fails} -body {
    set path [makeFile "Variables:\n\t0\tv(a)\tvoltage\nValues:\n 0\tnothing\n" garbled.raw]
    read_operating_point $path
} -returnCodes error -match glob -result {*unparsed value*}

cleanupTests
