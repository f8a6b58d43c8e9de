set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_params.tcl]

# The bench runs the RTL in Icarus around the model and prints the testbench's failed checks.
set dir [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne "" ? $::env(SIGNOFF_DIR) : [file join $root build logic_bench]}]
file mkdir $dir

# MODEL PARAMETERS
# Round values near the typical corner's, with gm2 linear in the code, so that the testbench
# can place the null anywhere by shifting the codes. The checks rest on the model's own
# residual, never on these values.
set scalars [dict create gm1 19e-3 gmbs1 2.1e-3 gds1 1.3e-3 rin 250 rsource 50 rcg 244 rcg_step 240 pole_p 2.2e9 \
    rcs 70 pole_n 3.1e9 eta 0.85 eta_step 0.85 itest 280e-6 offset 0 noise 0 half_unit 0.5 line 0.9 rline 10 rs1 8 rs2 0.3]
set gm2 {}
for {set code 0} {$code < 64} {incr code} {
    lappend gm2 [expr {58e-3 + 1.2e-3 * $code}]
}
set parameters [model_params::write [file join $dir logic_parameters.txt] $scalars $gm2]

# BUILD AND RUN
set vvp [file join $dir logic_tb.vvp]
if {[catch {
    exec iverilog -g2012 -Wall -o $vvp [file join $root rtl cal_logic.sv] [file join $root model lna_model.sv] \
        [file join $root benches logic_tb.sv] 2>@1
} message]} {
    error "iverilog failed on the logic bench: $message"
}
if {[catch {exec vvp -n $vvp +params=$parameters 2>@1} output]} {
    error "the logic bench failed to run: $output"
}
set handle [open [file join $dir logic_tb.log] w]
puts -nonewline $handle $output
close $handle

# The first failed checks are shown here, and all of them in the log.
set shown 0
foreach line [split $output \n] {
    if {[string match "FAIL*" $line] && [incr shown] <= 20} { puts $line }
}
if {![regexp -line {^failures = (\d+)$} $output -> failures] || ![regexp -line {^checks = (\d+)$} $output -> checks]} {
    error "the logic bench printed no count of checks and failures, see [file join $dir logic_tb.log]"
}
if {$checks == 0} { error "the logic bench made no checks" }
puts "checks = $checks"
puts "failures = $failures"
