* lna_core
.subckt lna_core in outp outn tap_drain tap_source vbcg vbcs vbcas hold vdd vss

* COMMON GATE
xm1 outp vbcg in vss sky130_fd_pr__nfet_01v8 w=108 l=0.15 nf=36 ad=15.66 as=16.53 pd=43.4 ps=45.8 $ 36 fingers of 3 um at 1.5 mA, wide enough that Rin || 1/(gm + gmbs) stays near 50 ohm (S11 -8.5 to -10.5 dB over the corners)
xrcg1 vdd outp vss sky130_fd_pr__res_high_po w=4 l=11.1 $ four 1 kohm units, Rcg near 250 ohm
xrcg2 vdd outp vss sky130_fd_pr__res_high_po w=4 l=11.1
xrcg3 vdd outp vss sky130_fd_pr__res_high_po w=4 l=11.1
xrcg4 vdd outp vss sky130_fd_pr__res_high_po w=4 l=11.1
xrin1 in vss vss sky130_fd_pr__res_high_po w=4 l=11.1 $ two units, Rin near 500 ohm: its own noise and its share in M2's noise fall with Rs/Rin; sets the pad near 0.75 V
xrin2 in vss vss sky130_fd_pr__res_high_po w=4 l=11.1

* INJECTOR TAPS
* The test current enters at M1's drain straps and where all of M1's source current meets the input
* network, over lines of their own. A wide poly net tie near each pin keeps each tap a net of its own,
* in series with the injector's current sources, and leaves the injector's pre-bias devices a few ohms
* from M1.
xtie_drain outp tap_drain sky130_fd_pr__res_generic_po w=12 l=1.65
xtie_source in tap_source sky130_fd_pr__res_generic_po w=12 l=1.65

* COMMON SOURCE
xcc1 in gate2 sky130_fd_pr__cap_mim_m3_1 w=35 l=35  $ Cc near 10 pF, eta near 0.86 against M2's gate at tt
xcc2 in gate2 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc3 in gate2 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc4 in gate2 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
* M2 is described finger by finger, as it is drawn, because the kit's corner shift of the threshold
* follows the instance's w, which for a single nf=144 device is the total width of 900 um.
xm2_1 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91 $ 144 fingers of 6.25 um, near 100 mS at 7.2 mA at tt, low threshold and L above minimum, both against 1/f noise; 900 um in all, against the fall of the null with frequency when hot
xm2_2 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_3 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_4 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_5 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_6 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_7 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_8 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_9 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_10 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_11 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_12 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_13 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_14 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_15 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_16 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_17 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_18 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_19 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_20 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_21 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_22 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_23 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_24 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_25 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_26 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_27 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_28 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_29 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_30 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_31 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_32 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_33 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_34 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_35 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_36 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_37 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_38 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_39 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_40 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_41 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_42 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_43 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_44 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_45 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_46 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_47 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_48 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_49 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_50 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_51 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_52 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_53 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_54 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_55 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_56 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_57 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_58 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_59 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_60 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_61 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_62 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_63 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_64 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_65 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_66 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_67 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_68 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_69 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_70 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_71 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_72 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_73 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_74 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_75 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_76 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_77 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_78 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_79 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_80 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_81 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_82 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_83 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_84 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_85 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_86 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_87 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_88 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_89 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_90 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_91 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_92 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_93 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_94 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_95 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_96 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_97 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_98 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_99 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_100 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_101 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_102 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_103 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_104 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_105 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_106 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_107 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_108 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_109 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_110 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_111 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_112 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_113 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_114 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_115 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_116 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_117 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_118 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_119 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_120 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_121 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_122 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_123 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_124 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_125 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_126 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_127 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_128 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_129 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_130 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_131 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_132 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_133 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_134 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_135 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_136 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_137 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_138 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_139 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_140 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_141 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_142 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_143 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm2_144 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 ad=0.90625 as=2.0625 pd=6.54 ps=6.91
xm3 outn vbcas cascode vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.5 pd=103 ps=108 $ cascode, wide enough to stay saturated at the top codes at ff_hot
xrcs1 vdd outn vss sky130_fd_pr__res_high_po w=4 l=11.1 $ sixteen units, Rcs near 62 ohm, so that the null takes more gm2 and M2's noise falls against the gain
xrcs2 vdd outn vss sky130_fd_pr__res_high_po w=4 l=11.1
xrcs3 vdd outn vss sky130_fd_pr__res_high_po w=4 l=11.1
xrcs4 vdd outn vss sky130_fd_pr__res_high_po w=4 l=11.1
xrcs5 vdd outn vss sky130_fd_pr__res_high_po w=4 l=11.1
xrcs6 vdd outn vss sky130_fd_pr__res_high_po w=4 l=11.1
xrcs7 vdd outn vss sky130_fd_pr__res_high_po w=4 l=11.1
xrcs8 vdd outn vss sky130_fd_pr__res_high_po w=4 l=11.1
xrcs9 vdd outn vss sky130_fd_pr__res_high_po w=4 l=11.1
xrcs10 vdd outn vss sky130_fd_pr__res_high_po w=4 l=11.1
xrcs11 vdd outn vss sky130_fd_pr__res_high_po w=4 l=11.1
xrcs12 vdd outn vss sky130_fd_pr__res_high_po w=4 l=11.1
xrcs13 vdd outn vss sky130_fd_pr__res_high_po w=4 l=11.1
xrcs14 vdd outn vss sky130_fd_pr__res_high_po w=4 l=11.1
xrcs15 vdd outn vss sky130_fd_pr__res_high_po w=4 l=11.1
xrcs16 vdd outn vss sky130_fd_pr__res_high_po w=4 l=11.1

* SUPPLY BALANCE
* outn follows the supply about 3 % less than outp, through M2's drain, so outp is given a matching
* loss. A blocking capacitor would leave the test step, which settles past its corner, without the
* load that the band sees, so the resistor goes straight to vss; the poly tracks Rcg.
xrbal outp vss vss sky130_fd_pr__res_high_po_0p35 l=8.5 $ near 8 kohm, about 160 uA

* HOLD ELEMENT AND BYPASS
xrh1 vbcs hold1 vss sky130_fd_pr__res_high_po_0p35 l=600  $ ten in series, 6 Mohm against 10 pF, tau near 60 us
xrh2 hold1 hold2 vss sky130_fd_pr__res_high_po_0p35 l=600
xrh3 hold2 hold3 vss sky130_fd_pr__res_high_po_0p35 l=600
xrh4 hold3 hold4 vss sky130_fd_pr__res_high_po_0p35 l=600
xrh5 hold4 hold5 vss sky130_fd_pr__res_high_po_0p35 l=600
xrh6 hold5 hold6 vss sky130_fd_pr__res_high_po_0p35 l=600
xrh7 hold6 hold7 vss sky130_fd_pr__res_high_po_0p35 l=600
xrh8 hold7 hold8 vss sky130_fd_pr__res_high_po_0p35 l=600
xrh9 hold8 hold9 vss sky130_fd_pr__res_high_po_0p35 l=600
xrh10 hold9 gate2 vss sky130_fd_pr__res_high_po_0p35 l=600
xmby gate2 holdb vbcs vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=6 ps=9 $ bypass, settles Cc within a cycle
xmbyd gate2 hold gate2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ half-size dummy, takes back the bypass channel charge as hold rises
xmhn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ bypass driver
xmhp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4 ps=4

.ends lna_core
