* core_gain: lna_core alone, pad to differential output at 400 MHz, replica bias, 200 fF loads

* SUPPLY
vdd vdd 0 {vdd}

* SOURCE, BLOCK AND PAD
vsrc emf 0 dc 0 ac 1
rsrc emf port 50
cblock port in 1u
cpad in 0 0.4p

* CG BIAS
* One finger of M1 on 36 times Rin carries M1's current over 36, so vbcg holds about 2 mA in M1.
icg vdd vbcg 55.6u
xcg_replica vbcg vbcg cg_source 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcg_r1 cg_source cg_1 0 sky130_fd_pr__res_high_po w=4 l=11.1
xcg_r2 cg_1 cg_2 0 sky130_fd_pr__res_high_po w=4 l=11.1
xcg_r3 cg_2 cg_3 0 sky130_fd_pr__res_high_po w=4 l=11.1
xcg_r4 cg_3 cg_4 0 sky130_fd_pr__res_high_po w=4 l=11.1
xcg_r5 cg_4 cg_5 0 sky130_fd_pr__res_high_po w=4 l=11.1
xcg_r6 cg_5 cg_6 0 sky130_fd_pr__res_high_po w=4 l=11.1
xcg_r7 cg_6 cg_7 0 sky130_fd_pr__res_high_po w=4 l=11.1
xcg_r8 cg_7 cg_8 0 sky130_fd_pr__res_high_po w=4 l=11.1
xcg_r9 cg_8 0 0 sky130_fd_pr__res_high_po w=4 l=11.1

* CS BIAS
* One finger of M2 at M2's current over 144, about 8 mA in M2.
ics vdd vbcs 55.6u
xcs_replica vbcs vbcs 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CASCODE BIAS
* One finger of M3 over a widened M2 finger, both at the core's current density.
icas vdd vbcas 100u
xcas_replica vbcas vbcas cas_source 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas_foot cas_source cas_source 0 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.25 ad=2.61 as=2.61 pd=18.58 ps=18.58

* DEVICE UNDER TEST
* hold is high, as in normal operation after calibration.
xcore in outp outn vbcg vbcs vbcas vdd vdd 0 lna_core
cloadp outp 0 200f
cloadn outn 0 200f

.control
set num_threads=1
op
let input_dc = v(in)
let outn_dc = v(outn)
print input_dc outn_dc
ac lin 1 400meg 400meg
let gain = mag(v(outp) - v(outn)) / mag(v(in))
let gain_db = 20 * log10(gain)
print gain_db
.endc

.end
