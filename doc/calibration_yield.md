# Calibration yield on the model

Every figure here comes from the real-number model (`model/lna_model.sv` with `rtl/cal_logic.sv` in
Icarus), not from the transistors. `make calibration-yield` wrote this record on 2026-12-25 at commit c84f108,
from the sample runs in `build/signoff/lna` and the model runs in `build/signoff/lna`. Each corner's model takes its
parameters from the nominal `model` bench at that corner, and its spreads from the 8 mismatch samples
(seeds 1 to 8) of the `system` and `detector` benches. 1000 draws a corner start from seed 1.

Each draw moves the decision null by a Gaussian number of codes, gives the detector a Gaussian
offset, and adds the model's Gaussian detector noise to every decision. The least-noise code of a draw
is the code nearest its null once the half unit is on, less a Gaussian distance between the
transistors' decision null and their least-noise code. A draw misses when its code lies more than one
code from that least-noise code.

| Corner | Null spread, codes | Offset spread, uV | Noise, uV | Null offset, codes | P(\|code error\| > 1) | Code errors | Codes, mean and sigma | Codes, range |
|---|---|---|---|---|---|---|---|---|
| tt | 2.70 | 12.9 | 40.4 | -0.06, sigma 0.08 | 0 of 1000 | -1: 71, +0: 904, +1: 25 | 23.4, 2.67 | 15 to 31 |
| ss_cold | 4.56 | 14.3 | 41.1 | +0.08, sigma 0.13 | 0 of 1000 | -1: 52, +0: 822, +1: 126 | 34.0, 4.49 | 20 to 48 |
| ff_hot | 1.76 | 37.2 | 44.2 | +0.45, sigma 0.09 | 0 of 1000 | +0: 477, +1: 523 | 16.1, 1.75 | 10 to 21 |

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
