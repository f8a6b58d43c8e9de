* trim_dac
.subckt trim_dac code0 code1 code2 code3 code4 code5 det_en done vbcs vdd vss

* CONSTANT-GM REFERENCE
* xmna is a two-finger slice of M2, and the loop sets its gm against five poly units, so the unit
* current follows what M2 needs for a given gm2 Rcs over process and temperature.
xmpa ref_gate gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ four units, so one unit carries a quarter of the reference
xmpd gatep gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ diode of the unit gates
xmna ref_gate ref_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ M2's device and fingers, about 20 uA at tt, near a fifth of M2's current density against mismatch
xmnb ref_mid ref_gate ref_source vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.25 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86 $ K = 16
xmncb gatep ref_cas ref_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ cascode, holds xmnb's drain off the supply against DIBL
xmpcas ref_cas gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ one unit for the cascode bias
xmncas ref_cas ref_cas vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long diode, puts the cascode gate near 1 V
xr_ref1 ref_source ref1 vss sky130_fd_pr__res_high_po w=4 l=11.1 $ five of the core's 1 kohm units, about 5 kohm
xr_ref2 ref1 ref2 vss sky130_fd_pr__res_high_po w=4 l=11.1
xr_ref3 ref2 ref3 vss sky130_fd_pr__res_high_po w=4 l=11.1
xr_ref4 ref3 ref4 vss sky130_fd_pr__res_high_po w=4 l=11.1
xr_ref5 ref4 vss vss sky130_fd_pr__res_high_po w=4 l=11.1
xcgp vdd gatep sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds the unit gates to vdd against supply ripple

* START-UP
* The kick device pulls the unit gates down while the reference is off. Once xmna conducts,
* the sense device holds the start node near ground and the kick is off.
xmst_pull start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
xmst_sense start ref_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmst_kick gatep start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BASE CURRENT
xmbase vbcs gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 $ 20 units, puts the tt null near code 23

* BINARY UNITS
* Each bit's steering pair is scaled with its weight, so every unit sees the same drop.
* bit 0
xmu1 unit0 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ one unit, 4 um by 4 um against mismatch
xmon0 vbcs codeb0 unit0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers to the replica, one finger for each unit of the bit
xmoff0 dump0 code0 unit0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers to ground during calibration, so the unit stays saturated
xmdump0 dump0 dump_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ open after calibration, so the units that are off draw nothing
* bit 1
xmu2 unit1 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu3 unit1 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmon1 vbcs codeb1 unit1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmoff1 dump1 code1 unit1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmdump1 dump1 dump_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* bit 2
xmu4 unit2 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu5 unit2 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu6 unit2 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu7 unit2 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmon2 vbcs codeb2 unit2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xmoff2 dump2 code2 unit2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xmdump2 dump2 dump_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
* bit 3
xmu8 unit3 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu9 unit3 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu10 unit3 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu11 unit3 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu12 unit3 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu13 unit3 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu14 unit3 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu15 unit3 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmon3 vbcs codeb3 unit3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xmoff3 dump3 code3 unit3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xmdump3 dump3 dump_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
* bit 4
xmu16 unit4 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu17 unit4 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu18 unit4 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu19 unit4 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu20 unit4 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu21 unit4 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu22 unit4 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu23 unit4 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu24 unit4 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu25 unit4 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu26 unit4 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu27 unit4 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu28 unit4 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu29 unit4 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu30 unit4 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu31 unit4 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmon4 vbcs codeb4 unit4 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xmoff4 dump4 code4 unit4 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xmdump4 dump4 dump_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
* bit 5
xmu32 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu33 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu34 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu35 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu36 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu37 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu38 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu39 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu40 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu41 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu42 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu43 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu44 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu45 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu46 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu47 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu48 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu49 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu50 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu51 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu52 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu53 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu54 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu55 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu56 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu57 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu58 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu59 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu60 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu61 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu62 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmu63 unit5 gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmon5 vbcs codeb5 unit5 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86
xmoff5 dump5 code5 unit5 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86
xmdump5 dump5 dump_gate vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86

* HALF UNIT
* Off through the trials and on once det_en falls for the final settling cycle, so the applied current
* lies within half a unit of the decision null and the search rounds to the nearest code.
xmuh unith gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of a unit
xmonh vbcs det_en unith vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffh dumph det_en_b unith vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdumph dumph dump_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DUMP ENABLE
* The dump switches close while done is low, in reset too, so no unit moves gatep when a calibration
* starts. They open about 100 ns after done rises, once the CS gate is on its hold element.
xrdump done_b dump_gate vss sky130_fd_pr__res_high_po_0p35 l=200 $ 200 kohm
xcdump dump_gate vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.45 pF, tau near 100 ns with the switch gates

* CONTROL INVERTERS
xmind det_en_b det_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmipd det_en_b det_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmindn done_b done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmipdn done_b done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin0 codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip0 codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin1 codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip1 codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin2 codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip2 codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin3 codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip3 codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin4 codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip4 codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin5 codeb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip5 codeb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* CS REPLICA
xmrep vbcs vbcs vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.25 nf=4 ad=3.625 as=5.4375 pd=26.16 ps=39.24 $ four fingers of M2, 1/36 of its width, sized for matching

* WIRE LOADS
cwvbcs vbcs vss 20f
cwgatep gatep vss 30f
cwref ref_gate vss 5f
cwdump dump_gate vss 5f
.ends trim_dac
