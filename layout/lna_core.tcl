set root [file normalize [file join [file dirname [info script]] ..]]
set output [file join $root build layout]
file mkdir $output

# SIZES
set cg_width 3.0            ;# one finger of M1
set cg_length 0.15
set cg_fingers 36
set cs_width 6.25           ;# one finger of M2, drawn as two halves, 900 um in all
set cs_length 0.25
set cs_half_fingers 72
set cs_source_columns 2     ;# diffusion contact columns in each source strip of M2
set cascode_width 5.0       ;# one finger of M3, drawn as two halves
set cascode_length 0.15
set cascode_half_fingers 40
set bypass_width 5.0
set bypass_fingers 4
set dummy_width 10.0
set driver_n_width 0.84
set driver_p_width 1.68
set unit_width 4.0          ;# the one res_high_po unit of Rcg, Rin and Rcs
set unit_length 11.1
set unit_pitch 4.48
set hold_segments 80        ;# 80 x 75 um in series stands for 10 x 600 um
set hold_length 75
set hold_pitch 0.83
set coupling_side 35        ;# each of the four Cc units
set balance_length 8.5      ;# 0.35 um poly near 8 kohm, outp's supply balance

# FLOORPLAN
set resistor_y 0.0
set upper_row_y -15.0       ;# M1 and the cascode halves
set lower_row_y -25.0       ;# CS halves
set half_x 29.7             ;# centre of each CS and cascode half
set coupling_y -69.0
set hold_y -150.0
set spine_x 56.5            ;# ground spines on both sides
set supply_x 59.0           ;# supply spine on the left
set output_end 63.5         ;# both output buses end here, past the right spine
set left_edge -59.5         ;# pins on the left edge
set top_edge 13.5           ;# pins on the top edge
set bias_pin_x -13.44       ;# vbcas leaves over the resistor array here, between two units
set ground_strap_y 10.5     ;# third-metal ground over the resistor array
set pin_change_y 8.8        ;# top pins go from third to fourth metal here
set outn_strap_y -9.6       ;# fourth-metal outn strap between the array and the upper row
set source_band 1.9         ;# height of M2's source bus
set ground_rail_low -29.4   ;# third- and fourth-metal ground under M2's sources
set ground_rail_high -23.65
set ground_plate_low -30.6  ;# fifth-metal ground over M2
set ground_plate_high -17.9
set ground_plate_top -14.0  ;# the plate rises over the cascode halves, clear of M1 and outn
set plate_step_x 11.0
set balance_x 60.8
set balance_y -17.0
set switch_x -48.0
set bias_track -53.0        ;# third-metal tracks beside the switch
set hold_track -51.0
set inverted_track -44.0

# Resistor units from left to right: D dummy, G Rcg, S Rcs, I Rin.
set unit_order {D S S G S S S S S G S I I S G S S S S S G S S D}

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via {level x y {width 0} {height 0}} {
    set least [dict get {1 0.26 2 0.28 3 0.32 4 1.18} $level]
    if {$width < $least} { set width $least }
    if {$height < $least} { set height $least }
    box [format %.3fum [expr {$x - $width / 2.0}]] [format %.3fum [expr {$y - $height / 2.0}]] \
        [format %.3fum [expr {$x + $width / 2.0}]] [format %.3fum [expr {$y + $height / 2.0}]]
    if {$level == 4} {
        # The kit has no generator for via4, and Magic wants 0.12 um more fifth metal around it.
        paint via4
        box grow c 0.12um
        paint m5
    } else {
        sky130::via${level}_draw
    }
}

# Via array over a rectangle
proc vias {level x1 y1 x2 y2} {
    via $level [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] [expr {abs($x2 - $x1)}] [expr {abs($y2 - $y1)}]
}

# A vertical or horizontal wire of the given width between two points
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2)}] [expr {$x1 + $half}] [expr {max($y1, $y2)}]
    } else {
        rect $layer [expr {min($x1, $x2)}] [expr {$y1 - $half}] [expr {max($x1, $x2)}] [expr {$y1 + $half}]
    }
}

# The generator puts the corner of a new cell at the box, so the cell is moved until its own
# origin, about which the generator draws, sits at x y.
proc place {device name x y args} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    load [instance list celldef $name]
    select top cell
    lassign [box values] inner_x inner_y
    load lna_core
    select cell $name
    move to [expr {round($x * 200) + $inner_x}]i [expr {round($y * 200) + $inner_y}]i
    select clear
}

proc pin {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}

# A supply pin over the whole width of its strap, at a left edge
proc edge_pin {name layer x y1 y2} {
    box [format %.3fum $x] [format %.3fum $y1] [format %.3fum [expr {$x + 0.5}]] [format %.3fum $y2]
    label $name c $layer
    port make
}

# TRANSISTOR WITH ITS STRAPS
# Draws a device from the kit generator with its ring tied on the top side, then adds a poly
# ladder so that every gate is contacted at both ends, first-metal gate bars at both ends joined
# by second-metal links just outside the ring, and two second-metal buses across the fingers:
# bus a on the even (source) strips at the lower end, bus b on the odd (drain) strips at the
# upper end. links names the sides that get a link; with none, the top bar ends in a via stack
# on the left.
proc transistor {device name x y width length fingers {links {-1 1}}} {
    # Strip pitch of the generator: short gates are held apart by their interleaved poly heads
    if {$fingers == 1} {
        set pitch [expr {$length + 0.29}]
    } else {
        set pitch [expr {max($length + 0.29, 0.48)}]
    }
    set half [expr {$fingers * $pitch / 2.0}]
    set top [expr {$width / 2.0}]
    if {$width >= 1.5} {
        # First metal on the source strips covers the lower part only and on the drain strips the
        # upper part only, so that neighbouring strips of the two nets do not run side by side.
        # The generator's drain parameter sets the even strips, which are the sources here.
        place $device $name $x $y w $width l $length nf $fingers viagt 100 viasrc -40 viadrn +40
    } else {
        place $device $name $x $y w $width l $length nf $fingers viagt 100
    }

    # Gate ladder
    if {$fingers > 1} {
        set first [expr {$x - $half + $pitch / 2.0 - 0.165}]
        set last [expr {$x + $half - $pitch / 2.0 + 0.165}]
        foreach side {1 -1} {
            set inner [expr {$y + $side * ($top + 0.11)}]
            set outer [expr {$y + $side * ($top + 0.44)}]
            rect poly $first [expr {min($inner, $outer)}] $last [expr {max($inner, $outer)}]
        }
    }

    # Gate bars and links
    set link [expr {$half + 1.13}]
    set left [expr {[lsearch $links -1] >= 0 || ![llength $links] ? $x - $link - 0.18 : $x - $half + 0.3}]
    set right [expr {[lsearch $links 1] >= 0 ? $x + $link + 0.18 : $x + $half - 0.3}]
    foreach side {1 -1} {
        set bar [expr {$y + $side * ($top + 0.275)}]
        wire m1 0.23 $left $bar $right $bar
        foreach end $links {
            via 1 [expr {$x + $end * $link}] $bar
        }
    }
    foreach end $links {
        wire m2 0.26 [expr {$x + $end * $link}] [expr {$y - $top - 0.4}] [expr {$x + $end * $link}] [expr {$y + $top + 0.4}]
    }
    if {![llength $links]} {
        via 1 [expr {$x - $link}] [expr {$y + $top + 0.275}]
        via 2 [expr {$x - $link}] [expr {$y + $top + 0.275}]
    }

    # Drain and source buses
    # Each bus is kept to a narrow band at the outer end of the fingers, so that it overlaps
    # little of the other net's strips; full-height buses put 84 fF between outn and the cascode node.
    if {$width >= 1.5} {
        set band [expr {min(0.6, $top - 0.25)}]
        set low_a [expr {$y - $top + 0.1}]
        set high_a [expr {$low_a + $band}]
        set high_b [expr {$y + $top - 0.1}]
        set low_b [expr {$high_b - $band}]
    } else {
        set low_a [expr {$y - 0.37}]
        set high_a [expr {$y - 0.11}]
        set low_b [expr {$y + 0.11}]
        set high_b [expr {$y + 0.37}]
    }
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set strip_x [expr {$x - $half + $strip * $pitch}]
        if {$strip % 2 == 0} {
            via 1 $strip_x [expr {($low_a + $high_a) / 2.0}] 0.26 [expr {$high_a - $low_a}]
        } else {
            via 1 $strip_x [expr {($low_b + $high_b) / 2.0}] 0.26 [expr {$high_b - $low_b}]
        }
    }
    if {$fingers > 1} {
        rect m2 [expr {$x - $half - 0.13}] [expr {$low_a - 0.05}] [expr {$x + $half + 0.13}] [expr {$high_a + 0.05}]
        rect m2 [expr {$x - $half + $pitch - 0.13}] [expr {$low_b - 0.05}] [expr {$x + $half - $pitch + 0.13}] [expr {$high_b + 0.05}]
    }

    # Ring rail on the top side
    set ring [expr {$y + $top + 0.785}]
    set span [expr {$half + 0.4}]
    rect m2 [expr {$x - $span}] [expr {$ring - 0.18}] [expr {$x + $span}] [expr {$ring + 0.18}]
    set count [expr {max(1, int((2 * $span - 0.4) / 3.0))}]
    for {set index 0} {$index <= $count} {incr index} {
        via 1 [expr {$x - $span + 0.2 + $index * (2 * $span - 0.4) / $count}] $ring
    }

    return [dict create x $x y $y top $top half $half link $link ring $ring pitch $pitch \
        bar_low [expr {$y - $top - 0.275}] \
        bus_a [expr {($low_a + $high_a) / 2.0}] bus_b [expr {($low_b + $high_b) / 2.0}] \
        bus_a_low [expr {$low_a - 0.05}] bus_a_high [expr {$high_a + 0.05}] \
        bus_b_low [expr {$low_b - 0.05}] bus_b_high [expr {$high_b + 0.05}] \
        strip_a [expr {$x - $half}] strip_b [expr {$x - $half + $pitch}]]
}

# CS DEVICE
# M2 is drawn here rather than by the generator, whose strips all have the width of one contact
# column. Its source strips are widened to hold two columns of diffusion contacts, while the drain
# strips keep the generator's 0.29 um, so the cascode node gains no junction area. The source is at
# vss, where the extra junction costs nothing. The rest follows the generator: contact and ring
# spacings, first metal over the upper 40 % of the drain strips, a p-tap ring with first metal on top,
# and a poly bar along each end that is contacted over every gate.
#
# Magic's resistance extraction joins each contact area at one node at its centre, and reads cut
# columns up to 0.17 um apart back from GDS as one area. The two columns are therefore 0.2 um apart,
# so that each finger reaches the column beside it through 0.15 um of diffusion rather than the
# centre of one wide area, and each column has its own mcon column over it, under local interconnect
# that covers the whole strip.
proc cs_device {name x y width length fingers columns source_band} {
    set drain_strip 0.29
    set source_strip [expr {0.37 * $columns - 0.08}]
    set drains [expr {$fingers / 2}]
    set total [expr {$fingers * $length + $drains * $drain_strip + ($drains + 1) * $source_strip}]
    set half [expr {$total / 2.0}]
    set top [expr {$width / 2.0}]
    set left [expr {$x - $half}]

    # Strip and gate positions
    set sources {}
    set drain_list {}
    set gates {}
    set edge $left
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        if {$strip % 2 == 0} {
            lappend sources [expr {$edge + $source_strip / 2.0}]
            set edge [expr {$edge + $source_strip}]
        } else {
            lappend drain_list [expr {$edge + $drain_strip / 2.0}]
            set edge [expr {$edge + $drain_strip}]
        }
        if {$strip < $fingers} {
            lappend gates [expr {$edge + $length / 2.0}]
            set edge [expr {$edge + $length}]
        }
    }

    # Diffusion, gates and poly bars
    rect ndiff $left [expr {$y - $top}] [expr {$left + $total}] [expr {$y + $top}]
    foreach gate $gates {
        rect nmoslvt [expr {$gate - $length / 2.0}] [expr {$y - $top}] [expr {$gate + $length / 2.0}] [expr {$y + $top}]
        rect poly [expr {$gate - $length / 2.0}] [expr {$y - $top - 0.44}] [expr {$gate + $length / 2.0}] [expr {$y - $top}]
        rect poly [expr {$gate - $length / 2.0}] [expr {$y + $top}] [expr {$gate + $length / 2.0}] [expr {$y + $top + 0.44}]
    }
    set first [expr {[lindex $gates 0] - $length / 2.0}]
    set last [expr {[lindex $gates end] + $length / 2.0}]
    foreach side {1 -1} {
        set inner [expr {$y + $side * ($top + 0.11)}]
        set outer [expr {$y + $side * ($top + 0.44)}]
        rect poly [expr {$first - 0.1}] [expr {min($inner, $outer)}] [expr {$last + 0.1}] [expr {max($inner, $outer)}]
        set bar [expr {$y + $side * ($top + 0.275)}]
        foreach gate $gates {
            rect polycont [expr {$gate - 0.085}] [expr {$bar - 0.085}] [expr {$gate + 0.085}] [expr {$bar + 0.085}]
            rect viali [expr {$gate - 0.085}] [expr {$bar - 0.085}] [expr {$gate + 0.085}] [expr {$bar + 0.085}]
        }
        rect li [expr {$first - 0.04}] [expr {$bar - 0.085}] [expr {$last + 0.04}] [expr {$bar + 0.085}]
    }

    # Source and drain contacts, local interconnect and first metal
    set low [expr {$y - $top + 0.06}]
    set high [expr {$y + $top - 0.06}]
    foreach strip $sources {
        set x1 [expr {$strip - $source_strip / 2.0 + 0.06}]
        set via_high [expr {$y + $top - 0.95}]
        for {set column 0} {$column < $columns} {incr column} {
            set column_x [expr {$x1 + 0.37 * $column}]
            rect ndiffc $column_x $low [expr {$column_x + 0.17}] $high
            rect viali $column_x [expr {$low + 0.085}] [expr {$column_x + 0.17}] $via_high
        }
        set x2 [expr {$column_x + 0.17}]
        rect li [expr {$strip - $source_strip / 2.0}] [expr {$low - 0.08}] [expr {$strip + $source_strip / 2.0}] [expr {$high + 0.08}]
        rect m1 [expr {$x1 - 0.03}] [expr {$low + 0.025}] [expr {$x2 + 0.03}] [expr {$via_high + 0.06}]
    }
    foreach strip $drain_list {
        set x1 [expr {$strip - 0.085}]
        set x2 [expr {$strip + 0.085}]
        rect ndiffc $x1 $low $x2 $high
        rect li $x1 [expr {$low - 0.08}] $x2 [expr {$high + 0.08}]
        set via_low [expr {$y + $top - 0.145 - 0.4 * ($width - 0.12)}]
        rect viali $x1 $via_low $x2 [expr {$high - 0.085}]
        rect m1 [expr {$x1 - 0.03}] [expr {$via_low - 0.06}] [expr {$x2 + 0.03}] [expr {$high - 0.025}]
    }

    # Tap ring, contacted all round, with first metal and vias on the top side
    set ring_left [expr {$left - 0.34 - 0.17}]
    set ring_right [expr {$left + $total + 0.34 + 0.17}]
    set ring_low [expr {$y - $top - 0.87}]
    set ring_high [expr {$y + $top + 0.87}]
    rect pwell [expr {$ring_left - 0.18}] [expr {$ring_low - 0.18}] [expr {$ring_right + 0.18}] [expr {$ring_high + 0.18}]
    foreach {x1 y1 x2 y2} [list $ring_left $ring_low $ring_right [expr {$ring_low + 0.17}] \
            $ring_left [expr {$ring_high - 0.17}] $ring_right $ring_high \
            $ring_left $ring_low [expr {$ring_left + 0.17}] $ring_high \
            [expr {$ring_right - 0.17}] $ring_low $ring_right $ring_high] {
        rect psubdiff $x1 $y1 $x2 $y2
        rect li $x1 $y1 $x2 $y2
    }
    rect psubdiffcont [expr {$ring_left + 0.48}] $ring_low [expr {$ring_right - 0.48}] [expr {$ring_low + 0.17}]
    rect psubdiffcont [expr {$ring_left + 0.48}] [expr {$ring_high - 0.17}] [expr {$ring_right - 0.48}] $ring_high
    rect psubdiffcont $ring_left [expr {$ring_low + 0.48}] [expr {$ring_left + 0.17}] [expr {$ring_high - 0.48}]
    rect psubdiffcont [expr {$ring_right - 0.17}] [expr {$ring_low + 0.48}] $ring_right [expr {$ring_high - 0.48}]
    rect viali [expr {$ring_left + 0.17}] [expr {$ring_high - 0.17}] [expr {$ring_right - 0.17}] $ring_high
    rect m1 [expr {$ring_left + 0.155}] [expr {$ring_high - 0.2}] [expr {$ring_right - 0.155}] [expr {$ring_high + 0.03}]

    # Gate bars and links
    set link [expr {$half + 1.13}]
    foreach side {1 -1} {
        set bar [expr {$y + $side * ($top + 0.275)}]
        wire m1 0.23 [expr {$x - $link - 0.18}] $bar [expr {$x + $link + 0.18}] $bar
        foreach end {-1 1} {
            via 1 [expr {$x + $end * $link}] $bar
        }
    }
    foreach end {-1 1} {
        wire m2 0.26 [expr {$x + $end * $link}] [expr {$y - $top - 0.4}] [expr {$x + $end * $link}] [expr {$y + $top + 0.4}]
    }

    # Drain and source buses
    set low_a [expr {$y - $top + 0.1}]
    set high_a [expr {$low_a + $source_band}]
    set high_b [expr {$y + $top - 0.1}]
    set low_b [expr {$high_b - 0.6}]
    foreach strip $sources {
        via 1 $strip [expr {($low_a + $high_a) / 2.0}] 0.6 [expr {$high_a - $low_a}]
    }
    foreach strip $drain_list {
        via 1 $strip [expr {($low_b + $high_b) / 2.0}] 0.26 [expr {$high_b - $low_b}]
    }
    rect m2 [expr {$left - 0.13}] [expr {$low_a - 0.05}] [expr {$left + $total + 0.13}] [expr {$high_a + 0.05}]
    rect m2 [expr {[lindex $drain_list 0] - 0.13}] [expr {$low_b - 0.05}] [expr {[lindex $drain_list end] + 0.13}] [expr {$high_b + 0.05}]

    # Ring rail on the top side
    set ring [expr {$y + $top + 0.785}]
    set span [expr {$half + 0.4}]
    rect m2 [expr {$x - $span}] [expr {$ring - 0.18}] [expr {$x + $span}] [expr {$ring + 0.18}]
    set count [expr {max(1, int((2 * $span - 0.4) / 3.0))}]
    for {set index 0} {$index <= $count} {incr index} {
        via 1 [expr {$x - $span + 0.2 + $index * (2 * $span - 0.4) / $count}] $ring
    }

    return [dict create x $x y $y top $top half $half link $link ring $ring \
        sources $sources drains $drain_list \
        bar_low [expr {$y - $top - 0.275}] \
        bus_a [expr {($low_a + $high_a) / 2.0}] bus_b [expr {($low_b + $high_b) / 2.0}] \
        bus_a_low [expr {$low_a - 0.05}] bus_a_high [expr {$high_a + 0.05}] \
        bus_b_low [expr {$low_b - 0.05}] bus_b_high [expr {$high_b + 0.05}]]
}

# From second metal up to fourth, with a third-metal pad large enough for its area rule
proc stack {x y} {
    via 2 $x $y
    via 3 $x $y
    rect m3 [expr {$x - 0.28}] [expr {$y - 0.28}] [expr {$x + 0.28}] [expr {$y + 0.28}]
}

# A third-metal jumper from one second-metal line to another
proc jumper {x y1 y2} {
    wire m3 0.4 $x $y1 $x $y2
    via 2 $x $y1
    via 2 $x $y2
}

# A wide jumper for milliamperes, with a row of via2 cuts at each end
proc strap {x y1 y2 width {height 0.5}} {
    wire m3 $width $x $y1 $x $y2
    foreach y [list $y1 $y2] {
        via 2 $x $y [expr {$width - 0.2}] $height
    }
}

# Stack from second metal up to fifth, with an array at every level
proc supply_stack {x y width height} {
    via 2 $x $y $width $height
    via 3 $x $y $width $height
    rect m4 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    via 4 $x $y 1.18 1.18
}

load lna_core -silent
snap internal

# RESISTOR ARRAY
place res_high_po_5p73 resistors 0 $resistor_y w $unit_width l $unit_length nx [llength $unit_order] \
    wmin $unit_width wmax $unit_width viagt 100
set unit_top [expr {$resistor_y + 6.55}]
set unit_bottom [expr {$resistor_y - 6.55}]
set supply_bus [expr {$resistor_y + 7.1}]
set ground_bus [expr {$resistor_y + 6.0}]
set outp_bus [expr {$resistor_y - 7.25}]
set outn_bus [expr {$resistor_y - 6.6}]
set input_bus [expr {$resistor_y - 5.9}]
set outp_wide [expr {$resistor_y - 7.6}]     ;# middle of the outp bus where it is widened
set input_wide [expr {$resistor_y - 5.6}]    ;# middle of the widened input bus
set first_unit [expr {-($unit_pitch * ([llength $unit_order] - 1)) / 2.0}]
proc unit_x {index} {
    global first_unit unit_pitch
    return [expr {$first_unit + $index * $unit_pitch}]
}

# Every Rcg and Rcs unit has its own stack up to the fifth-metal supply strap, and every Rcs unit a
# riser down to the fourth-metal outn strap. Each Rin unit rises to the third-metal ground strap.
set index 0
foreach kind $unit_order {
    set x [unit_x $index]
    if {$kind in {G S}} {
        via 1 $x $supply_bus 3.2 0.6
        rect m2 [expr {$x - 1.6}] [expr {$supply_bus - 0.35}] [expr {$x + 1.6}] [expr {$supply_bus + 0.65}]
        supply_stack $x [expr {$supply_bus + 0.15}] 1.4 0.8
    }
    switch $kind {
        G { via 1 $x $outp_bus 3.2 0.4 }
        S {
            via 1 $x $outn_bus 3.2 0.4
            wire m3 1.2 $x $outn_bus $x $outn_strap_y
            via 2 $x $outn_bus 1.0 0.4
            via 3 $x $outn_strap_y 1.0 1.6
        }
        I {
            via 1 $x $ground_bus 3.2 0.6
            via 1 $x $input_bus 3.2 0.5
            rect m2 [expr {$x - 1.0}] [expr {$ground_bus - 0.35}] [expr {$x + 1.0}] [expr {$ground_strap_y + 1.0}]
            via 2 $x $ground_strap_y 1.8 1.8
        }
        D {
            # Both ends of a dummy go to ground, so LVS drops it as shorted.
            via 1 $x $ground_bus 3.2 0.6
            rect m1 [expr {$x - 1.0}] $unit_bottom [expr {$x + 1.0}] $unit_top
        }
    }
    incr index
}
wire m2 0.7 -$spine_x $ground_bus $spine_x $ground_bus
set rin_units [lsearch -all $unit_order I]
rect m2 [expr {[unit_x [lindex $rin_units 0]] - 1.6}] [expr {$input_bus - 0.3}] \
    [expr {[unit_x [lindex $rin_units end]] + 1.6}] [expr {$input_wide + 0.6}]
wire m2 0.5 [unit_x 1] $outn_bus $output_end $outn_bus
wire m2 0.5 [unit_x 3] $outp_bus $output_end $outp_bus
rect m2 [unit_x 3] [expr {$outp_wide - 0.6}] [unit_x 20] [expr {$outp_bus + 0.25}]

# Straps over and under the array
set strap_end [expr {[unit_x 22] + 1.6}]
rect m5 $left_edge [expr {$supply_bus - 1.1}] $strap_end $top_edge
rect m3 [expr {-$spine_x - 0.8}] [expr {$ground_strap_y - 1.0}] [expr {$spine_x + 0.8}] [expr {$ground_strap_y + 1.0}]
rect m4 -$strap_end [expr {$outn_strap_y - 1.0}] $strap_end [expr {$outn_strap_y + 1.0}]

# Array ring to the ground spines
set array_ring [expr {$resistor_y + 8.195}]
foreach side {-1 1} {
    rect m1 [expr {min($side * 54.0, $side * ($spine_x + 0.4))}] [expr {$array_ring - 0.115}] \
        [expr {max($side * 54.0, $side * ($spine_x + 0.4))}] [expr {$array_ring + 0.115}]
    via 1 [expr {$side * ($spine_x - 0.6)}] $array_ring
    wire m2 0.36 [expr {$side * ($spine_x - 0.6)}] $array_ring [expr {$side * $spine_x}] $array_ring
}

# GROUND AND SUPPLY SPINES
foreach side {-1 1} {
    wire m3 1.6 [expr {$side * $spine_x}] [expr {$ground_strap_y + 1.0}] [expr {$side * $spine_x}] -192.0
    via 2 [expr {$side * $spine_x}] $array_ring
    via 2 [expr {$side * $spine_x}] $ground_bus
}

# The supply spine feeds only the driver, so a stack at its top end meets the strap.
set supply_top [expr {$supply_bus + 0.15}]
wire m3 1.0 -$supply_x [expr {$supply_top + 0.7}] -$supply_x -75.0
via 3 -$supply_x $supply_top 0.8 1.2
rect m4 [expr {-$supply_x - 0.45}] [expr {$supply_top - 0.7}] [expr {-$supply_x + 0.95}] [expr {$supply_top + 0.7}]
via 4 [expr {-$supply_x + 0.25}] $supply_top 1.18 1.18

# COMMON GATE
set cg [transistor nfet_01v8 cg 0 $upper_row_y $cg_width $cg_length $cg_fingers]

# M1's sources leave on one strap at the middle. A third-metal collector over the source bus, clear of
# the ground jumpers at either end, carries the outer fingers' current to it. All of M1's source current
# then meets the input network at the base of that strap, where the injector's source tap lands, so the
# test current and M1's channel noise see the same network. With a strap at either side as well, part
# of M1's current bypassed the landing, and the decision null lay 1.45 codes below the noise null at tt.
set collector_end 7.4
for {set strip 0} {$strip <= $cg_fingers} {incr strip 2} {
    set strip_x [expr {[dict get $cg strip_a] + $strip * [dict get $cg pitch]}]
    if {abs($strip_x) <= $collector_end - 0.2} {
        via 2 $strip_x [dict get $cg bus_a] 0.28 [expr {[dict get $cg bus_a_high] - [dict get $cg bus_a_low] - 0.1}]
    }
}
rect m3 -$collector_end [dict get $cg bus_a_low] $collector_end [dict get $cg bus_a_high]
strap 0 [dict get $cg bus_a] $input_wide 1.6
foreach x {-4.8 -1.6 1.6 4.8} {
    strap $x [dict get $cg bus_b] $outp_wide 0.8
}

# CASCODE HALVES
set cascodes {}
foreach side {-1 1} name {cascode_left cascode_right} {
    set x [expr {$side * $half_x}]
    set device [transistor nfet_01v8 $name $x $upper_row_y $cascode_width $cascode_length $cascode_half_fingers]
    lappend cascodes $device
    foreach offset {-8 -4.8 -1.6 1.6 4.8 8} {
        set riser [expr {$x + $offset}]
        wire m3 1.2 $riser [dict get $device bus_b] $riser $outn_strap_y
        via 2 $riser [dict get $device bus_b] 1.0 0.5
        via 3 $riser $outn_strap_y 1.0 1.6
    }
    wire m2 0.36 [expr {$x + $side * ([dict get $device half] + 0.4)}] [dict get $device ring] \
        [expr {$side * $spine_x}] [dict get $device ring]
    via 2 [expr {$side * $spine_x}] [dict get $device ring]

    # Gate bus under the lower gate bar, with a via1 at every drain strip, where the drain's first
    # metal does not reach, so that the cascode's gates are held along the whole half.
    set high [expr {[dict get $device bus_a_low] - 0.16}]
    rect m2 [expr {$x - [dict get $device link] - 0.13}] [expr {$high - 1.0}] \
        [expr {$x + [dict get $device link] + 0.13}] $high
    for {set strip 1} {$strip < $cascode_half_fingers} {incr strip 2} {
        via 1 [expr {[dict get $device strip_a] + $strip * [dict get $device pitch]}] [dict get $device bar_low]
    }
}

# Cascode nodes and gates of both halves joined over M1 on the fourth metal
set cascode_y [dict get [lindex $cascodes 0] bus_a]
foreach side {-1 1} {
    stack [expr {$side * ($half_x - 9.2)}] $cascode_y
}
wire m4 0.6 [expr {-($half_x - 9.2)}] $cascode_y [expr {$half_x - 9.2}] $cascode_y

# The cascode's gate is held at signal ground by the bias block's decoupling beyond the pin, so its
# line to the pin is wide, with via arrays; about 15 ohm remain from the pin to the gates, most of it
# in the gate bars.
set bias_y [expr {$upper_row_y + 2.0}]
set bias_line_low [expr {$bias_y - 0.3}]
set bias_line_high [expr {$bias_y + 1.0}]
set stack_y [expr {$bias_y + 0.35}]
foreach side {-1 1} {
    set x [expr {$side * ($half_x - [dict get [lindex $cascodes 0] link])}]
    rect m2 [expr {$x - 0.3}] [expr {$stack_y - 0.5}] [expr {$x + 0.3}] [expr {$stack_y + 0.5}]
    via 2 $x $stack_y 0.5 0.6
    rect m3 [expr {$x - 0.35}] [expr {$stack_y - 0.5}] [expr {$x + 0.35}] [expr {$stack_y + 0.5}]
    via 3 $x $stack_y 0.5 0.6
}
rect m4 [expr {-($half_x - [dict get [lindex $cascodes 0] link]) - 0.4}] $bias_line_low \
    [expr {$half_x - [dict get [lindex $cascodes 0] link] + 0.4}] $bias_line_high

# INJECTOR TAPS
# The injector drives its test current between M1's drain straps and the base of M1's source strap,
# where all of M1's source current meets the input network, and not through the pin lines. Each tap
# runs on a wide fourth-metal line to a wide poly resistor near an edge, the net tie that makes the last
# stretch and the pin a net of its own. The injector's pre-bias devices, whose output conductance loads
# the taps while they conduct, then see a few ohms to M1: with 0.4 um lines and 4 um ties they saw about
# 130 ohm, and the trial-state null moved by two codes at ff_hot. The source tap leaves to the left edge
# and the drain tap to the right one.
set source_line_y -15.875
set drain_line_y -14.275
set tie_width 12.0
set tie_length 1.65
set tie_head 1.9             ;# from the resistor's centre to the middle of each contact head
proc tap_tie {name tie_x line_y edge_x} {
    global tie_width tie_length tie_head
    set pin_y [expr {$line_y - 2 * $tie_head}]
    place res_generic_po $name $tie_x [expr {$line_y - $tie_head}] w $tie_width l $tie_length guard 0
    foreach y [list $line_y $pin_y] {
        foreach level {1 2 3} {
            via $level $tie_x $y [expr {$tie_width - 1.0}] 1.0
        }
        rect m4 [expr {$tie_x - $tie_width / 2.0 + 0.3}] [expr {$y - 0.6}] [expr {$tie_x + $tie_width / 2.0 - 0.3}] [expr {$y + 0.6}]
    }
    wire m4 1.2 $edge_x $pin_y $tie_x $pin_y
    return $pin_y
}
via 3 0 [dict get $cg bus_a] 1.4 0.5
wire m4 1.25 -48.0 $source_line_y 0.8 $source_line_y
set source_pin_y [tap_tie source_tie -48.0 $source_line_y $left_edge]
foreach x {-1.6 1.6} {
    via 3 $x [dict get $cg bus_b] 0.6 0.5
}
wire m4 1.35 -1.9 $drain_line_y 48.0 $drain_line_y
set drain_pin_y [tap_tie drain_tie 48.0 $drain_line_y $output_end]

# COMMON SOURCE HALVES
# The halves sit either side of the input column and the gate feed, so that both see the
# same wiring to the coupling capacitor.
set cs_drains {}
foreach side {-1 1} name {common_source_left common_source_right} cascode $cascodes {
    set x [expr {$side * $half_x}]
    set device [cs_device $name $x $lower_row_y $cs_width $cs_length $cs_half_fingers $cs_source_columns \
        $source_band]
    set half [dict get $device half]
    set drains [dict get $device drains]
    set sources [dict get $device sources]

    # Drain bus under a third-metal strap, joined to the cascode's source bus
    foreach strip $drains {
        via 2 $strip [dict get $device bus_b] 0.28 0.6
    }
    rect m3 [expr {[lindex $drains 0] - 0.19}] [expr {[dict get $device bus_b] - 0.325}] \
        [expr {[lindex $drains end] + 0.19}] [expr {[dict get $device bus_b] + 0.325}]
    foreach offset {-8 -4.8 -1.6 1.6 4.8 8} {
        strap [expr {$x + $offset}] [dict get $cascode bus_a] [dict get $device bus_b] 1.2
    }

    # Source bus up through third and fourth metal to the fifth-metal ground plate
    # Each strip gets via arrays of its own, because Magic's resistance extraction joins one contact
    # area at a single point, so a long via row would hide the bus under it.
    set rail_y [expr {($ground_rail_low + $ground_rail_high) / 2.0}]
    set bus_height [expr {[dict get $device bus_a_high] - [dict get $device bus_a_low] - 0.1}]
    foreach strip [lsort -real [concat $sources $drains]] {
        via 2 $strip [dict get $device bus_a] 0.28 $bus_height
    }
    rect m3 [expr {$x - $half - 0.13}] $ground_rail_low [expr {$x + $half + 0.13}] $ground_rail_high
    foreach strip $sources {
        via 3 $strip $rail_y 0.6 [expr {$ground_rail_high - $ground_rail_low - 0.2}]
    }
    for {set index 1} {$index < [llength $sources] - 1} {incr index 2} {
        via 4 [lindex $sources $index] $rail_y 1.18 [expr {$ground_rail_high - $ground_rail_low - 0.3}]
    }
    jumper [expr {$side * 8.0}] [dict get $cg ring] [dict get $device ring]
    wire m2 0.36 [expr {$x + $side * ([dict get $device half] + 0.4)}] [dict get $device ring] \
        [expr {$side * $spine_x}] [dict get $device ring]
    via 2 [expr {$side * $spine_x}] [dict get $device ring]
    set cs_link [dict get $device link]
    set cs_bus_low [dict get $device bus_a_low]
    set cs_bar_low [dict get $device bar_low]
    lappend cs_drains $drains
}
set gate_x [expr {$half_x - $cs_link}]
wire m2 0.4 -$gate_x $lower_row_y $gate_x $lower_row_y

# Gate bus under the lower gate bars of both halves, with a via1 at every drain strip, so that M2's
# gates are fed along the whole row and not from the inner links alone. Below the source bus the
# second metal is free down to the coupling capacitor, whose bottom plate rises to the bus on
# third-metal risers under the ground rail, so the bus is fed at eight points besides the centre.
set gate_bus_high [expr {$cs_bus_low - 0.16}]
set gate_bus_low [expr {$gate_bus_high - 2.9}]     ;# under 3 um, the wide-metal spacing rule's width
set gate_bus_y [expr {($gate_bus_low + $gate_bus_high) / 2.0}]
rect m2 -[expr {$half_x + $cs_link + 0.18}] $gate_bus_low [expr {$half_x + $cs_link + 0.18}] $gate_bus_high
foreach drains $cs_drains {
    foreach strip $drains {
        via 1 $strip $cs_bar_low
    }
}

# Ground rail and plate across the core, down to both spines
rect m4 $left_edge $ground_rail_low [expr {$spine_x + 0.8}] $ground_rail_high
rect m5 $left_edge $ground_plate_low [expr {$spine_x + 0.8}] $ground_plate_high
rect m5 $left_edge $ground_plate_high -$plate_step_x $ground_plate_top
rect m5 $plate_step_x $ground_plate_high [expr {$spine_x + 0.8}] $ground_plate_top
foreach side {-1 1} {
    via 3 [expr {$side * $spine_x}] [expr {($ground_rail_low + $ground_rail_high) / 2.0}] 1.2 2.85
    via 4 [expr {$side * $spine_x}] [expr {($ground_rail_low + $ground_rail_high) / 2.0}] 1.4 2.75
}

# COUPLING CAPACITOR
place cap_mim_m3_1 coupling 0 $coupling_y w $coupling_side l $coupling_side nx 2 ny 2 \
    wmax $coupling_side lmax $coupling_side
set plate_top [expr {$coupling_y + 36.0}]
set coupling_edge 37.46     ;# outer edge of the bottom plates
rect m3 -0.6 [expr {$coupling_y - 36.0}] 0.6 [expr {$coupling_y + 36.0}]
foreach x {-19.76 18.3} {
    wire m4 0.52 $x [expr {$coupling_y + 36.0}] $x [expr {$coupling_y + 38.0}]
}
rect m4 -20.02 [expr {$coupling_y + 37.0}] 18.56 [expr {$coupling_y + 39.1}]

# Input column and gate feed
# Both lie in series with the CS stage's input, where their noise is not cancelled and their
# resistance against M2's gate capacitance delays outn against outp, so they are wide, with via
# arrays: about 3 ohm from the pin to Cc's top plates and 3.5 ohm from its bottom plates to M2's gates.
wire m3 1.2 0 $input_bus 0 [expr {$coupling_y + 37.5}]
via 3 0 [expr {$coupling_y + 38.15}] 1.0 1.5
foreach x {-1.6 1.6} {
    wire m3 1.2 $x $lower_row_y $x [expr {$plate_top - 0.5}]
    via 2 $x $lower_row_y 1.0 0.4
    via 2 $x $gate_bus_y 1.0 [expr {$gate_bus_high - $gate_bus_low - 0.1}]
}
set riser_top [expr {$ground_rail_low - 0.45}]     ;# the rail is wide metal, 0.4 um apart
foreach x {-32.0 -24.0 -16.0 -8.0 8.0 16.0 24.0 32.0} {
    wire m3 1.2 $x [expr {$plate_top - 0.5}] $x $riser_top
    via 2 $x [expr {($gate_bus_low + $riser_top) / 2.0}] 1.0 [expr {$riser_top - $gate_bus_low - 0.2}]
}

# SUPPLY BALANCE
# Resistor beside the output ends, from the outp bus to the right ground spine
place res_high_po_0p35 balance_resistor $balance_x $balance_y l $balance_length viagb 100
set balance_top [expr {$balance_y + $balance_length / 2.0 + 1.0}]
set balance_bottom [expr {$balance_y - $balance_length / 2.0 - 1.0}]
via 1 $balance_x $balance_top
wire m2 0.4 $balance_x $balance_top $balance_x $outp_bus
via 1 $balance_x $balance_bottom
via 2 $balance_x $balance_bottom
wire m3 0.6 $balance_x $balance_bottom $spine_x $balance_bottom
set balance_ring [expr {$balance_y - $balance_length / 2.0 - 2.645}]
# The tie sits on the spine itself, clear of the right CS half's gate link.
rect m1 [expr {$spine_x - 0.5}] [expr {$balance_ring - 0.115}] $balance_x [expr {$balance_ring + 0.115}]
via 1 [expr {$spine_x - 0.25}] $balance_ring
via 2 [expr {$spine_x - 0.25}] $balance_ring

# HOLD ELEMENT
place res_high_po_0p35 hold_chain 0 $hold_y l $hold_length nx $hold_segments viagb 100
set hold_top [expr {$hold_y + $hold_length / 2.0 + 1.0}]
set hold_bottom [expr {$hold_y - $hold_length / 2.0 - 1.0}]
proc segment_x {index} {
    global hold_segments hold_pitch
    return [expr {($index - ($hold_segments - 1) / 2.0) * $hold_pitch}]
}
for {set index 0} {$index < $hold_segments - 1} {incr index} {
    set end [expr {$index % 2 == 0 ? $hold_bottom : $hold_top}]
    rect m1 [expr {[segment_x $index] - 0.125}] [expr {$end - 0.5}] [expr {[segment_x [expr {$index + 1}]] + 0.125}] [expr {$end + 0.5}]
}
set hold_ring [expr {$hold_y - $hold_length / 2.0 - 2.645}]
foreach side {-1 1} {
    rect m1 [expr {min($side * 33.0, $side * ($spine_x + 0.4))}] [expr {$hold_ring - 0.115}] \
        [expr {max($side * 33.0, $side * ($spine_x + 0.4))}] [expr {$hold_ring + 0.115}]
    via 1 [expr {$side * ($spine_x - 0.6)}] $hold_ring
    wire m2 0.36 [expr {$side * ($spine_x - 0.6)}] $hold_ring [expr {$side * $spine_x}] $hold_ring
    via 2 [expr {$side * $spine_x}] $hold_ring
}

# Gate end up to the coupling plate
set gate_end [segment_x [expr {$hold_segments - 1}]]
via 1 $gate_end $hold_top
via 2 $gate_end $hold_top
wire m3 0.4 $gate_end $hold_top $gate_end [expr {$coupling_y - 35.5}]

# Bias end out to the switch
set bias_end [segment_x 0]
via 1 $bias_end $hold_top
wire m2 0.6 $bias_track $hold_top $bias_end $hold_top

# BYPASS SWITCH AND DRIVER
set bypass [transistor nfet_01v8 bypass $switch_x -53.0 $bypass_width 0.15 $bypass_fingers 1]
set dummy [transistor nfet_01v8 bypass_dummy $switch_x -40.0 $dummy_width 0.15 1 {}]
set driver_n [transistor nfet_01v8 driver_n $switch_x -61.0 $driver_n_width 0.15 1 {}]
set driver_p [transistor pfet_01v8 driver_p $switch_x -67.0 $driver_p_width 0.15 1 {}]

# Gate side of the switch and its dummy
rect m2 [expr {[dict get $dummy strip_a] - 0.13}] [expr {[dict get $dummy bus_a] - 0.3}] \
    [expr {[dict get $dummy strip_b] + 0.13}] [expr {[dict get $dummy bus_b] + 0.3}]
jumper $switch_x [dict get $dummy y] [dict get $bypass bus_b]
wire m3 0.6 $switch_x [dict get $dummy y] [expr {-$coupling_edge + 0.5}] [dict get $dummy y]

# Bias side of the switch
rect m2 $bias_track [expr {[dict get $bypass bus_a] - 0.2}] [dict get $bypass strip_a] [expr {[dict get $bypass bus_a] + 0.2}]
jumper $bias_track [dict get $bypass bus_a] $hold_top

# Driver output to the switch gate
foreach device [list $driver_n $driver_p] {
    rect m2 [dict get $device strip_b] [expr {[dict get $device bus_b] - 0.2}] $inverted_track [expr {[dict get $device bus_b] + 0.2}]
    via 2 $inverted_track [dict get $device bus_b]
}
wire m3 0.4 $inverted_track [dict get $driver_p bus_b] $inverted_track [dict get $bypass y]
via 2 $inverted_track [dict get $bypass y]
wire m2 0.4 [expr {$switch_x + [dict get $bypass link]}] [dict get $bypass y] $inverted_track [dict get $bypass y]

# Hold input to the dummy and driver gates
wire m3 0.4 $hold_track [expr {[dict get $dummy y] + [dict get $dummy top] + 0.475}] \
    $hold_track [expr {[dict get $driver_p y] + [dict get $driver_p top] + 0.075}]
foreach device [list $dummy $driver_n $driver_p] {
    set gate_y [expr {[dict get $device y] + [dict get $device top] + 0.275}]
    wire m3 0.4 [expr {$hold_track - 0.2}] $gate_y [expr {$switch_x - [dict get $device link]}] $gate_y
}

# Driver sources and rings
foreach device [list $bypass $dummy $driver_n] {
    wire m2 0.36 [expr {$switch_x - [dict get $device half] - 0.4}] [dict get $device ring] -$spine_x [dict get $device ring]
    via 2 -$spine_x [dict get $device ring]
}
rect m2 -$spine_x [expr {[dict get $driver_n bus_a] - 0.18}] [dict get $driver_n strip_a] [expr {[dict get $driver_n bus_a] + 0.18}]
via 2 -$spine_x [dict get $driver_n bus_a]
wire m2 0.36 [expr {$switch_x - [dict get $driver_p half] - 0.4}] [dict get $driver_p ring] -$supply_x [dict get $driver_p ring]
via 2 -$supply_x [dict get $driver_p ring]
rect m2 -$supply_x [expr {[dict get $driver_p bus_a] - 0.18}] [dict get $driver_p strip_a] [expr {[dict get $driver_p bus_a] + 0.18}]
via 2 -$supply_x [dict get $driver_p bus_a]

# PORTS
# Inputs and biases leave over the resistor array to the top edge, and supplies, vbcs and hold to
# the left edge. Third-metal lines there cross only second-metal buses.
# The top lines change to fourth metal below the ground strap and run under the supply strap.
proc to_top {x y} {
    global pin_change_y top_edge
    wire m3 0.4 $x $y $x $pin_change_y
    via 3 $x $pin_change_y
    rect m3 [expr {$x - 0.28}] [expr {$pin_change_y - 0.28}] [expr {$x + 0.28}] [expr {$pin_change_y + 0.28}]
    wire m4 0.4 $x $pin_change_y $x $top_edge
}
# The input's line to its pin lies in series with the source, so it is wide and doubled in fourth
# metal, with via arrays.
set input_line 1.6
wire m3 $input_line 0 $input_bus 0 $pin_change_y
wire m4 $input_line 0 $input_wide 0 $top_edge
foreach y [list $input_wide [expr {$pin_change_y - 0.3}]] {
    via 3 0 $y [expr {$input_line - 0.2}] 0.6
}
set gate_link [dict get $cg link]
via 2 $gate_link $upper_row_y
to_top $gate_link $upper_row_y
set bias_line 1.6
wire m3 $bias_line $bias_pin_x $bias_line_low $bias_pin_x $pin_change_y
wire m4 $bias_line $bias_pin_x [expr {$pin_change_y - 0.6}] $bias_pin_x $top_edge
via 3 $bias_pin_x [expr {($bias_line_low + $bias_line_high) / 2.0}] [expr {$bias_line - 0.2}] 1.1
via 3 $bias_pin_x [expr {$pin_change_y - 0.3}] [expr {$bias_line - 0.2}] 0.6
wire m2 0.6 $left_edge $hold_top $bias_track $hold_top
set hold_pin_y -64.0
via 3 $hold_track $hold_pin_y
rect m3 [expr {$hold_track - 0.28}] [expr {$hold_pin_y - 0.28}] [expr {$hold_track + 0.28}] [expr {$hold_pin_y + 0.28}]
wire m4 0.6 $left_edge $hold_pin_y $hold_track $hold_pin_y

set pin_inset 0.3
pin in metal4 0 [expr {$top_edge - $pin_inset}]
pin vbcg metal4 $gate_link [expr {$top_edge - $pin_inset}]
pin vbcas metal4 $bias_pin_x [expr {$top_edge - $pin_inset}]
pin outp metal2 [expr {$output_end - $pin_inset}] $outp_bus
pin outn metal2 [expr {$output_end - $pin_inset}] $outn_bus
pin tap_drain metal4 [expr {$output_end - $pin_inset}] $drain_pin_y
pin tap_source metal4 [expr {$left_edge + $pin_inset}] $source_pin_y
edge_pin vdd metal5 $left_edge [expr {$supply_bus - 1.1}] $top_edge
edge_pin vss metal5 $left_edge $ground_plate_low $ground_plate_top
pin vbcs metal2 [expr {$left_edge + $pin_inset}] $hold_top
pin hold metal4 [expr {$left_edge + $pin_inset}] $hold_pin_y

# OUTPUT
select top cell
cd $output
gds write lna_core.gds
quit -noprompt
