# Real-number model

The model (`model/lna_model.sv`) describes the LNA by its small-signal equations, with every parameter
taken from block runs at one corner. It gives the differential gain at any frequency, the test step that
the detector sees at any trial code, and the detector's decision on that step. `model/model_run.sv` wraps
it around `rtl/cal_logic.sv` itself, so the model's calibration is the logic's own search. Icarus runs both
(`iverilog -g2012`).

## Equations

The pad's conductance to ground, other than M1, is G = 1/Rs + 1/Rin. Rcg is the resistance from outp to
ac ground without M1 (Rcg itself, the balance resistor and the injector's drain), and Rcs the one from
outn. With gm2 the CS stage's transconductance at a code and eta the coupling from the pad to M2's gate:

- CG path, pad to outp: (gm1 + gmbs1 + gds1) / ((1/Rcg + gds1)(1 + j f/f_p))
- CS path, pad to outn: -eta gm2 Rcs / (1 + j f/f_n)
- Gain: the magnitude of the CG path less the CS path, with gm2 taken at the code plus the half unit
  that is on in normal operation.

The floating test current I enters the pad and leaves outp. Node equations at the pad and at outp give

- pad step: v_pad = I / (gm1 + gmbs1 + gds1 + G + gds1 G Rcg)
- step at the detector (outn less outp): v_pad (G Rcg - eta_step gm2 Rcs), with gm2 at the trial code
  and the half unit off

where Rcg in both is outp's load as the step sees it in a trial (rcg_step), and eta_step is the
coupling at 1 MHz. In a trial the pre-bias source loads outp and its sink loads the pad, which the
node equations above leave out, so rcg_step folds both into outp's load.

The null therefore lies where eta_step gm2 Rcs = Rcg (1/Rs + 1/Rin). On the rising edge of latch the detector
sets dec high when the step plus its offset plus a seeded Gaussian noise sample is positive, which
keeps the bit of a trial short of the null. Without inj the step is zero. gm2 is linear between codes
and along the end steps beyond them.

## Parameters

The `model` bench writes one file of `name value` lines in SI units (`model_parameters.txt` in its run
folder) and the model reads it by `+params=FILE`. Every value below is from the same corner, with the
drawn core from its capacitance-only extraction and the other blocks from their schematics. The
parameters that move with the code are read at one code. A first pass reads them at code 32 and runs
the model's calibration, and the second reads them again at the code that the first reached, which is
where the gain is compared. The typical values are those of the second pass at tt, read at code 27.

| Parameter | Meaning | Typical value | From |
|---|---|---|---|
| gm1, gmbs1, gds1 | M1's conductances | 18.9, 2.12, 1.26 mS | operating point in normal operation, summed over M1's fingers (gate on vbcg) |
| rin | Rin | 251 ohm | the pad's level over M1's current at the same point |
| rsource | source resistance | 50 ohm | the bench's source |
| rcg, pole_p | outp load and pole | 244 ohm, 1.96 GHz | a 1 A ac current into outp in normal operation with the pad held at ac ground: conductance at 1 MHz less gds1, capacitance from the imaginary part at 400 MHz |
| rcg_step | outp load as the step sees it | 243 ohm | a small-signal test current at 1 MHz in a trial (detector on, hold and pre high): -v(outp) / (G v(pad)) |
| rcs, pole_n | outn load and pole | 70.6 ohm, 3.36 GHz | the same at outn |
| eta, eta_step | M2's gate against the pad | 0.854, 0.850 | .ac in normal operation at 400 MHz and at 1 MHz |
| gm2_0 to gm2_63 | CS stage at each code | 57.0 to 127 mS | operating point at every code in a trial (detector on, hold and pre high), half unit off: M2's gm less what its gds takes from the cascode node |
| half_unit | half DAC unit | 0.50 code | gm2 with the half unit on in normal operation, against the same code and the next one in a trial |
| itest | test current | 282 uA | the floating source's drain current in a trial with pre and inj high |
| offset | detector offset | -0.5 uV | the negative of the `detector` bench's flip point at the DC difference of code 32 |
| noise | detector noise per decision | 39.7 uV | the `detector_noise` bench's `noise_estimate_v`, an estimate from `.noise` because devices are silent in a transient |

The detector's two benches run inside the model bench, each in a folder of its run. Without mismatch
the offset is within the search's resolution of zero.

## Agreement with the transistors

The bench runs the model's calibration with the noise seed fixed at 1, then reads the transistors' gain
at 400 MHz at the model's code in the same way as the `rf` bench (pad to differential output, half unit
on). `model.gain_error_db` is the difference, which the specification holds to 0.5 dB. The figures below
come from `signoff sim crossings/lna.toml model --corner tt,ss_cold,ff_hot,ss_hot,ff_low_supply,ss_low_passives,ff_high_passives --samples 0`
on commit ea6b735, with M2 described finger by finger (the drawn core from its capacitance-only
extraction, the other blocks from their schematics). CI prints the first three corners again.

| Corner | Model's code | Read at code | Model's null | Model's gain | Transistors' gain | Gain error |
|---|---|---|---|---|---|---|
| tt | 27 | 27 | 26.96 | 19.94 dB | 19.79 dB | 0.15 dB |
| ss_cold | 37 | 37 | 37.98 | 20.36 dB | 20.22 dB | 0.15 dB |
| ff_hot | 19 | 20 | 18.95 | 19.19 dB | 19.06 dB | 0.13 dB |
| ss_hot | 33 | 33 | 34.11 | 20.48 dB | 20.34 dB | 0.14 dB |
| ff_low_supply | 21 | 23 | 21.38 | 19.04 dB | 18.94 dB | 0.10 dB |
| ss_low_passives | 24 | 25 | 24.63 | 19.11 dB | 18.93 dB | 0.18 dB |
| ff_high_passives | 31 | 31 | 30.70 | 20.73 dB | 20.62 dB | 0.11 dB |

The model bench ran past its time-out at six of the seven corners in the whole `make crossings` run of
the same commit, where it shared the machine with every other bench, so the crossings record shows its
rows unmeasured. The time-out was raised to 20 minutes, and the run above measured it on its own.

The model reads 0.10 to 0.18 dB high at every corner. A one-off probe deck at tt, not kept, showed the
CG gate bias following the pad by about 1.3 % through M1's gate capacitance, which the model takes as
ac ground.

The null is the difference of two nearly equal terms, so 1 % in either moves it by about a code. With
the parameters read at the middle code alone, the model's null lay 1.6 codes above the transistors' at
ff_hot, where the coupling and the CS load at code 20 differ from those at code 32 by about 0.6 % and
1.3 %. Read at the first pass's code, it lies within 0.8 code of the transistors' decision null at
all seven corners (0.77 code below it at ss_cold, against the nominal `system` runs of the same
crossings run). The bench prints the transistors' small-signal step at the model's code
(`residual_transistors_uv`, in a trial with pre high) beside the model's (`residual_uv`).

The bench also holds its own code at least 4 codes from either rail (`model_rail_margin`) and its gain at
12 dB or more (`model_gain_floor`). The planted fault `tests/faults/cs_replica_doubled.patch` halves M2's
current at every code, and the model then calibrates to code 63, which `model_rail_margin` catches.
That was checked at tt only, on a patched copy with `signoff sim`.

## What the model leaves out

- The pad's pre-bias, the CS stage's square-law term and every large-signal effect: the step is linear
  in the test current.
- The code dependence of the loads, eta, the half unit and the test current, which are read at one
  code, so the model's step strays from the transistors' far from that code.
- The decision null's distance from the least-noise code, which the transistors show (`null_offset`).
  The record *Calibration yield on the model* adds it to each draw from the transistor samples.

## Logic bench

`benches/logic_tb.sv` runs `rtl/cal_logic.sv` around the model and counts failed checks, and
`benches/logic_bench.tcl` writes its parameter file, builds it in Icarus and prints `failures = N` as
the `logic` bench. The file has round values near the typical corner's and a gm2 that is linear in the
code, so a shift of the codes places the null exactly. The expected code is the floor of the null, or of
the null moved by the offset, within 0 to 63. The testbench checks:

- nulls just above and just below whole codes, and fractional ones,
- nulls beyond both rails and within a code and a half of them,
- detector offsets of both signs, of less than a code and of more than two,
- rst_n pulled low in the middle of a decision and in its latch cycle, with every output back at its
  reset state at once and a full calibration after the release,
- after every clock edge, the code and every control against the decision table in the Calibration
  section of *Inductorless noise-cancelling balun LNA in SKY130*, which `rtl/cal_logic.sv` repeats,
  and the start-up cycles, the final cycle, done on the 62nd edge and the outputs held for 40 edges
  after it.

The planted fault `tests/faults/bit_kept_inverted.patch` keeps each bit on the inverse of dec, and the
bench then reports 1555 failed checks (checked on a patched copy with `signoff sim`).
