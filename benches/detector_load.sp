* detector_load: load of the idle detector on each output at 800 MHz, after calibration

* SUPPLY
vdd vdd 0 {vdd}

* SOURCE, BLOCK AND PAD
vsrc emf 0 dc 0 ac 1
rsrc emf port 50
cblock port in 1u
cpad in 0 0.4p

* CONTROLS
* Normal operation at code 32: hold and done high, injector and detector off.
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd}
vinj inj 0 0
vpre pre 0 0
vhold hold 0 {vdd}
vstore store 0 0
vstore_latch store_latch 0 0
vlatch latch 0 0
vdet_en det_en 0 0
vdone done 0 {vdd}

* DEVICE UNDER TEST
* lna_top's wiring, with a sense source in each detector input.
xcore in outp outn tap_drain tap_source vbcg vbcs vbcas hold vdd 0 lna_core
xbias vbcg vbcas ib_inj ib_det vdd 0 bias_gen
xdac code0 code1 code2 code3 code4 code5 det_en done vbcs vdd 0 trim_dac
xinj tap_drain tap_source outp in inj pre done ib_inj vdd 0 injector
vsense_n outn det_inp 0
vsense_p outp det_inn 0
xdet det_inp det_inn store store_latch latch det_en ib_det dec vdd 0 detector
cloadp outp 0 200f
cloadn outn 0 200f
cdec dec 0 5f

* PROBE COPY
* A second detector, driven on one input at a time, gives each input's own capacitance and the coupling
* between its inputs, which the unequal output swings turn into a small difference in the circuit.
vprobe_inp probe_inp 0 dc 1.2 ac 0
vprobe_inn probe_inn 0 dc 1.3 ac 0
iprobe vdd probe_ib 10u
xprobe probe_inp probe_inn store store_latch latch det_en probe_ib probe_dec vdd 0 detector
cprobe_dec probe_dec 0 5f

.control
set num_threads=1
op
let g1p_v = v(xdet.g1p)
let g1n_v = v(xdet.g1n)
let vbg_v = v(xdet.vbg)
print g1p_v g1n_v vbg_v

* LOAD PER SIDE
* The detector's positive input is on outn. Current flows from the output into the detector.
ac lin 1 800meg 800meg
let omega = 2 * pi * 800e6
let y_outn = i(vsense_n) / v(outn)
let y_outp = i(vsense_p) / v(outp)
let load_outn_ff = imag(y_outn) / omega * 1e15
let load_outp_ff = imag(y_outp) / omega * 1e15
let load_outn_us = real(y_outn) * 1e6
let load_outp_us = real(y_outp) * 1e6
let load_mismatch_ff = abs(load_outn_ff - load_outp_ff)
print load_outn_ff load_outp_ff load_mismatch_ff load_outn_us load_outp_us

* OWN ADMITTANCE PER INPUT
alter vsrc acmag=0
alter vprobe_inp acmag=1
ac lin 1 800meg 800meg
let y_own = -1 * i(vprobe_inp)
let y_coupling = i(vprobe_inn)
let own_inp_ff = imag(y_own) / (2 * pi * 800e6) * 1e15
let coupling_ff = imag(y_coupling) / (2 * pi * 800e6) * 1e15
print own_inp_ff coupling_ff
alter vprobe_inp acmag=0
alter vprobe_inn acmag=1
ac lin 1 800meg 800meg
let y_own = -1 * i(vprobe_inn)
let own_inn_ff = imag(y_own) / (2 * pi * 800e6) * 1e15
print own_inn_ff
.endc

.end
