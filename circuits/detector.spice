* detector

.subckt detector inp inn store store_latch latch det_en ib dec vdd vss

* ENABLE
xen_n en_b det_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic only
xen_p en_b det_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic only

* BIAS INPUT
xib_switch ib det_en nbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; keeps pin near 0.7 V when on
* While disabled the bias current is steered into a matched dummy diode, so the pin stays near 0.7 V
* and the bias generator's mirror is not kicked when det_en toggles.
xib_dump_switch ib en_b ib_dump vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same drop as the enable switch
xib_dump ib_dump ib_dump vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; matches the bias diode
xib_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; unit finger 2/1 at 5 uA
xib_off nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirrors off when disabled
xpm_sink pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; 10 uA for pmos mirror
xpm_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; 10 uA
xpm_off pbias det_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirrors off when disabled

* GATE BIAS
* Replica of an input device on a diode gives the stage source node about 0.6 V of headroom.
xbg_source vbg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=32 ad=18.56 as=18.56 pd=146.6 ps=146.6 ; 80 uA, charges every gate and storage cap on vbg within the start-up cycles
xbg_replica vbg vbg bg_mid vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.3 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6 ; input density 2.5 uA/um
xbg_foot bg_mid bg_mid vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=32 ad=18.56 as=18.56 pd=146.6 ps=146.6 ; tail headroom
xbg_decouple vbg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; absorbs switch kicks
cw_vbg vbg vss 5f

* CASCODE BIAS
xcb_source vcasc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; 10 uA
xcb_diode vcasc vcasc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; vgs plus one vdsat
cw_vcasc vcasc vss 3f
cw_nbias nbias vss 3f

* STORE TIMING
* The input switches and stages 1 and 2 release in turn after store falls, each once a 2.5 uA mirror current
* has charged a MIM cap. The latch storage has its own control, store_latch, which the logic drops 100 ns
* after store and 50 ns before the test step. A self-timed last release moved with the bias current, from 0.6
* to 1.6 times its typical value over the corners, and came after the test step at ss_cold.
xst_n1 store_b store vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic
xst_p1 store_b store vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic
xst_n2 s0 store_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives four switch gates
xst_p2 s0 store_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives four switch gates
xst_n3 s0_b s0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives four switch gates
xst_p3 s0_b s0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives four switch gates
cw_s0 s0 vss 3f
cw_s0_b s0_b vss 3f

xd1_source d1_top pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2.5 uA from the bias mirror
xd1_up slow1 s0 d1_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic
xd1_down slow1 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; fast reset when store rises
xd1_cap slow1 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 ; 12 ns, the first release waits for stage 1
xd1_n1 s1 slow1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic
xd1_p1 s1 slow1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; logic
xd1_n2 s1_b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic
xd1_p2 s1_b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; logic
cw_s1 s1 vss 3f
cw_s1_b s1_b vss 3f

xd2_source d2_top pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2.5 uA from the bias mirror
xd2_up slow2 s1 d2_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic
xd2_down slow2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; fast reset when store rises
xd2_cap slow2 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 ; 13 ns, about three time constants of stage 2
xd2_n1 s2 slow2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic
xd2_p1 s2 slow2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; logic
xd2_n2 s2_b s2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic
xd2_p2 s2_b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; logic
cw_s2 s2 vss 3f
cw_s2_b s2_b vss 3f

* Stage 3 sets the noise bandwidth and settles slowly, so the latch storage is released only 55 to 80 ns
* after stage 2, one to two of stage 3's time constants. Stage 2's wideband noise frozen at the previous
* release is then mostly stored away.
xl3_n1 store_latch_b store_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic
xl3_p1 store_latch_b store_latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic
xl3_n2 s3 store_latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic
xl3_p2 s3 store_latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; logic
xl3_n3 s3_b s3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic
xl3_p3 s3_b s3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; logic
cw_s3 s3 vss 3f
cw_s3_b s3_b vss 3f

* INPUT SAMPLING
* A 1.2 pF input cap keeps the stage-1 gate division near 0.9, and its kT/C is stored by stage 2.
xcin_p inp g1p sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 ; 1.2 pF
xcin_n inn g1n sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 ; 1.2 pF
xsw0_pn g1p s0 vbg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tracks the LNA's DC steps within store, its charge is stored away by stage 2
xsw0_pp g1p s0_b vbg vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; carries the bias near 1.35 V, where the NMOS is weak
xsw0_nn g1n s0 vbg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tracks the LNA's DC steps within store, its charge is stored away by stage 2
xsw0_np g1n s0_b vbg vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; carries the bias near 1.35 V, where the NMOS is weak

* REST LEVEL
* While disabled, vbg is pulled to vss and each input gate to vbg, so both outputs see the same fixed load
* instead of gates left to leakage. The 200 kohm keeps the input cap off the output in the band, and the switch
* sits at the gate with the resistor returned to vbg, so it holds almost no drain voltage while g1p is sampled.
xrest_vbg vbg en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off against the 80 uA source
xrest_p_switch g1p en_b rest_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum junction on the gate
xrest_n_switch g1n en_b rest_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum junction on the gate
xrest_p_res rest_p vbg vss sky130_fd_pr__res_high_po_0p35 l=200 ; 200 kohm
xrest_n_res rest_n vbg vss sky130_fd_pr__res_high_po_0p35 l=200 ; 200 kohm

* STAGE 1
xt1_tail t1 nbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=80 ad=46.4 as=46.4 pd=366.4 ps=366.4 ; 400 uA, the detector is off after calibration
xt1_cascode c1 vcasc t1 vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=80 ad=46.4 as=46.4 pd=366.4 ps=366.4 ; cm rejection
xm1_p o1n g1p c1 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.3 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28 ; gm for noise, low vt for headroom
xm1_n o1p g1n c1 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.3 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28 ; gm for noise, low vt for headroom
xr1_p vdd o1p vss sky130_fd_pr__res_high_po w=2 l=18 ; 3 kohm
xr1_n vdd o1n vss sky130_fd_pr__res_high_po w=2 l=18 ; 3 kohm
cw_o1p o1p vss 4f
cw_o1n o1n vss 4f

* STAGE 2 STORAGE
* Stage-1 noise frozen here when s1 opens is not cancelled. The detector_noise bench estimates it with the rest of a
* decision's noise, since transient noise is silent and the offset search leaves it out.
xcc1_p o1p g2p sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 ; 0.3 pF
xcc1_n o1n g2n sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 ; 0.3 pF
xsw1_pn g2p s1 vbg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum charge
xsw1_pp g2p s1_b vbg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum charge
xsw1_nn g2n s1 vbg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum charge
xsw1_np g2n s1_b vbg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum charge

* STAGE 2
xt2_tail t2 nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 ; 40 uA
xt2_cascode c2 vcasc t2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 ; matches stage 1 bias
xm2_p o2n g2p c2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; input density 2.5 uA/um
xm2_n o2p g2n c2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; input density 2.5 uA/um
xr2_p vdd o2p vss sky130_fd_pr__res_high_po w=1 l=90 ; 30 kohm
xr2_n vdd o2n vss sky130_fd_pr__res_high_po w=1 l=90 ; 30 kohm
cw_o2p o2p vss 4f
cw_o2n o2n vss 4f

* STAGE 3 STORAGE
xcc2_p o2p g3p sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 ; 0.15 pF, stage 2 settles in 6 ns
xcc2_n o2n g3n sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 ; 0.15 pF, stage 2 settles in 6 ns
xsw2_pn g3p s2 vbg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum charge
xsw2_pp g3p s2_b vbg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum charge
xsw2_nn g3n s2 vbg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum charge
xsw2_np g3n s2_b vbg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum charge

* STAGE 3
xt3_tail t3 nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 ; 40 uA
xt3_cascode c3 vcasc t3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 ; matches stage 1 bias
xm3_p o3n g3p c3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; input density 2.5 uA/um
xm3_n o3p g3n c3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; input density 2.5 uA/um
xr3_p vdd o3p vss sky130_fd_pr__res_high_po w=1 l=90 ; 30 kohm
xr3_n vdd o3n vss sky130_fd_pr__res_high_po w=1 l=90 ; 30 kohm
xb3_cap o3p o3n sky130_fd_pr__cap_mim_m3_1 w=20.2 l=20.2 ; sets the noise bandwidth, tau near 50 ns
cw_o3p o3p vss 4f
cw_o3n o3n vss 4f

* LATCH STORAGE
xcc3_p o3p g4p sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 ; 0.3 pF against the latch gates
xcc3_n o3n g4n sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 ; 0.3 pF against the latch gates
xsw3_pn g4p s3 vbg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum charge
xsw3_pp g4p s3_b vbg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum charge
xsw3_nn g4n s3 vbg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum charge
xsw3_np g4n s3_b vbg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum charge

* STRONGARM
xla_tail la_t latch vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; fast firing
xla_in_p la_xp g4p la_t vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; 2.4 mV offset, divided by the gain
xla_in_n la_xn g4n la_t vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; 2.4 mV offset, divided by the gain
xla_cross_np la_p la_n la_xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regeneration
xla_cross_nn la_n la_p la_xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regeneration
xla_cross_pp la_p la_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regeneration
xla_cross_pn la_n la_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regeneration
xla_pre_p la_p latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge
xla_pre_n la_n latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge
xla_pre_xp la_xp latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge
xla_pre_xn la_xn latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge

* LATCH BUFFERS
* Both StrongARM outputs are buffered because the set-reset state loaded them unequally, which gave 50 uV of input offset.
xbf_p_n1 la_p_b la_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light equal load
xbf_p_p1 la_p_b la_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; light equal load
xbf_p_n2 set_b la_p_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic
xbf_p_p2 set_b la_p_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; logic
xbf_n_n1 la_n_b la_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light equal load
xbf_n_p1 la_n_b la_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; light equal load
xbf_n_n2 reset_b la_n_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic
xbf_n_p2 reset_b la_n_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; logic

* SET-RESET LATCH
* la_p falls when g4p is the higher input, which sets dec.
xsr_set_n1 q set_b sr_set vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nand
xsr_set_n2 sr_set q_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nand
xsr_set_p1 q set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nand
xsr_set_p2 q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nand
xsr_reset_n1 q_b reset_b sr_reset vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nand
xsr_reset_n2 sr_reset q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nand
xsr_reset_p1 q_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nand
xsr_reset_p2 q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nand

* OUTPUT BUFFER
xout_n1 dec_b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic
xout_p1 dec_b q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic
xout_n2 dec dec_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives a logic input
xout_p2 dec dec_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives a logic input
cw_dec dec vss 5f

.ends detector
