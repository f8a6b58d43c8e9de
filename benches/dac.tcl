source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. scripts dac.tcl]

set vdd [spice::env vdd]
set session [spice::open_session dac [spice::deck "dac bench" [harness::netlist $vdd]]]

# CS CURRENT AT EVERY CODE
# Half unit on, cal low and the CS gate on its hold element, as after done.
harness::operate $session $vdd
set device @m.xtop.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt\[id\]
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
spice::print id_code0_ma [expr {[lindex $currents 0] * 1e3}]
spice::print id_code32_ma [expr {[lindex $currents 32] * 1e3}]
spice::print id_code63_ma [expr {[lindex $currents 63] * 1e3}]
spice::print step_min_percent [expr {100 * [dac::smallest_share $currents]}]
spice::print replica_code32_ua [expr {$replica * 1e6}]
spice::print reference_ua [expr {$reference * 1e6}]
