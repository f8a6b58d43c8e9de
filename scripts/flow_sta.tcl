# OpenSTA on the flow's final netlist and parasitics at one corner, named by the environment.

foreach name {FLOW_LIBERTY FLOW_NETLIST FLOW_SPEF FLOW_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts "error: $name does not name a readable file"
        exit 1
    }
}

set sta_recovery_removal_checks_enabled 1
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design cal_logic
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# ANNOTATION
# Drivers left without parasitics are counted only where their net reaches a load, since the
# netlist keeps unused outputs (a half adder's sum, tie cells, the tree's dummy loads).
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
if {![regexp {Found (\d+) unannotated drivers} $annotation -> listed]} {
    puts "error: no count of unannotated drivers"
    exit 1
}
set loaded 0
set names 0
foreach line [split $annotation \n] {
    if {![regexp {^\s+(\S+)\s*$} $line -> name]} continue
    incr names
    set net [[get_pins $name] net]
    if {$net ne "NULL" && [llength [get_pins -of_objects $net]] > 1} { incr loaded }
}
if {$names != $listed} {
    puts "error: $listed unannotated drivers counted, $names listed"
    exit 1
}
puts "unannotated loaded drivers $loaded"

# CHECKS
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit
