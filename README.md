# Inductorless noise-cancelling balun LNA in SKY130

This IP is a wideband low-noise amplifier for 100 to 800 MHz, built on the SKY130 kit for a multi-standard
receiver whose digital baseband shares the die. A resistively loaded common-gate stage matches the 50 ohm
input, and a cascoded common-source stage, AC coupled from the same node, forms the other output. The CG
transistor's channel noise leaves both outputs with the same sign while the signal leaves them with opposite
signs, so that noise becomes common mode at the differential output. At power-up a 6-bit successive
approximation loop trims the CS bias until a test current injected across the CG transistor no longer moves
the differential output. It runs from 1.7 to 1.9 V over -40 to 85 C with a 20 MHz clock.

```
            vbcg                                        200 fF
             |                  Rcg                      |
  pad --+----+-- M1 (CG) -------+----------- outp -------+---+
        |    | source    drain  |                            |
        |   Rin       injector: floating source outp->in     detector --> dec --> cal_logic
        |    |        and pre-bias sink in->vss              |                      |
        +-Cc-+-- M2 + cascode --+----------- outn -------+---+      code[5:0], inj, pre, hold, store,
             |                Rcs                        |          store_latch, latch, det_en, done
       hold element || bypass                         200 fF
             |
           vbcs <-- CS replica <-- trim_dac <-- code[5:0]     bias_gen --> vbcg, vbcas, currents
```

## Results

Every figure below is from `make crossings` on the design of commit ea6b735 (2026-12-24), whose
`signoff run crossings/lna.toml` simulates every row of `signoff/lna.toml` at the three corners of CI (with the
same 8 fixed-seed mismatch samples where a row asks for them) and at four crossings. The table gives the three
corners of CI, which `bash .ci/run` repeats. In `signoff/lna.toml` the drawn core is simulated from its
capacitance-only extraction (marked extracted) and the other blocks are schematics. `signoff/lna_core.toml`
judges the core alone on its resistance and capacitance extraction. The corners are tt (1.8 V, 27 C), ss_cold
(ss, 1.7 V, -40 C, high R and C) and ff_hot (ff, 1.9 V, 85 C, low R and C).

| Row | Limit | Worst figure | Where | Source | Bench | Status |
|---|---|---|---|---|---|---|
| Gain, pad to differential output, 100 to 800 MHz | at least 12 dB | 18.7 dB | ff_hot | extracted | rf | met |
| Noise figure, 0.4 pF pad, 100 to 800 MHz | at most 4.5 dB | 4.21 dB (3.58 at tt) | ff_hot | extracted | rf | met |
| S11, 0.4 pF pad, 100 to 800 MHz | at most -8 dB | -10.3 dB | ff_hot | extracted | rf | met |
| Supply rejection at 20 MHz, 8 samples, controls on the supply | at least 30 dB | 36.0 dB (40.5 at ss_cold, 44.3 at tt) | ff_hot sample 1 | extracted | psrr | met |
| Calibration cycles | at most 64 | 62 | every corner | extracted | system | met |
| Calibrated code from the .noise optimum, 8 samples | at most 1 code | 1 code (in 7 of 24 samples, 0 in the rest) | tt, ss_cold, ff_hot | extracted | system | met |
| Supply power after calibration | at most 20 mW | 19.58 mW | tt | extracted | system | met |
| Detector offset over one code's step, 8 samples | at most 0.5 | 0.24 | ss_cold sample 2 | extracted | detector | met |
| Tone gain at 400 MHz after calibration | at least 12 dB | 19.8 dB at tt, 18.8 dB over all | ff_hot | extracted | system | met |
| Bias settling after a 10 us ramp | at most 2 us | 0 us | every corner | extracted | startup | met |
| Model gain against transistors at 400 MHz | at most 0.5 dB | 0.15 dB (0.10 to 0.18 at all seven corners, run alone) | tt | model | model | met |
| Logic bench failures around the model | 0 | 0 of 16,499 checks | | RTL | logic | met |
| Outputs unknown after reset | 0 | 0 of 177 checks | | RTL | logic | met |
| Flow: routing and antenna violations | 0 | 0 | | flow | flow | met |
| Flow: worst slack at the slow corner, 5 % derate | at least 0 ns | 0.85 ns (hold; setup 4.75 ns) | ss, 1.60 V, -40 C | flow | flow | met |
| Flow: worst slack at the fast corner, 5 % derate | at least 0 ns | 0.20 ns (hold) | ff, 1.95 V, -40 C | flow | flow | met |
| IIP3 at 400 MHz (stretch) | at least -10 dBm | 10.9 dBm | tt | extracted | iip3 | met |
| Slowest bias from the reset state (own row) | at most 250 us | 32.1 us (vbcas) | ss_cold | extracted | startup | met |
| Last detector release before the test current (own row) | at least 10 ns | 49.9 ns | every corner | extracted | system | met |
| CS gate against the DAC replica after done (own row) | at most 0.5 code | 0.17 code | ff_hot | extracted | system | met |
| Least-noise code from either rail, 8 samples (own row) | at least 4 codes | 16 codes | ff_hot sample 7 | extracted | system | met |
| Chained decision null against the fractional least-noise code (own row) | at most 0.3 code | 0.22 code (-0.03 at tt, +0.18 at ff_hot) | ss_cold | extracted | system | met |
| Code shift from a start at the 1 ms reset wait (own row) | 0 codes | 0 | tt, ss_cold | extracted | system_wait | met |
| Code error with seeded per-decision errors, 4 seeds (own row) | at most 1 code | 1 code | ff_hot | extracted | system_seeded | met |
| Detector noise per decision over the 62-to-63 step, estimate from .noise (own row) | at most 0.35 code | 0.30 code (0.08 at ff_hot) | tt | extracted | detector_noise | met |
| Pre-bias share of the test step (own row) | 0.4 to 0.6 | 0.51 to 0.52 over the corners | ss_cold | extracted | injector | met |
| DAC DNL over 64 codes (own row) | at least -0.5 LSB | -0.16 LSB | ff_hot | extracted | dac | met |
| Model's code from either rail, model's gain (own rows) | at least 4 codes, at least 12 dB | 19 codes, 19.2 dB | ff_hot | model | model | met |
| Core gain at 400 MHz, core alone (`signoff/lna_core.toml`) | at least 12 dB | 14.6 dB | ff_hot | extracted, R and C | core | met |
| M2's current against the schematic core's, core alone (own row) | at most 2 % | 3.03 % low (2.71 at tt, 2.48 at ff_hot) | ss_cold | extracted, R and C | core | missed, pending |

The core-alone figures are from `signoff sim signoff/lna_core.toml core` at each corner on the same layout,
and the model's seven corners from `signoff sim crossings/lna.toml model` run alone (`doc/model.md`).
Over the 24 mismatch samples the signed null offset of the chained calibration ran from -0.20 to +0.09 code at
tt, -0.15 to +0.33 at ss_cold and +0.09 to +0.31 at ff_hot (the row itself is judged on the nominal runs).

A whole `bash .ci/run` in a clean clone of commit 7ef485f (empty HOME, 8 cores) printed the same figures at
the three corners, passed `make test` (452 tests) and ended `signoff/lna.toml` in SIGNOFF PASS, with all three
of its planted faults caught. It took 50 min 7 s of wall time and about 265 CPU-minutes, over the 30 minutes
that CI aims at: the model bench and its fault rerun, the IIP3 transient, the flow and M2's 144 separate
fingers in every whole-circuit bench together added about 28 minutes of
wall time to the last run before them. `signoff/lna_core.toml` ended in SIGNOFF OPEN: zero DRC errors in KLayout and Magic, an LVS
match in Netgen, the core gain met and its planted LVS fault caught, while `m2_current` misses and its planted
fault (the ground via arrays cut, 16 % at tt) cannot count until the row passes on the clean layout. The planted
faults of `signoff/lna.toml` are the pre-bias sink at the full test current (caught by pre_share), the DAC's CS
replica with twice its fingers (caught by the model's rail margin) and each bit kept on the inverse of dec
(caught by the logic bench).
The noise figure is from `.noise` on the transistors, and the detector's noise is an estimate from `.noise`,
because devices are silent in a transient. At the four crossings every built row is met except `null_offset`
at ss_hot (1.31 code) and ff_high_passives (0.57) and `detector_noise` at ff_high_passives (1.31), which stay
in `signoff/pending` under crossings (`doc/crossings.md`). The datasheet is `doc/datasheet.md`.

## Getting started

The project needs these tools on the machine: ngspice 45 with XSPICE and its Icarus bridge (`ivlng`),
Icarus Verilog 13, Tcl 8.6 with tcllib, Magic 8.3, Netgen 1.5 and KLayout 0.30 (for the core's layout),
OpenROAD-flow-scripts under `$FLOW_HOME` with its Yosys, OpenROAD and OpenSTA (for the logic's flow), the
SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line is
SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, a whole run ends in SIGNOFF OPEN.

Two commands do all the set-up work:

```
make system    # whole-circuit calibration at tt: prints the code, the cycle count and the tone gain
make test      # tests of the calibration logic and of the measurement scripts
```

`make all` also draws the core (`make layout`) and writes its capacitance-only extraction, with the
fingers of M1 and M3 merged, for the whole-circuit benches (`make extracted`, which `make system` runs
first). The core's own configuration, `signoff/lna_core.toml`, judges its resistance and capacitance
extraction. Longer records run outside CI:

| Target | Record |
|---|---|
| `make crossings` | every row at the corners and the four crossings, `doc/crossings.md` |
| `make iip3` | two-tone IIP3 at 400 MHz at tt, `doc/iip3.md` |
| `make calibration-yield` | the model's calibration over 1,000 draws a corner, `doc/calibration_yield.md` |
| `make flow` | the stock OpenROAD flow on `cal_logic` alone |
| `make plots` | the datasheet's curves from the last whole `signoff run signoff/lna.toml` (installs matplotlib from PyPI into `build/plotenv`) |
| `make picture` | `doc/lna_core.png` |

`bash .ci/run` installs the Debian packages it uses, builds the logic, runs `make test` and then
`signoff run` on every configuration in `signoff/`.

## Ports

| Port | Direction | Notes |
|---|---|---|
| in | analog in | RF pad, DC near 0.5 V, AC coupled by an external 1 uF block |
| outp, outn | analog out | to the mixer, 200 fF each |
| clk | digital in | 20 MHz |
| rst_n | digital in | must stay low for 1 ms after vdd reaches 1.7 V, so that the input block has charged; its rise starts calibration |
| code[5:0], done | digital out | readback for the baseband |
| vdd, vss | supply | one domain, logic included |

## Calibration

After reset is released, the logic enables the detector and keeps it storing for four cycles. Each
decision then takes 9 clock cycles, MSB first. The search ends on the largest trial code short of the test
step's null. A half DAC unit is off during the trials and on once det_en falls, so the applied current lies
within half a unit of the null and the search rounds to the nearest code. The bit of one decision is kept on
the edge that starts the next trial, and the last bit on the edge that applies the final code. The logic then
holds the CS gate bypass closed for one cycle and raises hold and done. done rises on the 62nd clock edge
after reset is released, or the 63rd when the synchroniser takes the release an edge late.

| Cycle | Action |
|---|---|
| 0 | previous bit kept, trial code applied, test current off, pre-bias sink on outp, hold low so that the CS gate settles, detector storing |
| 1 | hold high |
| 2 | pre-bias sink moved to the pad |
| 3 | store low: the detector releases its input switches first, then stages 1 and 2 in turn |
| 4 | stage 3 settles |
| 5 | store_latch low: the latch storage is released |
| 6 | test current on |
| 7 | settle |
| 8 | latch |

The test current is near 280 uA at tt (170 to 450 uA over the corners). The pre-bias is a floating current
of about half of it (a sink from the pad and a matched source into outp), so the pad steps from about -v/2 to
+v/2 about its quiescent level, and the `injector` bench holds that share between 0.4 and 0.6. The source
feeds outp from reset until done, and while pre is low the sink draws the same current back from outp, so
no pre-bias current switches off between decisions and no filtered gate is kicked. The trim DAC's dump
switches also follow done, so they are closed from reset on.

The 1 uF input block charges through the source and the pad's own DC resistance with a time constant near
98 us (`system_wait` at tt). Its remaining drift after a wait t is V_pad exp(-t/tau)/tau, about 0.2 uV/us after
1 ms, against 24 to 30 uV/us after 0.5 ms, which read as 0.15 to 0.25 code of one sign in every decision.
The `system_wait` bench starts the calibration with the block short of its charge at 1 ms and prints the
change of the code.
The detector's noise per decision is estimated by the `detector_noise` bench from `.noise`, because devices
are silent in a transient.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit a block; `lna_top` only wires them |
| rtl | `cal_logic.sv` |
| model | the real-number SystemVerilog model and its wrapper around `cal_logic` |
| flow | the stock OpenROAD flow's configuration, SDC and run script for `cal_logic` |
| benches | the sign-off benches, the shared bench netlist and the logic's testbench |
| scripts | measurement procedures (noise figure, S11, tone amplitude, two-tone products, trim and offset searches, flow reports, model parameters) and the datasheet's plot script |
| signoff | configuration, locked limits and the pending list |
| tests | Tcl tests, their inputs in `tests/cases` and the planted faults in `tests/faults` |
| layout | the core's Magic script, the finger merge for its extraction and the picture script |
| crossings | the configuration that runs every row at the crossings, outside CI |
| doc | datasheet, design review table, design notes, the core's layout notes, the model, and the records of the crossings, IIP3 and calibration yield |
