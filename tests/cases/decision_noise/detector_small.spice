* detector
.subckt detector inp inn store store_latch latch det_en ib dec vdd vss
xcin_p inp g1p cap
xcin_n inn g1n cap
xsw0_pn g1p s0 vbg vss nfet
xsw0_pp g1p s0_b vbg vdd pfet
xsw0_nn g1n s0 vbg vss nfet
xsw0_np g1n s0_b vbg vdd pfet
xcc1_p o1p g2p cap
xcc1_n o1n g2n cap
xsw1_pn g2p s1 vbg vss nfet
xsw1_pp g2p s1_b vbg vdd pfet
xsw1_nn g2n s1 vbg vss nfet
xsw1_np g2n s1_b vbg vdd pfet
xcc2_p o2p g3p cap
xcc2_n o2n g3n cap
xsw2_pn g3p s2 vbg vss nfet
xsw2_pp g3p s2_b vbg vdd pfet
xsw2_nn g3n s2 vbg vss nfet
xsw2_np g3n s2_b vbg vdd pfet
xcc3_p o3p g4p cap
xcc3_n o3n g4n cap
xsw3_pn g4p s3 vbg vss nfet
xsw3_pp g4p s3_b vbg vdd pfet
xsw3_nn g4n s3 vbg vss nfet
xsw3_np g4n s3_b vbg vdd pfet
xm1_p o1n g1p c1 vss nfet
.ends detector
