# Usage: tclsh layout/reduce_extraction.tcl EXTRACTED REDUCED WORKDIR

# The whole-circuit benches ran about fifty times slower on the full resistance extraction, whose
# node elimination leaves dense networks of tens of thousands of resistors. This reduction writes
# the fingers of each transistor back as one device and joins the terminals of each device group at
# one hub for each terminal. The wiring between hubs and pins is replaced by its exact equivalent
# network, the Kron reduction of the extracted resistors onto the hubs, so the resistance from every
# joined terminal to the pins and to the other devices stays as extracted. Each wiring capacitor end
# moves to the hub whose voltage its node follows most closely. ngspice solves the networks.
#
# The kit's corner shift of the threshold is a function of the instance's w, which for an nf device
# is its total width, so M2's low-threshold fingers are written as one finger with m for their count.
# The kit's mult parameter, set to the same count, scales each draw of mismatch by one over its root,
# as the mean of that many fingers' independent draws would be. On the core bench this gave the
# 144 separate fingers' supply current, gain and noise within 1e-6, and it takes 143 device
# evaluations off every time point.

# NETLIST READING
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
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[regexp -nocase {^([-+0-9.e]+)(t|g|meg|k|m|u|n|p|f|a)?$} $text -> value suffix]
            && [string is double -strict $value]} {
        if {$suffix eq ""} { return $value }
        return [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    error "cannot read '$text' as a number"
}

# A net's pieces are named NET__PIECE.
proc net_of {node} {
    set index [string first __ $node]
    if {$index < 0} { return $node }
    return [string range $node 0 [expr {$index - 1}]]
}

proc terminal_roles {model count} {
    if {[string match *fet* $model]} {
        if {$count != 4} { error "$model has $count terminals, not 4" }
        return {d g s b}
    }
    if {[string match *res* $model] && $count == 3} { return {a b substrate} }
    set roles {}
    for {set index 0} {$index < $count} {incr index} { lappend roles t$index }
    return $roles
}

# The one subcircuit of the text: its header line, devices, wiring resistors and wiring capacitors.
# An element with a kit model (a metal resistor) is a device.
proc read_extraction {text} {
    set text [regsub -all {\n\+} $text " "]
    set netlist [dict create header "" devices {} resistors {} capacitors {}]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        set first [string tolower [lindex $words 0]]
        if {[string index $first 0] eq "*"} continue
        switch -glob -- $first {
            .subckt {
                if {[dict get $netlist header] ne ""} { error "more than one subcircuit in the extraction" }
                dict set netlist header $line
            }
            .ends { }
            x* - r* - c* {
                set position [lsearch -glob $words sky130_*]
                if {$position < 0 && ![string match x* $first]} {
                    if {[llength $words] != 4} { error "unparsed element line: $line" }
                    set value [number [lindex $words 3]]
                    if {$value <= 0} { error "non-positive element value: $line" }
                    set kind [expr {[string match r* $first] ? "resistors" : "capacitors"}]
                    dict lappend netlist $kind [list [lindex $words 1] [lindex $words 2] $value]
                    continue
                }
                if {$position < 3} { error "unparsed device line: $line" }
                set nodes [lrange $words 1 [expr {$position - 1}]]
                set model [lindex $words $position]
                dict lappend netlist devices [dict create name [lindex $words 0] nodes $nodes model $model \
                    roles [terminal_roles $model [llength $nodes]] words [lrange $words [expr {$position + 1}] end]]
            }
            default { error "unparsed line: $line" }
        }
    }
    if {[dict get $netlist header] eq ""} { error "no subcircuit in the extraction" }
    return $netlist
}

# DEVICE GROUPS
# Transistor fingers that share all four nets, the model, the length and the finger width form one
# group, which is written as one device unless its model is kept separate. Every other device is
# a group of its own. Drain and source are ordered by net name, since Magic writes either first.
proc device_groups {devices} {
    set groups [dict create]
    set index 0
    foreach device $devices {
        dict with device {
            if {[string match *fet* $model]} {
                set values [parameters $words]
                foreach key {w l} {
                    if {![dict exists $values $key]} { error "$name has no $key" }
                }
                lassign $nodes drain gate source body
                set swapped [expr {[string compare [net_of $drain] [net_of $source]] > 0}]
                set key [list $model [net_of [lindex $nodes [expr {$swapped ? 2 : 0}]]] [net_of $gate] \
                    [net_of [lindex $nodes [expr {$swapped ? 0 : 2}]]] [net_of $body] \
                    [dict get $values l] [dict get $values w]]
            } else {
                set key [list $name]
                set swapped 0
            }
        }
        dict lappend groups $key [list $index $swapped]
        incr index
    }
    return $groups
}

# The hub of each device terminal, as a key. A swapped finger's drain joins the group's source hub.
# The substrate terminals of all resistors of one model, which carry no current, share one hub.
proc terminal_hubs {devices groups} {
    set hubs [dict create]
    set group_index 0
    dict for {key members} $groups {
        foreach member $members {
            lassign $member index swapped
            set device [lindex $devices $index]
            foreach node [dict get $device nodes] role [dict get $device roles] {
                if {$swapped && $role in {d s}} { set role [expr {$role eq "d" ? "s" : "d"}] }
                if {$role eq "substrate"} {
                    set hub [list substrate [dict get $device model]]
                } else {
                    set hub [list group $group_index $role]
                }
                dict set hubs [list $index $role] [list $hub $node]
            }
        }
        incr group_index
    }
    return $hubs
}

# UNION OF NODES
proc find {parentsVar node} {
    upvar $parentsVar parents
    set root $node
    while {[dict exists $parents $root] && [dict get $parents $root] ne $root} {
        set root [dict get $parents $root]
    }
    while {$node ne $root} {
        set next [dict get $parents $node]
        dict set parents $node $root
        set node $next
    }
    return $root
}

proc join_nodes {parentsVar a b} {
    upvar $parentsVar parents
    foreach node [list $a $b] {
        if {![dict exists $parents $node]} { dict set parents $node $node }
    }
    set ra [find parents $a]
    set rb [find parents $b]
    if {$ra ne $rb} { dict set parents $ra $rb }
}

# HUBS
# Nodes of one hub are joined, and so are hubs that meet at a node. Every bare node (a pin, or a net
# that the extraction names) is a hub too, so the pins and the nets that benches probe keep their
# names. A hub takes the name of its bare node, or else NET__hubN. Returns the hub of every hub node.
proc hub_names {terminals bare} {
    set hub_nodes [dict create]
    dict for {terminal entry} $terminals {
        lassign $entry hub node
        dict lappend hub_nodes $hub $node
    }
    foreach node $bare { dict lappend hub_nodes [list bare $node] $node }

    set parents [dict create]
    set owner [dict create]
    dict for {hub nodes} $hub_nodes {
        join_nodes parents $hub $hub
        foreach node $nodes {
            if {[dict exists $owner $node]} { join_nodes parents $hub [dict get $owner $node] }
            dict set owner $node $hub
        }
    }
    set classes [dict create]
    dict for {hub nodes} $hub_nodes {
        foreach node $nodes { dict set classes [find parents $hub] $node 1 }
    }

    set hub_of [dict create]
    set counts [dict create]
    foreach class [lsort [dict keys $classes]] {
        set nodes [lsort [dict keys [dict get $classes $class]]]
        set named [lsearch -all -inline -not -glob $nodes *__*]
        if {[llength $named] > 1} { error "pins or named nets [join $named {, }] meet at one hub" }
        if {[llength $named]} {
            set name [lindex $named 0]
        } else {
            set net [net_of [lindex $nodes 0]]
            dict incr counts $net
            set name ${net}__hub[dict get $counts $net]
        }
        foreach node $nodes { dict set hub_of $node $name }
    }
    return $hub_of
}

# A node's hub, or the node itself where it belongs to none
proc mapped {hub_of node} {
    if {[dict exists $hub_of $node]} { return [dict get $hub_of $node] }
    return $node
}

# PIECES OF WIRING
# Each piece joined by resistors, with its hubs (a piece without one keeps its first node as a hub)
# and its other nodes, which the reduction removes.
proc wiring_pieces {resistors capacitors hub_of} {
    set parents [dict create]
    foreach node [dict values $hub_of] { join_nodes parents $node $node }
    foreach resistor $resistors {
        join_nodes parents [mapped $hub_of [lindex $resistor 0]] \
            [mapped $hub_of [lindex $resistor 1]]
    }
    foreach capacitor $capacitors {
        foreach node [lrange $capacitor 0 1] {
            set node [mapped $hub_of $node]
            join_nodes parents $node $node
        }
    }
    set hub_set [dict create]
    foreach hub [dict values $hub_of] { dict set hub_set $hub 1 }
    set pieces [dict create]
    foreach node [lsort [dict keys $parents]] {
        set root [find parents $node]
        if {![dict exists $pieces $root]} { dict set pieces $root [dict create hubs {} inner {}] }
        dict with pieces $root {
            if {[dict exists $hub_set $node]} { lappend hubs $node } else { lappend inner $node }
        }
    }
    dict for {root piece} $pieces {
        if {![llength [dict get $piece hubs]]} {
            set inner [dict get $piece inner]
            dict set pieces $root hubs [lrange $inner 0 0]
            dict set pieces $root inner [lrange $inner 1 end]
        }
    }
    return [dict values $pieces]
}

# NETWORK SOLUTION
# One operating point for each hub position: the hub at that position in every piece is held at 1 V
# and every other hub at 0 V. The current into the wiring from each hub source gives one column of the
# reduced conductance matrix, and the voltage of each inner node its weight for that hub.
proc solve_pieces {resistors hub_of pieces workdir} {
    file mkdir $workdir
    set deck "* wiring between hubs\n"
    set count 0
    foreach resistor $resistors {
        lassign $resistor a b value
        set a [mapped $hub_of $a]
        set b [mapped $hub_of $b]
        if {$a ne $b} { append deck "r[incr count] $a $b $value\n" }
    }
    set sources [dict create]
    set positions 0
    foreach piece $pieces {
        set hubs [dict get $piece hubs]
        if {[llength $hubs] < 2} continue
        set positions [expr {max($positions, [llength $hubs])}]
        set position 0
        foreach hub $hubs {
            set source vh[dict size $sources]
            dict set sources $source [list $hub $position]
            append deck "$source $hub 0 dc 0\n"
            incr position
        }
    }
    if {!$positions} { return [dict create] }
    append deck ".control\nset filetype=ascii\n"
    for {set position 0} {$position < $positions} {incr position} {
        set raised [dict keys [dict filter $sources script {source entry} {expr {[lindex $entry 1] == $position}}]]
        foreach source $raised { append deck "alter $source dc=1\n" }
        append deck "op\nwrite [file join $workdir op$position.raw]\n"
        foreach source $raised { append deck "alter $source dc=0\n" }
    }
    append deck ".endc\n.end\n"

    set path [file join $workdir network.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    if {[catch {exec ngspice -b $path >& [file join $workdir network.log]}]} {
        error "ngspice failed on the wiring network, see [file join $workdir network.log]"
    }
    set solutions {}
    for {set position 0} {$position < $positions} {incr position} {
        lappend solutions [read_operating_point [file join $workdir op$position.raw]]
    }
    return [dict create sources $sources solutions $solutions]
}

# Node voltages and source currents of an ASCII raw file of one operating point, by lower-case name.
proc read_operating_point {path} {
    if {![file readable $path]} { error "no operating point in $path" }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set names {}
    set values {}
    set section header
    foreach line $lines {
        switch -- $section {
            header {
                if {[string match Variables:* $line]} { set section variables }
            }
            variables {
                if {[string match Values:* $line]} {
                    set section values
                } elseif {[regexp {^\s*\d+\s+(\S+)\s+(voltage|current)\s*$} $line -> name]} {
                    lappend names [string tolower $name]
                } else {
                    error "unparsed variable in $path: $line"
                }
            }
            values {
                set words [regexp -all -inline {\S+} $line]
                if {![llength $words]} break
                set value [lindex $words end]
                if {![string is double -strict $value]} { error "unparsed value in $path: $line" }
                lappend values $value
            }
        }
    }
    if {![llength $names] || [llength $names] != [llength $values]} {
        error "$path holds [llength $names] names and [llength $values] values"
    }
    set result [dict create]
    foreach name $names value $values { dict set result $name $value }
    return $result
}

proc solved {solution name} {
    set key [string tolower $name]
    if {![dict exists $solution $key]} { error "the network solution has no $name" }
    return [dict get $solution $key]
}

# REDUCTION
proc reduce {text workdir {separate {sky130_fd_pr__nfet_01v8_lvt}}} {
    set netlist [read_extraction $text]
    set devices [dict get $netlist devices]
    set resistors [dict get $netlist resistors]
    set capacitors [dict get $netlist capacitors]
    set groups [device_groups $devices]
    set terminals [terminal_hubs $devices $groups]

    set ports [lrange [regexp -all -inline {\S+} [dict get $netlist header]] 2 end]
    set bare [dict create]
    foreach port $ports { dict set bare $port 1 }
    foreach element [concat $resistors $capacitors] {
        foreach node [lrange $element 0 1] {
            if {[net_of $node] eq $node} { dict set bare $node 1 }
        }
    }
    foreach device $devices {
        foreach node [dict get $device nodes] {
            if {[net_of $node] eq $node} { dict set bare $node 1 }
        }
    }
    set hub_of [hub_names $terminals [dict keys $bare]]
    set pieces [wiring_pieces $resistors $capacitors $hub_of]
    set network [solve_pieces $resistors $hub_of $pieces $workdir]

    # Conductances between the hubs of each piece, and the hub that each inner node follows
    set conductances [dict create]
    set target [dict create]
    foreach piece $pieces {
        set hubs [dict get $piece hubs]
        foreach hub $hubs { dict set target $hub $hub }
        if {[llength $hubs] < 2} {
            foreach node [dict get $piece inner] { dict set target $node [lindex $hubs 0] }
            continue
        }
        set solutions [dict get $network solutions]
        set scale 0.0
        foreach hub $hubs position [lsearch -all $hubs *] {
            set source [hub_source $network $hub]
            set scale [expr {max($scale, abs([solved [lindex $solutions $position] i($source)]))}]
        }
        foreach first $hubs i [lsearch -all $hubs *] {
            foreach second [lrange $hubs [expr {$i + 1}] end] j [lrange [lsearch -all $hubs *] [expr {$i + 1}] end] {
                set forward [solved [lindex $solutions $j] i([hub_source $network $first])]
                set backward [solved [lindex $solutions $i] i([hub_source $network $second])]
                if {abs($forward - $backward) > 1e-6 * $scale} {
                    error "the network between $first and $second is not reciprocal ($forward, $backward)"
                }
                set conductance [expr {($forward + $backward) / 2.0}]
                if {$conductance < -1e-9 * $scale} {
                    error "negative conductance $conductance S between $first and $second"
                }
                if {$conductance > 1e-12 * $scale} {
                    dict set conductances [list $first $second] $conductance
                }
            }
        }
        foreach node [dict get $piece inner] {
            set best ""
            foreach hub $hubs solution $solutions {
                set weight [solved $solution v($node)]
                if {$best eq "" || $weight > $largest} {
                    set best $hub
                    set largest $weight
                }
            }
            dict set target $node $best
        }
    }

    # Wiring capacitors between the hubs that their ends follow
    set joined [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        set a [dict get $target [mapped $hub_of $a]]
        set b [dict get $target [mapped $hub_of $b]]
        if {$a eq $b} continue
        set pair [lsort [list $a $b]]
        dict set joined $pair [expr {([dict exists $joined $pair] ? [dict get $joined $pair] : 0.0) + $value}]
    }

    # OUTPUT
    set lines [list "* Extracted by Magic with wiring resistance, reduced by layout/reduce_extraction.tcl" \
        [dict get $netlist header]]
    dict for {key members} $groups {
        set first [lindex $devices [lindex $members 0 0]]
        set model [dict get $first model]
        if {![string match *fet* $model]} {
            foreach member $members {
                set device [lindex $devices [lindex $member 0]]
                set nodes {}
                foreach node [dict get $device nodes] { lappend nodes [dict get $hub_of $node] }
                lappend lines [join [list [dict get $device name] {*}$nodes $model {*}[dict get $device words]]]
            }
            continue
        }
        set sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
        foreach member $members {
            lassign $member index swapped
            set values [parameters [dict get [lindex $devices $index] words]]
            foreach {side other} {ad as as ad pd ps ps pd} {
                if {[dict exists $values $side]} {
                    set field [expr {$swapped ? $other : $side}]
                    dict set sums $field [expr {[dict get $sums $field] + [number [dict get $values $side]]}]
                }
            }
        }
        lassign [lindex $members 0] index swapped
        lassign [dict get $first nodes] drain gate source body
        if {$swapped} { lassign [list $source $drain] drain source }
        set values [parameters [dict get $first words]]
        set count [llength $members]
        set nodes [list [dict get $hub_of $drain] [dict get $hub_of $gate] [dict get $hub_of $source] [dict get $hub_of $body]]
        if {$model in $separate} {
            lappend lines [format "%s %s %s %s %s %s w=%s l=%s ad=%.6g as=%.6g pd=%.6g ps=%.6g mult=%d m=%d" \
                [dict get $first name] {*}$nodes $model [dict get $values w] [dict get $values l] \
                [expr {[dict get $sums ad] / $count}] [expr {[dict get $sums as] / $count}] \
                [expr {[dict get $sums pd] / $count}] [expr {[dict get $sums ps] / $count}] $count $count]
        } else {
            lappend lines [format "%s %s %s %s %s %s w=%.6g l=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
                [dict get $first name] {*}$nodes $model [expr {[number [dict get $values w]] * $count}] \
                [dict get $values l] $count [dict get $sums ad] [dict get $sums as] [dict get $sums pd] [dict get $sums ps]]
        }
    }
    set index 0
    dict for {pair conductance} $conductances {
        lappend lines [format "Rh%d %s %s %.9g" [incr index] {*}$pair [expr {1.0 / $conductance}]]
    }
    set index 0
    dict for {pair value} $joined {
        lappend lines [format "Ch%d %s %s %.6g" [incr index] {*}$pair $value]
    }
    lappend lines ".ends"
    return [join $lines "\n"]\n
}

proc hub_source {network hub} {
    dict for {source entry} [dict get $network sources] {
        if {[lindex $entry 0] eq $hub} { return $source }
    }
    error "no source on hub $hub"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv source target workdir
    set handle [open $source]
    set text [read $handle]
    close $handle
    set reduced [reduce $text $workdir]
    set handle [open $target w]
    puts -nonewline $handle $reduced
    close $handle
}
