# Datasheet: inductorless noise-cancelling balun LNA, SKY130

The IP is a wideband low-noise amplifier for 100 to 800 MHz with a single-ended 50 ohm input and a
differential output. A common-gate stage matches the input, and a cascoded common-source stage, AC coupled
from the same node, forms the second output. The CG transistor's channel noise reaches both outputs with the
same sign and cancels at the differential output once the CS gain is set right. The IP sets that gain
itself after each reset: a 6-bit successive-approximation loop trims the CS bias until a test current
injected across the CG transistor no longer moves the differential output. It needs no inductor, no
external trim and no register access. It runs from one 1.7 to 1.9 V supply, logic included, over -40 to
85 C, with a 20 MHz clock.

![Drawn core](lna_core.png)

The drawn core (`lna_core`, about 25,300 um^2) holds the CG and CS transistors, the cascode, the load and
input resistors, the coupling capacitor and the CS gate's hold element. The bias generator, the trim DAC,
the test-current injector, the detector and the calibration logic are schematics and RTL.

## Ports

| Port | Direction | Description |
|---|---|---|
| in | analog in | RF input pad. DC near 0.73 V at tt (0.52 to 0.89 V over the corners), so it needs an external DC block (1 uF) to the 50 ohm source |
| outp, outn | analog out | differential output to the mixer, 200 fF each, DC near 1.40 V (outp) and 1.32 V (outn) at tt and the calibrated code, from an operating point of the extracted core |
| clk | digital in | 20 MHz, from the baseband |
| rst_n | digital in | active low. Held low at least 1 ms after vdd reaches 1.7 V. Its rise starts a calibration |
| code[5:0] | digital out | calibrated trim code, read back by the baseband. Valid while done is high |
| done | digital out | high once the calibration has finished, until the next reset |
| vdd, vss | supply | one domain for the analog blocks and the logic |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.7 | 1.8 | 1.9 | V |
| Temperature | -40 | 27 | 85 | C |
| Clock frequency | | 20 | | MHz |
| Source resistance during calibration | | 50 | | ohm |
| Input DC block | 1 | | | uF |
| Load on each output | | 200 | | fF |
| rst_n low after vdd reaches 1.7 V | 1 | | | ms |

## Start-up and reset

The bias generator starts on its own once vdd ramps. The slowest bias (the cascode gate vbcas) settles within
34 us of the end of a 10 us ramp at the worst corner, well inside the reset wait. rst_n must stay low for at
least 1 ms after vdd reaches 1.7 V, because the 1 uF input block charges through the source and the pad's DC
path, near 50 ohm each, with a time constant near 100 us. A block that is still charging drifts the pad,
by about 45 uV/us after 0.5 ms with the pad near 0.73 V, which the detector reads in every decision. After
1 ms the drift is near 0.3 uV/us and the code does not move (`system_wait`).

The rise of rst_n starts a calibration. The reset synchroniser takes two edges, four start-up cycles let the
detector store its offsets, six decisions of nine cycles follow, and one cycle applies the final code. done
rises on the 62nd clock edge after the release of rst_n (the 63rd when the release falls in the
synchroniser's recovery window), 3.1 us at 20 MHz. The outputs carry the amplified input from then on. During
the calibration the test steps appear at the outputs as steps of a few millivolts. A fall of rst_n at any
time stops the calibration and returns every control to its reset state, and the next rise starts a new one.
After done the detector and injector are powered down, the logic stops toggling, and every logic output holds
its level until the next reset.

## Calibration

Each decision applies a trial code, leaves the CS gate on its hold element, lets the detector store its
offsets, and then steps a floating test current of about 245 uA (150 to 360 uA over the corners) from the CG
transistor's drains into its sources, through taps that reach them where its own channel noise flows. At the cancellation point that step leaves both outputs alike, so the detector's decision says
whether the CS gain is short of or past the point. The search keeps the largest code short of the null. A half
DAC unit that is off during the trials and on after done puts the applied current within half a unit of the
null, so the result is the nearest code. The calibration reaches the code of least output noise, or one next to
it, at all seven corners in the nominal runs of the table below; CI judges it over 8 mismatch samples at
each of its three corners.

The cancellation point depends on the source resistance, so the calibration tunes for the source that
terminates the input while it runs. With a 45 or a 55 ohm source during calibration, the calibrated code
moves by +8 or -5 codes at tt (+7 or -5 at ff_hot), and the applied current then lies +0.94 and +0.33
code from the band's least noise for that source at ff_hot (+0.24 and -0.24 at tt), against 0.3 code for
50 ohm (`system` with `--at rsource=45,55`, nominal, on the design with four Rin units before commit 9f4b0c0;
not rerun on this design). The source should
therefore present its running impedance during the calibration. A recalibration is needed after a change of
source, or of supply or temperature large enough to move the cancellation point.

## Electrical characteristics

From 100 to 800 MHz, 50 ohm source, 0.4 pF pad, 200 fF loads, after calibration. Min and max are taken
over seven corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ff_hot (1.9 V, 85 C), ss_hot (ss, 1.7 V, 85 C),
ff_low_supply (ff, 1.7 V, 85 C), ss_low_passives and ff_high_passives. Typ is tt. Every figure is from the
transistors, with the drawn core from its resistance and capacitance extraction, reduced for the whole-circuit
benches, and the other blocks as schematics (marked extracted). They come from nominal runs of one bench at one
corner, `signoff sim signoff/lna.toml BENCH --corner C --samples 0` at the three corners of CI and
`signoff sim crossings/lna.toml BENCH ...` at the crossings, on the design of commit 9f4b0c0, unless the
conditions or the source column say otherwise.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Voltage gain, pad to differential output | least over the band | 17.4 | 18.2 | 18.9 | dB | extracted, rf |
| Gain of a 400 MHz tone after the whole calibration | | 17.5 | 18.7 | 19.3 | dB | extracted, system |
| Noise figure | greatest over the band, from .noise | 2.91 | 3.67 | 4.28 | dB | extracted, rf |
| Noise figure at 400 MHz | | 2.63 | 3.37 | 3.98 | dB | extracted, rf |
| Input reflection S11 | greatest over the band | -10.47 | -9.55 | -8.50 | dB | extracted, rf |
| Supply rejection at 20 MHz | nominal, at ff_hot and the four crossings | 32.6 | | | dB | extracted, psrr |
| Supply rejection at 20 MHz | three corners of CI, 8 mismatch samples each | 35.5 | 40.6 | | dB | extracted, psrr in CI's run on commit 9f4b0c0 |
| Supply power after calibration | | 13.3 | 17.9 | 23.8 | mW | extracted, system |
| Calibration time | clock edges from the release of rst_n to done | | 62 | 63 | edges | extracted, system; RTL test |
| Model gain against the transistors at 400 MHz | three corners of CI | 0.027 | 0.027 | 0.035 | dB | model, `model` bench in CI's run on commit 9f4b0c0 |
| Calibrated code | | 17 | 25 | 37 | | extracted, system |
| Code error against the least-noise code | | 0 | 1 | 1 | codes | extracted, system |
| Code error against the least-noise code | three corners of CI, 8 mismatch samples each | 0 | 0 | 1 | codes | extracted, system in CI's run on commit 9f4b0c0 |
| Slowest bias settling from the reset state | after a 10 us supply ramp, three corners of CI | 20.5 | 26.4 | 32.5 | us | extracted, startup in CI's run on commit 9f4b0c0 |
| IIP3 at 400 MHz | tones at 400 and 410 MHz, least-noise code, tt | | 8.55 | | dBm | extracted, iip3 in CI's run on commit 9f4b0c0 |

The supply rejection's worst nominal corner is ff_low_supply; its mismatch samples have not been run on this
design. CI's whole run judges the rejection, the code error and the detector's offset over 8 mismatch samples
at each of its three corners; the typical rejection is the middle of tt's samples (40.3 to 40.9 dB).

On the design with four Rin units the calibration was also run on the real-number model over 1,000 draws of
mismatch and decision noise a corner, and no draw landed more than one code from its least-noise code at tt,
ss_cold or ff_hot (model figures, *Calibration yield on the model*); that record has not been rerun on this
design.

The noise figure is read from ngspice's `.noise` on the transistors. The detector's own noise per decision is an
estimate from `.noise` as well, because devices are silent in a transient.

## Curves

Gain and noise figure against frequency at the three corners of CI, from the `rf` bench on the extracted core
(the band is shaded, the dashed line is the specification's noise figure):

![Gain and noise figure](plots/gain_nf.png)

Input reflection:

![S11](plots/s11.png)

Noise figure against trim code about the calibrated code. The calibration targets the cancellation of the CG
transistor's noise, and the total noise figure keeps falling slowly above it, because M2's own noise falls as
its current rises. The calibrated code is the one that the loop finds, not the least total noise:

![Noise figure against code](plots/nf_code.png)

Trim code applied against clock edges during the calibration, from the `system` bench (whole circuit on
transistors, logic in co-simulation):

![Calibration](plots/calibration.png)

The plots are generated by `scripts/datasheet_plots.py` (`make plots`) from the run folders of the whole
`signoff run signoff/lna.toml` in CI's run on commit 9f4b0c0, and each says so at its foot.

## Limitations

- The applied current lies more than 0.3 code from the band's least noise at three crossings: +1.33 code at
  ss_hot and +0.86 at ff_high_passives, because the cancellation null falls with frequency when hot while the
  test step reads it at low frequency, and -0.47 at ss_low_passives. The calibrated code is still within one
  code of the least-noise code at all seven corners.
- The drawn core's M2 current on the resistance extraction lies 2.2 to 2.7 % below the schematic's under the
  same bias (`signoff/lna_core.toml`), which the calibration absorbs in its code.
- At ff_high_passives the detector's noise per decision, an estimate from `.noise`, was 1.3 codes over the
  smallest code step (between codes 62 and 63) on the capacitance-only extraction, against 0.35; that
  record has not been rerun on the resistance extraction.
