namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable outputs {code5 code4 code3 code2 code1 code0 inj pre hold store store_latch latch det_en done}
    variable ports {clk rst_n dec code0 code1 code2 code3 code4 code5 inj pre hold store store_latch latch det_en done vdd vss}
}

# BUILD
proc logic::build {build_dir} {
    variable root
    file mkdir $build_dir
    set vvp [file join [file normalize $build_dir] cal_logic.vvp]
    if {[catch {
        exec iverilog -g2012 -o $vvp [file join $root rtl cal_logic.sv] 2>@1
    } message]} {
        error "iverilog failed on cal_logic.sv: $message"
    }
    return $vvp
}

# STANDARD CELLS
# ngspice reads the whole library in well under a second and expands only the
# cells that are instantiated, so the file is included as it is.
proc logic::cells {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file readable $path]} { error "cannot read $path" }
    return ".include \"$path\"\n"
}

# LOGIC INSTANCE
# ngspice lower-cases the strings in sim_args, so a path with capitals is
# refused here rather than left to fail with only a warning in the log.
proc logic::netlist {vvp_path vdd_param} {
    variable outputs
    variable ports
    if {[file pathtype $vvp_path] ne "absolute"} {
        error "$vvp_path: give d_cosim an absolute path, since ngspice may run in another folder"
    }
    if {$vvp_path ne [string tolower $vvp_path] || [regexp {[\s"]} $vvp_path]} {
        error "$vvp_path: ngspice lower-cases sim_args, so link the .vvp into a lower-case path without spaces"
    }
    if {![file readable $vvp_path]} { error "cannot read $vvp_path" }

    set digital {}
    set drive {}
    foreach name $outputs {
        lappend digital ${name}_digital
        lappend drive ${name}_drive
    }

    set vdd "{$vdd_param}"
    set half "{$vdd_param/2}"
    set text ""
    append text ".subckt cal_logic_io $ports\n"

    append text "\n* INPUT BRIDGES\n"
    append text "cclk clk vss 2f\n"
    append text "crst_n rst_n vss 2f\n"
    append text "cdec dec vss 2f\n"
    append text "ainputs \[clk rst_n dec\] \[clk_digital rst_n_digital dec_digital\] logic_input\n"
    append text ".model logic_input adc_bridge(in_low=$half in_high=$half rise_delay=20p fall_delay=20p)\n"

    append text "\n* SEQUENCER\n"
    append text "* The ports are bits in declaration order, inputs first, vectors MSB first.\n"
    append text "asequencer \[clk_digital rst_n_digital dec_digital\] \[$digital\] logic_sequencer\n"
    append text ".model logic_sequencer d_cosim(simulation=\"ivlng\" sim_args=\[\"$vvp_path\"\] delay=100p)\n"

    append text "\n* OUTPUT DRIVERS\n"
    append text "aoutputs \[$digital\] \[$drive\] logic_output\n"
    append text ".model logic_output dac_bridge(out_low=0 out_high=$vdd out_undef=$half t_rise=100p t_fall=100p)\n"
    foreach name $outputs {
        append text "x${name}_buffer ${name}_drive vss vss vdd vdd $name sky130_fd_sc_hd__buf_2\n"
    }
    append text ".ends cal_logic_io\n"
    append text "\nxcal_logic $ports cal_logic_io\n"
    return $text
}

# BENCH SOURCES
# Each source drives a standard-cell buffer through 50 ohm, so the logic sees
# the edges of a real cell.
proc logic::clock {vdd_param {frequency 20e6} {delay 25e-9} {edge 0.5e-9}} {
    set period [format %.6g [expr {1.0 / $frequency}]]
    set width [format %.6g [expr {$period / 2.0 - $edge}]]
    set text ""
    append text "vclock clock_source vss pulse(0 {$vdd_param} $delay $edge $edge $width $period)\n"
    append text "rclock clock_source clock_input 50\n"
    append text "xclock_buffer clock_input vss vss vdd vdd clk sky130_fd_sc_hd__buf_2\n"
    return $text
}

# rst_n must be low from time zero and see at least one rising clk edge while
# low. Icarus misses the fall at time zero, so the registers take their reset
# at that first edge and read zero in SPICE before it.
proc logic::reset {vdd_param release {edge 0.5e-9}} {
    set text ""
    set top [format %.6g [expr {$release + $edge}]]
    append text "vreset reset_source vss pwl(0 0 $release 0 $top {$vdd_param})\n"
    append text "rreset reset_source reset_input 50\n"
    append text "xreset_buffer reset_input vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2\n"
    return $text
}

# LOG CHECK
# d_cosim only warns when the .vvp cannot be loaded and then runs with no ports.
proc logic::check {output} {
    foreach pattern {
        {Unable to open input file}
        {mismatched XSPICE/co-simulator}
        {Icarus shim failed}
        {time reversal}
    } {
        if {[string first $pattern $output] >= 0} {
            error "co-simulation failed: the log reports '$pattern'"
        }
    }
}
