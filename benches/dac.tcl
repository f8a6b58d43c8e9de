source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. scripts dac.tcl]

set vdd [spice::env vdd]
set session [spice::open_session dac [spice::deck "dac bench" [harness::netlist $vdd]]]

# CS CURRENT AT EVERY CODE
# The CS gate on its hold element, as after done. M2's whole current
# flows through Rcs, so the drop across Rcs stands for it; the drawn core's devices are renamed
# by the extraction, so no device current is probed in the core.
harness::operate $session $vdd
set device "$vdd - v(outn)"
set currents {}
for {set code 0} {$code < 64} {incr code} {
    harness::set_code $session $code $vdd
    spice::send $session "op"
    lappend currents [harness::probe $session $device]
}
harness::set_code $session 32 $vdd
spice::send $session "op"
set replica [harness::probe $session @m.xtop.xdac.xmrep.msky130_fd_pr__nfet_01v8_lvt\[id\]]
set reference [harness::probe $session @m.xtop.xdac.xmna.msky130_fd_pr__nfet_01v8_lvt\[id\]]
spice::close_session $session

set dnl [dac::dnl $currents]
set inl [dac::inl $currents]
set inl_magnitudes {}
foreach error $inl { lappend inl_magnitudes [expr {abs($error)}] }

# FIGURES
spice::print dnl_min_lsb [rf::worst $dnl least]
spice::print dnl_max_lsb [rf::worst $dnl greatest]
spice::print inl_max_lsb [rf::worst $inl_magnitudes greatest]
spice::print rcs_drop_code0_mv [expr {[lindex $currents 0] * 1e3}]
spice::print rcs_drop_code32_mv [expr {[lindex $currents 32] * 1e3}]
spice::print rcs_drop_code63_mv [expr {[lindex $currents 63] * 1e3}]
spice::print step_min_percent [expr {100 * [dac::smallest_share $currents]}]
spice::print replica_code32_ua [expr {$replica * 1e6}]
spice::print reference_ua [expr {$reference * 1e6}]
