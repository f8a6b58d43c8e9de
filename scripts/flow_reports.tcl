# Figures from the OpenROAD flow's reports and from OpenSTA on its final netlist.

namespace eval flow_reports {}

proc flow_reports::read_text {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} { error "$path is empty" }
    return $text
}

# CORNER LIBRARIES
# The Liberty file of each corner, from the flow's configuration, with $(PDK_ROOT) expanded.
proc flow_reports::corner_library {config corner pdk_root} {
    set key [string toupper $corner]_LIB_FILES
    set lines [regexp -all -inline -line "^\\s*export\\s+$key\\s*\\??=\\s*(\\S+)\\s*\$" $config]
    if {[llength $lines] != 2} { error "expected one $key line with one file in the flow's configuration" }
    return [string map [list {$(PDK_ROOT)} $pdk_root] [lindex $lines 1]]
}

# ROUTING
# Metrics of the detailed routing step. A key that is written twice keeps its last value, which is
# the check after the last antenna repair. Antenna violations count violating nets.
proc flow_reports::route_violations {metrics} {
    set counts [dict create]
    foreach {name key} {
        drc detailedroute__route__drc_errors
        antenna detailedroute__antenna__violating__nets
    } {
        set found [regexp -all -inline "\"$key\"\\s*:\\s*(\[^,\}\\s\]+)" $metrics]
        if {![llength $found]} { error "no $key in the routing metrics" }
        set value [lindex $found end]
        if {![string is integer -strict $value] || $value < 0} {
            error "$key is '$value', not a count"
        }
        dict set counts $name $value
    }
    return $counts
}

# TIMING
# Worst setup and hold slack from report_worst_slack, recovery and removal included. Any warning
# or error, an unannotated driver or a missing report fails, so a broken run never reads as met.
proc flow_reports::worst_slacks {output} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(warning|error)\y} $line]} {
            error "OpenSTA reported '[string trim $line]'"
        }
    }
    foreach {kind pattern} {
        {partially unannotated} {Found (\d+) partially unannotated drivers}
        {unannotated loaded} {^unannotated loaded drivers (\d+)\s*$}
    } {
        if {![regexp -line $pattern $output -> count]} {
            error "no count of $kind drivers in the OpenSTA output"
        }
        if {$count > 0} { error "$count $kind drivers: the parasitics were not read in full" }
    }
    set slacks [dict create]
    foreach {name delay} {setup max hold min} {
        set found [regexp -all -inline -line "^worst slack $delay (\\S+)\\s*\$" $output]
        if {[llength $found] != 2} { error "expected one 'worst slack $delay' line in the OpenSTA output" }
        set value [lindex $found 1]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "worst $name slack is '$value', not a number"
        }
        dict set slacks $name $value
    }
    return $slacks
}

proc flow_reports::worst {slacks} {
    return [expr {min([dict get $slacks setup], [dict get $slacks hold])}]
}
