package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout merge_fingers.tcl]

# FINGERS
test merge-swapped {two fingers with drain and source swapped become one with both sides summed} -body {
    merge "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.6 ps=4.6 w=2 l=0.15
X2 b g a vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.1 as=0.2 ps=2.2 w=2 l=0.15"
} -result {X1 a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.5 as=0.7 pd=4.5 ps=5.7}
test merge-apart {fingers on other gates, lengths or widths stay apart} -body {
    llength [split [merge "X1 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 a h b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
X4 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X5 a g b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15"] "\n"]
} -result 5
test merge-low-threshold {low-threshold fingers stay one device each, as the schematic describes M2} -body {
    merge "X1 a g vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 as=1.6 pd=5.3 ps=5.6 w=5 l=0.25
X2 a g vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 as=1.6 pd=5.3 ps=5.6 w=5 l=0.25"
} -result {X1 a g vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 as=1.6 pd=5.3 ps=5.6 w=5 l=0.25
X2 a g vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 as=1.6 pd=5.3 ps=5.6 w=5 l=0.25}
test merge-continued {a continuation line is read with its device} -body {
    merge "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3
+ as=0.3 ps=2.3 w=2 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.15"
} -result {X1 a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=0.6 pd=4.6 ps=4.6}
test merge-others {resistors, capacitors and other lines are copied in place} -body {
    merge ".subckt core a b vss
X1 a b vss sky130_fd_pr__res_high_po w=4 l=11.1
X2 a b vss sky130_fd_pr__res_high_po w=4 l=11.1
C1 a vss 1.5f
.ends"
} -result {.subckt core a b vss
X1 a b vss sky130_fd_pr__res_high_po w=4 l=11.1
X2 a b vss sky130_fd_pr__res_high_po w=4 l=11.1
C1 a vss 1.5f
.ends}
test merge-suffix {areas with a unit suffix are read} -body {
    merge "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=300m as=0 pd=0 ps=0 w=2 l=0.15"
} -result {X1 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0 pd=0 ps=0}
test merge-garbled {a garbled area fails} -body {
    merge "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=lots w=2 l=0.15"
} -returnCodes error -match glob -result {*cannot read 'lots'*}
test merge-no-width {a finger without a width fails} -body {
    merge "X1 a g b vss sky130_fd_pr__nfet_01v8 l=0.15"
} -returnCodes error -match glob -result {*has no w*}

cleanupTests
