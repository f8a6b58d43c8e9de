package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases flow]
source [file join $root scripts flow_reports.tcl]

proc case {name} {
    global cases
    return [flow_reports::read_text [file join $cases $name]]
}

# FILES
test read-1 {a missing report is refused} -body {
    flow_reports::read_text [file join $cases absent.log]
} -returnCodes error -match glob -result {cannot read*absent.log}

test read-2 {an empty report is refused} -setup {
    set empty [makeFile "" empty.log]
} -body {
    flow_reports::read_text $empty
} -returnCodes error -match glob -result {*is empty} -cleanup {
    removeFile empty.log
}

# CORNER LIBRARIES
test library-1 {each corner's Liberty file comes from the configuration} -body {
    set config [case config.mk]
    list [flow_reports::corner_library $config slow /pdk] [flow_reports::corner_library $config fast /pdk]
} -result {/pdk/lib/slow.lib /pdk/lib/fast.lib}

test library-2 {a corner missing from the configuration is refused} -body {
    flow_reports::corner_library [case config.mk] typical /pdk
} -returnCodes error -match glob -result {expected one TYPICAL_LIB_FILES line*}

test library-3 {the project's flow names both corners} -body {
    set config [flow_reports::read_text [file join $root flow config.mk]]
    list [file tail [flow_reports::corner_library $config slow /pdk]] [file tail [flow_reports::corner_library $config fast /pdk]]
} -match glob -result {sky130_fd_sc_hd__ss_*.lib sky130_fd_sc_hd__ff_*.lib}

# ROUTING
test route-1 {violations left after the last antenna check are read} -body {
    flow_reports::route_violations [case route_metrics.json]
} -result {drc 2 antenna 1}

test route-2 {a garbled count is refused} -body {
    flow_reports::route_violations [case route_garbled.json]
} -returnCodes error -result {detailedroute__route__drc_errors is '"N/A"', not a count}

test route-3 {metrics without the antenna count are refused} -body {
    flow_reports::route_violations "{\"detailedroute__route__drc_errors\": 0}"
} -returnCodes error -result {no detailedroute__antenna__violating__nets in the routing metrics}

# TIMING
test slack-1 {setup and hold slack are read from an OpenSTA report} -body {
    flow_reports::worst_slacks [case sta_slow.log]
} -result {setup 4.7480 hold 0.8527}

test slack-2 {a slack that is not a number is refused} -body {
    flow_reports::worst_slacks [case sta_garbled.log]
} -returnCodes error -result {worst hold slack is '-nan', not a number}

test slack-3 {a warning from OpenSTA fails the report} -body {
    flow_reports::worst_slacks "Warning: There are 2 unconstrained endpoints.\n[case sta_slow.log]"
} -returnCodes error -match glob -result {OpenSTA reported 'Warning: There are 2 unconstrained endpoints.'}

test slack-4 {a loaded driver without parasitics fails the report} -body {
    flow_reports::worst_slacks [string map {{unannotated loaded drivers 0} {unannotated loaded drivers 3}} [case sta_slow.log]]
} -returnCodes error -match glob -result {3 unannotated loaded drivers*}

test slack-5 {a report without the hold slack is refused} -body {
    flow_reports::worst_slacks [regsub -line {^worst slack min .*$} [case sta_slow.log] ""]
} -returnCodes error -result {expected one 'worst slack min' line in the OpenSTA output}

test slack-6 {a report without the annotation count is refused} -body {
    flow_reports::worst_slacks "worst slack max 1.0\nworst slack min 1.0\n"
} -returnCodes error -match glob -result {no count of partially unannotated drivers*}

test worst-1 {the worse of setup and hold counts, hold lower} -body {
    flow_reports::worst {setup 4.75 hold 0.85}
} -result 0.85

test worst-2 {the worse of setup and hold counts, setup lower} -body {
    flow_reports::worst {setup -0.3 hold 0.85}
} -result -0.3

cleanupTests
exit [expr {$::tcltest::numTests(Failed) > 0}]
