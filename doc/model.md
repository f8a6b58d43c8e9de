# Real-number model

The model (`model/lna_model.sv`) describes the LNA by its small-signal equations, with every parameter
taken from block runs at one corner. It gives the differential gain at any frequency, the test step that
the detector sees at any trial code, and the detector's decision on that step. `model/model_run.sv` wraps
it around `rtl/cal_logic.sv` itself, so the model's calibration is the logic's own search. Icarus runs both
(`iverilog -g2012`).

## Equations

The input node is where M1's sources meet Rin, Cc and the line from the pad, the landing of the injector's
source tap. Its conductance to ground, other than M1, is G = 1/(Rs + Rline) + 1/Rin, where Rline is the
pad's line. Rcg is the resistance from outp to ac ground without M1 (Rcg itself, the balance resistor and
the injector's drain), and Rcs the one from outn. M1 reaches the input node through rs1 and M2 reaches vss
through rs2, the contacts, strips and buses that the drawn core puts under each, so M1 conducts
g1 = (gm1 + gmbs1 + gds1) / (1 + (gm1 + gmbs1 + gds1) rs1) and the CS stage g2 = gm2 / (1 + gm2 rs2), with
gm2 the CS stage's transconductance at a code. eta is the coupling from the input node to M2's gate and
line the input node against the pad at 400 MHz:

- CG path, input node to outp: g1 / ((1/Rcg + gds1)(1 + j f/f_p))
- CS path, input node to outn: -eta g2 Rcs / (1 + j f/f_n)
- Gain, pad to differential output: line times the magnitude of the CG path less the CS path, with gm2
  taken at the code plus the half unit that is on in normal operation.

The floating test current I enters the input node and leaves outp. Node equations at the input node and at
outp give

- input step: v_in = I / (g1 + G + gds1 G Rcg)
- step at the detector (outn less outp): v_in (G Rcg - eta_step g2 Rcs), with gm2 at the trial code
  and the half unit off

where Rcg in both is outp's load as the step sees it in a trial (rcg_step), and eta_step is the
coupling at 1 MHz. In a trial the pre-bias source loads outp and its sink loads the pad, which the
node equations above leave out, so rcg_step folds both into outp's load.

The null therefore lies where eta_step g2 Rcs = Rcg G. On the rising edge of latch the detector
sets dec high when the step plus its offset plus a seeded Gaussian noise sample is positive, which
keeps the bit of a trial short of the null. Without inj the step is zero. gm2 is linear between codes
and along the end steps beyond them.

## Parameters

The `model` bench writes one file of `name value` lines in SI units (`model_parameters.txt` in its run
folder) and the model reads it by `+params=FILE`. Every value below is from the same corner, with the
drawn core from its reduced resistance and capacitance extraction and the other blocks from their
schematics. The parameters that move with the code are read at one code. A first pass reads them at code
32 and runs the model's calibration, and the second reads them again at the code that the first reached,
which is where the gain is compared. The typical values are those of the second pass at tt, read at code 23,
from `signoff sim signoff/lna.toml model --corner tt --samples 0`.

| Parameter | Meaning | Typical value | From |
|---|---|---|---|
| gm1, gmbs1, gds1 | M1's conductances | 18.6, 2.09, 1.24 mS | operating point in normal operation, M1 found by its gate on vbcg |
| rin | Rin | 256 ohm | the pad's level over M1's current at the same point |
| rsource | source resistance | 50 ohm | the bench's source |
| line, rline | the pad's line | 0.977, 1.15 ohm | the input node (the source tap, which carries no current with the injector off) against the pad at 400 MHz; at 1 MHz the pad's drop to the input node over the source's current (emf - pad) / Rs |
| rs1, rs2 | source resistances under M1 and M2 | 7.5, 1.03 ohm | the CG gain outp / v_in and the CS gain outn / v(gate2) at 1 MHz in normal operation, against g1 over outp's conductance and gm2 with the half unit on over Rcs |
| rcg, pole_p | outp load and pole | 268 ohm, 1.73 GHz | a 1 A ac current into outp in normal operation with the pad held at ac ground: conductance at 1 MHz less gds1, capacitance from the imaginary part at 400 MHz |
| rcg_step | outp load as the step sees it | 246 ohm | a small-signal test current between the taps at 1 MHz in a trial (detector on, hold and pre high): -v(outp) / (G v_in), with v_in from the pad's step through the line |
| rcs, pole_n | outn load and pole | 76.8 ohm, 3.23 GHz | the same at outn |
| eta, eta_step | M2's gate against the input node | 0.822, 0.818 | .ac in normal operation at 400 MHz and at 1 MHz |
| gm2_0 to gm2_63 | CS stage at each code | 59.9 to 140 mS | operating point at every code in a trial (detector on, hold and pre high), half unit off: M2's gm less what its gds takes from the cascode node |
| half_unit | half DAC unit | 0.50 code | gm2 with the half unit on in normal operation, against the same code and the next one in a trial |
| itest | test current | 281 uA | the floating source's drain current in a trial with pre and inj high |
| offset | detector offset | -0.5 uV | the negative of the `detector` bench's flip point at the DC difference of code 32 |
| noise | detector noise per decision | 40.4 uV | the `detector_noise` bench's `noise_estimate_v`, an estimate from `.noise` because devices are silent in a transient |

rs1 is large because M1's channel current leaves each finger through its own diffusion contacts and then
runs along the source bus to the one strap. On the layout before the wide input wiring, the model without
rs1 and rs2 read the gain 1.2 dB high and calibrated seven codes low at tt.

The detector's two benches run inside the model bench, each in a folder of its run. Without mismatch
the offset is within the search's resolution of zero.

## Agreement with the transistors

The bench runs the model's calibration with the noise seed fixed at 1, then reads the transistors' gain
at 400 MHz at the model's code in the same way as the `rf` bench (pad to differential output, half unit
on). `model.gain_error_db` is the difference, which the specification holds to 0.5 dB. The figures below
come from nominal runs, `signoff sim signoff/lna.toml model --corner C --samples 0` at the three corners of
CI and `signoff sim crossings/lna.toml model --corner C --samples 0` at the crossings, one corner at a time,
on the design of commit 6e0d871 (the drawn core from its reduced resistance and capacitance extraction,
the other blocks from their schematics). CI prints the first three corners again.

| Corner | Model's code | Read at code | Model's null | Model's gain | Transistors' gain | Gain error |
|---|---|---|---|---|---|---|
| tt | 23 | 23 | 23.91 | 19.26 dB | 19.23 dB | 0.028 dB |
| ss_cold | 34 | 34 | 34.47 | 19.80 dB | 19.78 dB | 0.028 dB |
| ff_hot | 16 | 17 | 16.60 | 18.51 dB | 18.48 dB | 0.027 dB |
| ss_hot | 29 | 29 | 29.62 | 19.97 dB | 19.93 dB | 0.031 dB |
| ff_low_supply | 18 | 19 | 18.48 | 18.42 dB | 18.39 dB | 0.028 dB |
| ss_low_passives | 22 | 21 | 22.31 | 18.41 dB | 18.39 dB | 0.023 dB |
| ff_high_passives | 27 | 27 | 27.03 | 20.15 dB | 20.11 dB | 0.032 dB |

The model reads 0.02 to 0.03 dB high at every corner. On the capacitance-only extraction of an earlier
design it read 0.10 to 0.18 dB high, and a one-off probe deck at tt, not kept, showed the CG gate bias
following the pad by about 1.3 % through M1's gate capacitance, which the model takes as ac ground.

The null is the difference of two nearly equal terms, so 1 % in either moves it by about a code. On an
earlier design, with the parameters read at the middle code alone, the model's null lay 1.6 codes above
the transistors' at ff_hot, where the coupling and the CS load at code 20 differ from those at code 32 by
about 0.6 % and 1.3 %. Read at the first pass's code, it now lies 0.17 to 0.41 code above the transistors'
decision null at the seven corners (0.41 at ss_cold, against the nominal `system` runs of the same design). The bench prints the transistors' small-signal step at the model's code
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
