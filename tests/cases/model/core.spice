* two cells, a finger split and a continuation line
.subckt other in out vbcg vss
X5 out vbcg in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends other
.subckt lna_core in outp outn vbcg vbcs vbcas hold vdd vss
X0 cascode gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=72
X12 cascode gate2 vss vss
+ sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=72
X1 cascode vbcas outn vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80
X36 in vbcg outp vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=36
X7 vss in vss sky130_fd_pr__res_high_po w=4 l=11.1
X107 gate2 holdb vbcs vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
.ends lna_core
