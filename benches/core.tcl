source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. layout reduce_extraction.tcl]

set vdd [spice::env vdd]
set schematic [file normalize [file join [file dirname [info script]] .. circuits lna_core.spice]]

# BENCH NETLIST
# lna_core alone under replica bias, driven from the pad through the 1 uF block, with 200 fF loads.
# The core draws its supply through vmeter, so that the replicas' own currents stay out of it.
set circuit [string map [list @vdd@ $vdd] {
* SUPPLY
vdd vdd 0 dc @vdd@
vmeter vdd core_vdd dc 0

* SOURCE, BLOCK AND PAD
vsrc emf 0 dc 0 ac 1
rsrc emf port 50
cblock port in 1u
cpad in 0 0.4p

* CG BIAS
* One finger of M1 on 36 times Rin carries M1's current over 36, so vbcg holds about 2 mA in M1.
icg vdd vbcg 55.6u
xcg_replica vbcg vbcg cg_source 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcg_r1 cg_source cg_1 0 sky130_fd_pr__res_high_po w=4 l=11.1
xcg_r2 cg_1 cg_2 0 sky130_fd_pr__res_high_po w=4 l=11.1
xcg_r3 cg_2 cg_3 0 sky130_fd_pr__res_high_po w=4 l=11.1
xcg_r4 cg_3 cg_4 0 sky130_fd_pr__res_high_po w=4 l=11.1
xcg_r5 cg_4 cg_5 0 sky130_fd_pr__res_high_po w=4 l=11.1
xcg_r6 cg_5 cg_6 0 sky130_fd_pr__res_high_po w=4 l=11.1
xcg_r7 cg_6 cg_7 0 sky130_fd_pr__res_high_po w=4 l=11.1
xcg_r8 cg_7 cg_8 0 sky130_fd_pr__res_high_po w=4 l=11.1
xcg_r9 cg_8 0 0 sky130_fd_pr__res_high_po w=4 l=11.1

* CS BIAS
* One finger of M2 at M2's current over 144, about 7.2 mA in M2.
ics vdd vbcs dc 50u
xcs_replica vbcs vbcs 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=1.8125 as=1.8125 pd=13.08 ps=13.08

* CASCODE BIAS
* One finger of M3 over a widened M2 finger, both at the core's current density.
icas vdd vbcas 90u
xcas_replica vbcas vbcas cas_source 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas_foot cas_source cas_source 0 0 sky130_fd_pr__nfet_01v8_lvt w=11.25 l=0.25 ad=3.2625 as=3.2625 pd=23.08 ps=23.08

* DEVICE UNDER TEST
* hold is high, as in normal operation after calibration.
xcore in outp outn tap_drain tap_source vbcg vbcs vbcas core_vdd core_vdd 0 lna_core
cloadp outp 0 200f
cloadn outn 0 200f
}]

# M2's current is the core's supply current with the CS replica on, less the same with vbcs at
# 0 V, where the diode-connected replica holds vbcs at ground once its feed is off.
proc control {with_gain} {
    set text ".control\nset num_threads=1\nop\n"
    append text "print i(vmeter) v(outn) v(vbcs)\nlet supply_on = i(vmeter)\n"
    append text "echo \"supply_on = \$&supply_on\"\necho \"outn_dc = \$&v(outn)\"\n"
    if {$with_gain} {
        append text "ac lin 1 400meg 400meg\n"
        append text "let gain_db = 20 * log10(mag(v(outp) - v(outn)) / mag(v(in)))\n"
        append text "echo \"gain_db = \$&gain_db\"\n"
        append text "noise v(outp,outn) vsrc lin 1 800meg 800meg\nsetplot noise1\n"
        append text "let input_noise = inoise_spectrum\necho \"input_noise = \$&input_noise\"\n"
    }
    append text "alter ics dc=0\nop\n"
    append text "echo \"supply_off = \$&i(vmeter)\"\necho \"vbcs_off = \$&v(vbcs)\"\n"
    append text ".endc\n"
    return $text
}

proc run {name title netlist with_gain} {
    global circuit
    set text "* $title\n.include \"[spice::env header]\"\n.include \"$netlist\"\n$circuit\n[control $with_gain].end\n"
    set values [spice::values [spice::run $name $text]]
    if {abs([spice::value $values vbcs_off]) > 1e-3} {
        error "$name: vbcs stayed at [spice::value $values vbcs_off] V with the replica off"
    }
    dict set values m2_current [expr {[spice::value $values supply_on] - [spice::value $values supply_off]}]
    return $values
}

# RUNS
# The whole-circuit benches simulate layout/reduce_extraction.tcl's reduction of this extraction, so
# the same deck also runs on a reduction made here from it.
set drawn [run core_extracted "core bench on the extraction" [spice::env netlist] 1]
set reference [run core_schematic "core bench on the schematic" $schematic 0]
set handle [open [spice::env netlist]]
set extraction [read $handle]
close $handle
set reduced [file join [spice::workdir] lna_core_reduced.spice]
set handle [open $reduced w]
puts -nonewline $handle [reduce $extraction [file join [spice::workdir] reduction]]
close $handle
set lumped [run core_reduced "core bench on the reduced extraction" $reduced 1]

# FIGURES
set extracted_current [dict get $drawn m2_current]
set schematic_current [dict get $reference m2_current]
spice::print gain_db [spice::value $drawn gain_db]
spice::print outn_dc_v [spice::value $drawn outn_dc]
spice::print outn_dc_schematic_v [spice::value $reference outn_dc]
spice::print m2_current_ma [expr {1e3 * $extracted_current}]
spice::print m2_current_schematic_ma [expr {1e3 * $schematic_current}]
spice::print m2_current_error_pct [expr {100.0 * abs($extracted_current / $schematic_current - 1.0)}]
spice::print reduction_gain_error_db [expr {abs([spice::value $lumped gain_db] - [spice::value $drawn gain_db])}]
spice::print reduction_current_error_pct [expr {100.0 * abs([dict get $lumped m2_current] / $extracted_current - 1.0)}]
spice::print reduction_noise_error_db [expr {abs(20.0 * log10([spice::value $lumped input_noise] / [spice::value $drawn input_noise]))}]
