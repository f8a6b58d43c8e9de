* bias_gen
.subckt bias_gen vbcg vbcas ib_inj ib_det vdd vss

* CONSTANT-GM REFERENCE
* Both branches carry about 23 uA at tt, and gm of xmn_ref_a is set by the poly resistor alone.
xmp_ref_a ref_gate ref_drain vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=20 ad=6.09 as=6.09 pd=48.09 ps=48.09 $ unit finger w=2 l=1, weak inversion for headroom
xmp_ref_b ref_drain ref_drain vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=20 ad=6.09 as=6.09 pd=48.09 ps=48.09 $ mirror diode, 20 fingers
xmn_ref_a ref_gate ref_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=1 keeps DIBL out of the loop
xmn_ref_b ref_drain ref_gate ref_source vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45 $ K = 4
xr_ref1 ref_source ref1 vss sky130_fd_pr__res_high_po w=4 l=8.6 $ seven units of the core's Rin unit, 5.6 kohm
xr_ref2 ref1 ref2 vss sky130_fd_pr__res_high_po w=4 l=8.6
xr_ref3 ref2 ref3 vss sky130_fd_pr__res_high_po w=4 l=8.6
xr_ref4 ref3 ref4 vss sky130_fd_pr__res_high_po w=4 l=8.6
xr_ref5 ref4 ref5 vss sky130_fd_pr__res_high_po w=4 l=8.6
xr_ref6 ref5 ref6 vss sky130_fd_pr__res_high_po w=4 l=8.6
xr_ref7 ref6 vss vss sky130_fd_pr__res_high_po w=4 l=8.6

* START-UP
* The kick device pulls the mirror diode down while the reference is off. Once xmn_ref_a conducts,
* the sense device holds the start node near 15 mV and the kick leakage is below 10 pA.
xmp_start_pull start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
xmn_start_sense start ref_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_start_kick ref_drain start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRROR GATE FILTER
* The CG replica and the current outputs follow the reference within the supply ramp. Their gate noise cancels
* at the null (vbcg and the floating test and pre-bias currents) or does not reach the LNA (detector bias), so
* the cascode bias, whose noise does reach the detector, has its own slow filter below.
xr_gate ref_drain mirror_gate vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm
xc_gate1 mirror_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF to vdd, tau near 0.3 us with the mirror gates

* CG REPLICA
* One eighteenth of M1 on eighteen times Rin, so vbcg carries M1's body effect and M1 runs at 18 times this current.
xmp_replica replica mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=75 ad=21.97 as=21.97 pd=173.5 ps=173.5 $ 3.75 x reference, about 85 uA
xmn_replica replica replica replica_source vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=8.87 ps=8.87 $ M1 / 18, same finger width
xr_replica1 replica_source replica1 vss sky130_fd_pr__res_high_po w=4 l=11.1 $ nine units of the core's Rin unit in series, 18 x Rin
xr_replica2 replica1 replica2 vss sky130_fd_pr__res_high_po w=4 l=11.1
xr_replica3 replica2 replica3 vss sky130_fd_pr__res_high_po w=4 l=11.1
xr_replica4 replica3 replica4 vss sky130_fd_pr__res_high_po w=4 l=11.1
xr_replica5 replica4 replica5 vss sky130_fd_pr__res_high_po w=4 l=11.1
xr_replica6 replica5 replica6 vss sky130_fd_pr__res_high_po w=4 l=11.1
xr_replica7 replica6 replica7 vss sky130_fd_pr__res_high_po w=4 l=11.1
xr_replica8 replica7 replica8 vss sky130_fd_pr__res_high_po w=4 l=11.1
xr_replica9 replica8 vss vss sky130_fd_pr__res_high_po w=4 l=11.1
* The replica PMOS nears triode at ff_hot, so its drain follows vdd, and the filter carries M1's supply rejection.
xr_vbcg replica vbcg vss sky130_fd_pr__res_high_po w=1 l=90 $ 30 kohm
xc_vbcg1 vbcg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 10 pF to vss in two plates, tau near 300 ns
xc_vbcg2 vbcg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* CASCODE BIAS
* The resistor drop follows the reference current, which rises where M2's overdrive does, so M2 keeps
* at least 0.2 V above its saturation voltage.
* The cascode PMOS takes its gate from a copy of the reference's second branch through a slow filter. The copy
* charges the filter, so the reference and the mirror gate are not pulled while it settles (about 40 us after
* the ramp, far inside the reset wait). Its NMOS is degenerated as xmn_ref_b is, so xmn_ref_a's flicker noise
* reaches it as weakly as it reaches ref_drain, and its drain sits where ref_drain does, so the copy is exact.
xmn_cas_copy cas_diode ref_gate cas_copy_source vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45 $ as xmn_ref_b
xr_cas_copy1 cas_copy_source cas_copy1 vss sky130_fd_pr__res_high_po w=4 l=8.6 $ as xr_ref1 to xr_ref7
xr_cas_copy2 cas_copy1 cas_copy2 vss sky130_fd_pr__res_high_po w=4 l=8.6
xr_cas_copy3 cas_copy2 cas_copy3 vss sky130_fd_pr__res_high_po w=4 l=8.6
xr_cas_copy4 cas_copy3 cas_copy4 vss sky130_fd_pr__res_high_po w=4 l=8.6
xr_cas_copy5 cas_copy4 cas_copy5 vss sky130_fd_pr__res_high_po w=4 l=8.6
xr_cas_copy6 cas_copy5 cas_copy6 vss sky130_fd_pr__res_high_po w=4 l=8.6
xr_cas_copy7 cas_copy6 vss vss sky130_fd_pr__res_high_po w=4 l=8.6
xmp_cas_diode cas_diode cas_diode vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=20 ad=6.09 as=6.09 pd=48.09 ps=48.09 $ as xmp_ref_b, about 23 uA
xr_cas_gate cas_diode cas_gate vss sky130_fd_pr__res_high_po w=0.35 l=400 $ 400 kohm
xc_cas_gate1 cas_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 7.2 pF to vdd in four plates, corner near 40 kHz with the cascode PMOS gate
xc_cas_gate2 cas_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_cas_gate3 cas_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_cas_gate4 cas_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* The replica runs eight fingers at 25 uA each, because a single short finger's flicker noise on vbcas
* reached the detector in the 1 to 3 MHz band, below the vbcas filter's corner.
xmp_cascode cascode cas_gate vdd vdd sky130_fd_pr__pfet_01v8 w=352 l=1 nf=176 ad=53.36 as=53.36 pd=421.36 ps=421.36 $ 8.8 x reference, about 200 uA
xmn_cascode cascode cascode cascode_source vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 $ cascode replica at about its current density
xr_cascode1 cascode_source vss vss sky130_fd_pr__res_high_po w=1 l=50 $ seven 16 kohm in parallel, sets M2's drain
xr_cascode2 cascode_source vss vss sky130_fd_pr__res_high_po w=1 l=50
xr_cascode3 cascode_source vss vss sky130_fd_pr__res_high_po w=1 l=50
xr_cascode4 cascode_source vss vss sky130_fd_pr__res_high_po w=1 l=50
xr_cascode5 cascode_source vss vss sky130_fd_pr__res_high_po w=1 l=50
xr_cascode6 cascode_source vss vss sky130_fd_pr__res_high_po w=1 l=50
xr_cascode7 cascode_source vss vss sky130_fd_pr__res_high_po w=1 l=50
* The filter's corner near 1.7 MHz keeps the bias noise out of the detector's band. A kick from the cascode at a
* new trial code is four times smaller than with the earlier 5 pF and settles within the decision (about 5 time constants).
xr_vbcas cascode vbcas vss sky130_fd_pr__res_high_po w=1 l=12 $ 4.6 kohm
xc_vbcas1 vbcas vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 20 pF to vss in four plates, tau near 92 ns
xc_vbcas2 vbcas vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc_vbcas3 vbcas vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc_vbcas4 vbcas vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* CURRENT OUTPUTS
xmp_inj ib_inj mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ 9/20 of the reference, 10 uA
xmp_det ib_det mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9

* WIRE LOADS
cw_mirror_gate mirror_gate vss 8f
cw_cas_gate cas_gate vss 8f
cw_cas_diode cas_diode vss 3f
cw_ref_drain ref_drain vss 3f
cw_replica replica vss 3f
cw_vbcg vbcg vss 10f
cw_vbcas vbcas vss 10f
cw_ib_inj ib_inj vss 8f
cw_ib_det ib_det vss 8f
.ends bias_gen
