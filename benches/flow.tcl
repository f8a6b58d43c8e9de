source [file join [file dirname [info script]] .. scripts flow_reports.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $::env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build flow]
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} { error "$name is not set" }
}

# FLOW
file mkdir $work
set log [file join $work flow.log]
if {[catch {exec sh [file join $root flow run.sh] $work >& $log}]} {
    error "the OpenROAD flow failed, see $log"
}
set base [file join $work results sky130hd cal_logic base]
set logs [file join $work logs sky130hd cal_logic base]

# ROUTING
set route [flow_reports::route_violations [flow_reports::read_text [file join $logs 5_2_route.json]]]

# TIMING
# One OpenSTA session for each corner, with the committed SDC and its derate.
set config [flow_reports::read_text [file join $root flow config.mk]]
set slacks [dict create]
foreach corner {slow fast} {
    set ::env(FLOW_LIBERTY) [flow_reports::corner_library $config $corner $::env(PDK_ROOT)]
    set ::env(FLOW_NETLIST) [file join $base 6_final.v]
    set ::env(FLOW_SPEF) [file join $base 6_final.spef]
    set ::env(FLOW_SDC) [file join $root flow cal_logic.sdc]
    set report [file join $work sta_$corner.log]
    if {[catch {exec sta -no_init -no_splash -exit [file join $root scripts flow_sta.tcl] >& $report}]} {
        error "OpenSTA failed at the $corner corner, see $report"
    }
    dict set slacks $corner [flow_reports::worst_slacks [flow_reports::read_text $report]]
}

# FIGURES
puts "drc_violations = [dict get $route drc]"
puts "antenna_violations = [dict get $route antenna]"
puts "violations = [expr {[dict get $route drc] + [dict get $route antenna]}]"
foreach corner {slow fast} {
    puts [format "setup_%s_ns = %.4f" $corner [dict get $slacks $corner setup]]
    puts [format "hold_%s_ns = %.4f" $corner [dict get $slacks $corner hold]]
    puts [format "slack_%s_ns = %.4f" $corner [flow_reports::worst [dict get $slacks $corner]]]
}
