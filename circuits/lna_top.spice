* lna_top
.subckt lna_top in outp outn code0 code1 code2 code3 code4 code5 inj pre hold store store_latch latch det_en done dec vdd vss
xcore in outp outn tap_drain tap_source vbcg vbcs vbcas hold vdd vss lna_core
xbias vbcg vbcas ib_inj ib_det vdd vss bias_gen
xdac code0 code1 code2 code3 code4 code5 det_en done vbcs vdd vss trim_dac

* The injector's test current reaches M1 through the core's taps rather than through the pin lines.
xinj tap_drain tap_source outp in inj pre done ib_inj vdd vss injector

* The detector sees outn on its positive input, so dec is high while the CS gain is short of the null.
xdet outn outp store store_latch latch det_en ib_det dec vdd vss detector
.ends lna_top
