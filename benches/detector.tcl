set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches harness.tcl]

# LNA OUTPUT LEVELS
# DC differences at codes 0, 32 and 63, the common-mode step at injection and the smallest
# change of the step for one code, all from the whole LNA at this corner and sample.
set vdd [spice::env vdd]
set session [spice::open_session lna_levels [spice::deck "detector levels" "[harness::netlist $vdd]\nitest tap_drain tap_source dc 0 ac 0\n"]]
set lna_levels [harness::detector_levels $session $vdd]
spice::close_session $session

# SEARCH
set search_low -2e-3
set search_high 2e-3
set search_steps 12

# TIMING
# The run starts 10 ns before store falls, with store high since the new trial code. The test step
# and the latch follow the calibration sequence.
set period $harness::period
set store_end [lindex [dict get $harness::sequence store] 1]
set store_fall 10e-9
set step_time [expr {$store_fall + ([lindex [dict get $harness::sequence inj] 0] - $store_end) * $period}]
set latch_store_fall [expr {$store_fall + ([lindex [dict get $harness::sequence store_latch] 1] - $store_end) * $period}]
set latch_rise [expr {$store_fall + ([lindex [dict get $harness::sequence latch] 0] - $store_end) * $period}]
set read_time [expr {$latch_rise + 40e-9}]
set stop_time [expr {$read_time + 5e-9}]

# DECK
if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set edge 200e-12
set common [dict get $lna_levels common_step_v]

set body [string map [list @cells $cells @edge $edge @common $common \
    @store_fall $store_fall @store_end [expr {$store_fall + $edge}] \
    @latch_store_fall $latch_store_fall @latch_store_end [expr {$latch_store_fall + $edge}] \
    @step_time $step_time @step_end [expr {$step_time + 1e-9}] \
    @latch_rise $latch_rise @latch_end [expr {$latch_rise + $edge}]] {
.include "@cells"

* SUPPLY AND BIAS
* The bias comes from the bias generator, whose current moves with the corner, and the
* injector's mirror input loads its other output.
vsupply vdd 0 {vdd}
xbias vbcg vbcas ib_inj ib vdd 0 bias_gen
xinjector_load ib_inj ib_inj 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LNA OUTPUTS
* The test step (vtest) and the DC difference (vdc) are altered by the search loop.
vunit unit 0 pwl(0 0 @step_time 0 @step_end 1)
vtest test 0 0
vdc difference 0 0
bsource_p source_p 0 v = 1.4 + v(difference)/2 + v(unit)*(@common + v(test)/2)
bsource_n source_n 0 v = 1.4 - v(difference)/2 + v(unit)*(@common - v(test)/2)
rsource_p source_p inp 100
rsource_n source_n inn 100
cload_p inp 0 200f
cload_n inn 0 200f

* CONTROLS
vstore_drive store_drive 0 pwl(0 {vdd} @store_fall {vdd} @store_end 0)
vstore_latch_drive store_latch_drive 0 pwl(0 {vdd} @latch_store_fall {vdd} @latch_store_end 0)
vlatch_drive latch_drive 0 pwl(0 0 @latch_rise 0 @latch_end {vdd})
venable_drive enable_drive 0 {vdd}
xstore_buffer store_drive 0 0 vdd vdd store sky130_fd_sc_hd__buf_2
xstore_latch_buffer store_latch_drive 0 0 vdd vdd store_latch sky130_fd_sc_hd__buf_2
xlatch_buffer latch_drive 0 0 vdd vdd latch sky130_fd_sc_hd__buf_2
xenable_buffer enable_drive 0 0 vdd vdd det_en sky130_fd_sc_hd__buf_2
cdec dec 0 5f

xdut inp inn store store_latch latch det_en ib dec vdd 0 detector

.control
set noaskquit
save v(dec)
}]

set differences [dict get $lna_levels dc_difference_v]
dict for {name difference} $differences {
    append body [offset_search::control_loop $name vdc $difference vtest \
        $search_low $search_high $search_steps $stop_time $read_time $vdd]
}
append body ".endc\n"

# RUN
set output [spice::run detector [spice::deck "detector offset search" $body]]
set trials [offset_search::parse_trials $output]

# FIGURES
set offsets {}
dict for {name difference} $differences {
    if {![dict exists $trials $name]} { error "no trials recorded for $name" }
    set offset [offset_search::replay [dict get $trials $name] \
        $search_low $search_high $search_steps $vdd]
    lappend offsets $offset
    spice::print offset_${name}_v $offset
}
set code_step [dict get $lna_levels code_step_v]
spice::print code_step_v $code_step
spice::print common_step_v [dict get $lna_levels common_step_v]
spice::print offset_ratio [offset_search::ratio $offsets $code_step]
