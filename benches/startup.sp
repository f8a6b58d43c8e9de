* startup: bias settling and pad charging after a 10 us supply ramp, from the calibration logic's reset state
.include ../circuits/lna_top.spice

* SUPPLY RAMP
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.1

* INPUT BLOCK AND SOURCE
cblock in pad_source 1u
rsource pad_source 0 50

* CONTROLS
* Every control is held through 10 kohm at its level while rst_n is low: code 32, and hold, store, pre,
* inj, latch and det_en low, so the CS gate follows the DAC through the bypass and the detector is off.
rcode0 code0 0 10k
rcode1 code1 0 10k
rcode2 code2 0 10k
rcode3 code3 0 10k
rcode4 code4 0 10k
rcode5 code5 vdd 10k
rinj inj 0 10k
rpre pre 0 10k
rhold hold 0 10k
rstore store 0 10k
rstore_latch store_latch 0 10k
rlatch latch 0 10k
rdet_en det_en 0 10k
rdone done 0 10k

* DEVICE UNDER TEST
xtop in outp outn code0 code1 code2 code3 code4 code5 inj pre hold store store_latch latch det_en done dec vdd 0 lna_top
coutp outp 0 200f
coutn outn 0 200f
cdec dec 0 10f

.save v(xtop.xbias.ref_source) v(xtop.xbias.replica_source) v(xtop.xdac.ref_source) v(in)
.save v(xtop.vbcg) v(xtop.vbcas) v(xtop.vbcs) v(xtop.xinj.pre_gate) v(xtop.xinj.pfs_gate)
.save @m.xtop.xbias.xmp_inj.msky130_fd_pr__pfet_01v8[id] @m.xtop.xbias.xmp_det.msky130_fd_pr__pfet_01v8[id]
.tran 0.1u 1m 0 0.1u

.control
set num_threads=1
run

* BIAS CURRENTS
* The voltages on the reference and replica resistors stand for the currents. The replica current sets
* M1's and follows the mirror gate filter, and the trim DAC's own reference sets M2's, so those two are
* timed for settle_us and the later one counts. The last exit from the 2 % band is taken, and a current
* that never settles leaves the measure empty and voids the run.
meas tran ref_final find v(xtop.xbias.ref_source) at=1m
let ref_error = abs(v(xtop.xbias.ref_source) / ref_final - 1)
meas tran ref_last when ref_error=0.02 cross=last
let ref_settle_us = (ref_last - 10u) * 1e6

meas tran replica_final find v(xtop.xbias.replica_source) at=1m
let replica_error = abs(v(xtop.xbias.replica_source) / replica_final - 1)
meas tran replica_last when replica_error=0.02 cross=last
let replica_settle_us = (replica_last - 10u) * 1e6

meas tran dac_final find v(xtop.xdac.ref_source) at=1m
let dac_error = abs(v(xtop.xdac.ref_source) / dac_final - 1)
meas tran dac_last when dac_error=0.02 cross=last
let dac_settle_us = (dac_last - 10u) * 1e6

let settle_us = replica_settle_us
if dac_settle_us > settle_us
  let settle_us = dac_settle_us
end
if settle_us < 0
  let settle_us = 0
end

* The injector's and detector's 10 uA feeds, from the mirror outputs' drain currents.
let inj_bias = @m.xtop.xbias.xmp_inj.msky130_fd_pr__pfet_01v8[id]
meas tran inj_bias_final find inj_bias at=1m
let inj_bias_error = abs(inj_bias / inj_bias_final - 1)
meas tran inj_bias_last when inj_bias_error=0.02 cross=last
let inj_bias_settle_us = (inj_bias_last - 10u) * 1e6

let det_bias = @m.xtop.xbias.xmp_det.msky130_fd_pr__pfet_01v8[id]
meas tran det_bias_final find det_bias at=1m
let det_bias_error = abs(det_bias / det_bias_final - 1)
meas tran det_bias_last when det_bias_error=0.02 cross=last
let det_bias_settle_us = (det_bias_last - 10u) * 1e6

* BIAS VOLTAGES
* A gate bias counts as settled within 2 mV of its final value. With I/gm near 0.1 V for M1 and M2,
* that is about 2 % of their currents, and it bounds M2's drain through the cascode just as tightly.
meas tran vbcg_final find v(xtop.vbcg) at=1m
let vbcg_error = abs(v(xtop.vbcg) - vbcg_final) - 2m
meas tran vbcg_last when vbcg_error=0 cross=last
let vbcg_settle_us = (vbcg_last - 10u) * 1e6

meas tran vbcas_final find v(xtop.vbcas) at=1m
let vbcas_error = abs(v(xtop.vbcas) - vbcas_final) - 2m
meas tran vbcas_last when vbcas_error=0 cross=last
let vbcas_settle_us = (vbcas_last - 10u) * 1e6

meas tran vbcs_final find v(xtop.vbcs) at=1m
let vbcs_error = abs(v(xtop.vbcs) - vbcs_final) - 2m
meas tran vbcs_last when vbcs_error=0 cross=last
let vbcs_settle_us = (vbcs_last - 10u) * 1e6

* The pre-bias sink and source run from reset on, so their filtered gates must also have settled before
* the first decision.
meas tran pre_gate_final find v(xtop.xinj.pre_gate) at=1m
let pre_gate_error = abs(v(xtop.xinj.pre_gate) - pre_gate_final) - 2m
meas tran pre_gate_last when pre_gate_error=0 cross=last
let pre_gate_settle_us = (pre_gate_last - 10u) * 1e6

meas tran pfs_gate_final find v(xtop.xinj.pfs_gate) at=1m
let pfs_gate_error = abs(v(xtop.xinj.pfs_gate) - pfs_gate_final) - 2m
meas tran pfs_gate_last when pfs_gate_error=0 cross=last
let pfs_gate_settle_us = (pfs_gate_last - 10u) * 1e6

* SLOWEST BIAS
let bias_times = vector(10)
let bias_times[0] = ref_settle_us
let bias_times[1] = replica_settle_us
let bias_times[2] = dac_settle_us
let bias_times[3] = inj_bias_settle_us
let bias_times[4] = det_bias_settle_us
let bias_times[5] = vbcg_settle_us
let bias_times[6] = vbcas_settle_us
let bias_times[7] = vbcs_settle_us
let bias_times[8] = pre_gate_settle_us
let bias_times[9] = pfs_gate_settle_us
let bias_settle_us = vecmax(bias_times)
if bias_settle_us < 0
  let bias_settle_us = 0
end

* PAD
* The band is 1 % of the final pad voltage, or 5 mV when that is wider.
meas tran pad_final find v(in) at=1m
let pad_band = 0.01 * pad_final
if pad_band < 5e-3
  let pad_band = 5e-3
end
let pad_error = abs(v(in) - pad_final) - pad_band
meas tran pad_last when pad_error=0 cross=last
let pad_settle_us = (pad_last - 10u) * 1e6

print settle_us ref_settle_us replica_settle_us dac_settle_us pad_settle_us
print inj_bias_settle_us det_bias_settle_us vbcg_settle_us vbcas_settle_us vbcs_settle_us bias_settle_us
print pre_gate_settle_us pfs_gate_settle_us
.endc

.end
