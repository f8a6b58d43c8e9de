* injector
.subckt injector tap_drain tap_source outp in inj pre done ib vdd vss

* REFERENCE
xmib ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the 10 uA from bias_gen
xmim gatep ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd gatep gatep vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ wide units, so the replica feed stays saturated 0.3 V below vdd at ff and 1.7 V

* FLOATING SOURCE BIAS
xmrs replica_top gatep vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ 15 uA into the replica, on with pre
* The replica's drain sits 1.3 V above vss at ff, so its mirror gets no series resistor, which would
* starve the replica at 1.7 V and leave the sink larger than half the test current.
xmren gateinj preb replica_top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, for the same headroom
xmrep gateinj gateinj tap_source vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of the source, its own source on the source tap

xmrpd gateinj preb tap_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps the source off while pre is low

* CASCODE BIAS
* A second replica holds the cascode gate, because a cascode gate that dipped with the source gate
* would couple the dip into outp through Cgd.
xmrs2 cascode_top gatep vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 10 uA, on with pre
xmren2 gatecas preb cascode_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrcas2 gatecas cascode_replica vss sky130_fd_pr__res_high_po_0p35 l=30 $ 0.3 V above a source gate
xmrep2 cascode_replica cascode_replica tap_source vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same replica, its own source on the source tap
xmrpd2 cascode_replica preb tap_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FLOATING SOURCE
xmsrc source_drain gatesrc tap_source vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.5 nf=18 ad=5.22 as=5.74 pd=12.33 ps=14.13 $ 18 replicas at 15 uA, about 240 uA between the taps at tt after its lower Vds, short for a small gate charge; 18 puts the decision null within 0.25 code of the least-noise code at tt, ss_cold and ff_hot
xmcas tap_drain gatecas source_drain vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=36 ad=26.1 as=29.0 pd=56.88 ps=62.6 $ wide, short and of low threshold, so that its Vgs leaves the source enough drain voltage at ff with the pad near 0.9 V
* The source is switched at its gate, so its drain stays on the drain tap and no charge is shared
* with outp when inj rises.
xmgon gatesrc injb gateinj vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes the replica gate while inj is high
xmgonn gatesrc inj gateinj vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS half of the pass gate, since the PMOS alone is slow near 1 V at ss and -40 C
xmgoff gatesrc injb tap_source vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the source off while inj is low


* PRE-BIAS SINK
* The pre-bias devices load whatever node they drive through their output conductance while they
* conduct. On the pins that load is part of the network the test current sees. On the taps, a few tens
* of ohms from M1, it took its own share of the test current and moved the trial null by half a code
* at ff_hot.
* The sink is not cancelled at the null, so its gate is filtered to keep the bias generator's noise out of the decision.
* Through calibration the sink always conducts: from in while pre is high, and from outp, where the matched source
* feeds it, while pre is low. Neither current is switched off between decisions, so no edge of pre collapses a
* drain and kicks a filtered gate through Cgd, which left a 0.6 us tail in every decision and lifted the decision
* null by 0.6 to 1.2 codes.
xrpre ib pre_gate vss sky130_fd_pr__res_high_po_0p35 l=200 $ 200 kohm
xcpre pre_gate vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ 3.5 pF, corner near 230 kHz
xmpre pre_source pre_gate vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=15 ad=4.35 as=4.35 pd=34.35 ps=34.35 $ 15 times ib, sets the pre-bias share of the step near 0.5 at every corner
xmprec pre_drain biascas pre_source vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=1.45 pd=5.58 ps=5.58 $ holds the sink's drain while its own drain moves between in and outp
xmpsw in pre pre_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ connects the sink to the pad while pre is high
xmpsd outp idle pre_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ and to outp while pre is low
* PRE-BIAS SOURCE INTO OUTP
* A source of the sink's current into outp makes the pre-bias a floating current like the test current.
* A sink alone leaves outp where it is, while the test current pulls outp down and M1's output
* resistance takes part of it back from the pad, so the step was lopsided about the quiescent pad
* level by a share of 0.56 to 0.82 over the corners. The source feeds outp from reset until done,
* and only the sink is steered, so nothing in this path switches between decisions.
xrpfs gatep pfs_gate vss sky130_fd_pr__res_high_po_0p35 l=200 $ 200 kohm, keeps the mirror's noise out of outp
xcpfs vdd pfs_gate sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ 3.5 pF to vdd
xmpfs pfs_source pfs_gate vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=24 ad=13.92 as=13.92 pd=103.1 ps=103.1 $ near the sink's current, so the loop through outp leaves outp where it is
xmpfsw outp done pfs_source vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ on until done, small so outp gains little junction
xmcb biascas biascas vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode bias from the replica current
xmcbs biascas gatep vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* CONTROL INVERTERS
xmin0 injb inj vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip0 injb inj vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin1 preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip1 preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* idle is high while pre and done are both low
xmidn1 idle pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmidn2 idle done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmidp1 idle_mid pre vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmidp2 idle done idle_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* WIRE LOADS
cwsource source_drain vss 5f
cwgatesrc gatesrc vss 5f
cwgate gateinj vss 5f
.ends injector
