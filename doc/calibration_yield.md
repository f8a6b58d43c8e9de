# Calibration yield on the model

Every figure here comes from the real-number model (`model/lna_model.sv` with `rtl/cal_logic.sv` in
Icarus), not from the transistors. The last step of `make calibration-yield` wrote this record on
2026-12-24 at commit 18b7141, from the runs of its first two steps. Each corner's model takes its parameters
from the nominal `model` bench at that corner, and its spreads from CI's 8 mismatch samples (seeds
1 to 8) of the `system` and `detector` benches. 1000 draws a corner start from seed 1.

Each draw moves the decision null by a Gaussian number of codes, gives the detector a Gaussian
offset, and adds the model's Gaussian detector noise to every decision. The least-noise code of a draw
is the code nearest its null once the half unit is on, less a Gaussian distance between the
transistors' decision null and their least-noise code. A draw misses when its code lies more than one
code from that least-noise code.

| Corner | Null spread, codes | Offset spread, uV | Noise, uV | Null offset, codes | P(\|code error\| > 1) | Code errors | Codes, mean and sigma | Codes, range |
|---|---|---|---|---|---|---|---|---|
| tt | 2.44 | 12.7 | 39.7 | -0.09, sigma 0.12 | 0 of 1000 | -1: 128, +0: 840, +1: 32 | 26.2, 2.40 | 18 to 33 |
| ss_cold | 3.90 | 14.3 | 40.6 | +0.08, sigma 0.18 | 0 of 1000 | -1: 75, +0: 777, +1: 148 | 35.8, 3.85 | 24 to 47 |
| ff_hot | 1.63 | 35.5 | 43.2 | +0.16, sigma 0.08 | 0 of 1000 | -1: 2, +0: 787, +1: 211 | 18.8, 1.62 | 14 to 24 |

## Where the spreads come from

- Null spread: the sample standard deviation of `system.decision_null` over the 8 samples.
- Offset spread: the sample standard deviation of `detector.offset_code32_v` over the 8 samples,
  the flip point at the DC difference of code 32, which is also the model's nominal offset.
- Noise: the model's own parameter, `detector_noise.noise_estimate_v` of the nominal run. It is an
  estimate from `.noise`, because devices are silent in a transient.
- Null offset: the mean and sample standard deviation of `system.null_offset_signed_codes` over
  the 8 samples, the decision null less half a code above the fractional least-noise code.

Eight samples give each spread to within about a quarter of its value. The model's gm2 table, loads
and test current are the nominal ones, so a draw moves the null and not the size of a code step.
