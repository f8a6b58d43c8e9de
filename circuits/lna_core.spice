* lna_core
.subckt lna_core in outp outn vbcg vbcs vbcas hold vdd vss

* COMMON GATE
xm1 outp vbcg in vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=36 ad=10.44 as=11.02 pd=31.4 ps=33.1 $ gm + gmbs near 20 mS at 2 mA
xrcg1 vdd outp vss sky130_fd_pr__res_high_po w=4 l=11.1 $ four 1 kohm units, Rcg near 250 ohm
xrcg2 vdd outp vss sky130_fd_pr__res_high_po w=4 l=11.1
xrcg3 vdd outp vss sky130_fd_pr__res_high_po w=4 l=11.1
xrcg4 vdd outp vss sky130_fd_pr__res_high_po w=4 l=11.1
xrin1 in vss vss sky130_fd_pr__res_high_po w=4 l=11.1 $ four units, Rin near 250 ohm, sets the pad near 0.5 V
xrin2 in vss vss sky130_fd_pr__res_high_po w=4 l=11.1
xrin3 in vss vss sky130_fd_pr__res_high_po w=4 l=11.1
xrin4 in vss vss sky130_fd_pr__res_high_po w=4 l=11.1

* COMMON SOURCE
xcc1 in gate2 sky130_fd_pr__cap_mim_m3_1 w=35 l=35  $ Cc near 10 pF, eta near 0.86 against M2's gate at tt
xcc2 in gate2 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc3 in gate2 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc4 in gate2 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xm2 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=720 l=0.25 nf=144 ad=104.4 as=105.9 pd=186 ps=191 $ near 90 mS at 8 mA at tt, low threshold and L above minimum, both against 1/f noise
xm3 outn vbcas cascode vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.5 pd=103 ps=108 $ cascode, wide enough to stay saturated at the top codes at ff_hot
xrcs1 vdd outn vss sky130_fd_pr__res_high_po w=4 l=11.1 $ fourteen units, Rcs near 72 ohm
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
