# Design notes

Failures met while bringing up the first cut, each with its cause and fix. Figures come from schematic runs
of the benches named, at the corner named.

## CS gain short of the null at 6 mA

The first CS device (W = 250 um, L = 0.15 um) gave gm2 near 57 mS at 5 mA, so the cancellation point sat
near 12 mA and the supply budget was gone. The cause was a gm/Id of about 11 at that current density.
We widened M2 (and later made it low-threshold, see below) so that the null sits near 7 mA at the middle
code.

## Output poles padded on the wrong side

Padding the CS output, as planned, made the phase error worse: the CS output already lagged because of
M3's drain junction and the cascode node. The padding capacitor now sits on the CG output. A large pad
matched the phase but left a magnitude error at 800 MHz, which moved the band-summed `.noise` optimum two
to five codes below the low-frequency null (five at ss_cold). The pad was reduced to about 130 fF, and later to
about 75 fF with the wider cascode, where the optimum and the null agree within a code at every corner.
The price is a phase error of several degrees at 800 MHz.

## CS gain flat at the top codes at ff_hot

The trim DAC's reference follows the constant-gm current, which is about 60 % above tt at ff_hot, so
code 63 asks for nearly 18 mA in M2. With a 200 um cascode, M3 ran within 0.17 V of its saturation voltage
there and the CS gain stopped rising above code 56. The detector bench then found a step of 3 uV between
codes 62 and 63. A 400 um cascode keeps the step monotonic, and the CG padding was reduced again to
match the slower CS output. The gain still flattens at the top codes at ff_hot, where some samples give
10 uV between codes 62 and 63 against about 80 uV at tt.

## Trim DAC reference that follows M2

After the core was resized, the DAC built on bias_gen's constant-gm current put the least-noise code at 14
(ff_hot), 28 (tt) and 47 (ss_cold). That current comes from long regular devices in weak inversion and rises
by about 60 % at ff_hot, while M2 is a short low-threshold device in moderate inversion.

The DAC now has its own beta multiplier. Its diode (xmna) is M2's device with M2's length and 5 um fingers,
and the loop sets its gm against five of the core's 1 kohm poly units, so gm2 Rcs at a given code hardly
moves with process or temperature. What is left is mostly the absolute poly value, which moves the target
itself: the high-passive corners need about 28 % more current than the low-passive ones.

- At M2's current density the reference's own mismatch was 5 % of its current (one sigma, 37 uA), because
  the Vgs difference that the resistor sees is only about 100 mV. xmna runs at about a fifth of M2's
  density instead (20 uA in 10 um). A device twice as wide gave 3 % instead of 4.4 %, but it tracked M2
  less well, and the spread of the samples over corners grew.
- Without a cascode, xmnb's drain sat on the PMOS diode, and DIBL at L = 0.25 um made the current follow
  the supply. ff at 1.7 V and at 1.9 V then needed codes 8 apart. The cascode (xmncb, its gate near 1 V
  from a long diode) holds the reference within 1 % over the supply range.
- A regular PMOS unit needs 1.35 V from source to gate at ss_cold, which left the cascode no headroom at
  1.7 V. The mirror, base and units are low-threshold PMOS, which need 0.9 V there.
- The CS replica has four of M2's fingers (1/36 of its width). Its Vgs mismatch (2.5 mV, one sigma) is
  still worth 2.8 % of M2's current, and the replica carries 250 uA at tt, 120 uA more than before.
- In seeds 1 to 8 the least-noise code lands 0 to 5 codes above the nominal one at every corner, and the
  same seeds are high or low at every corner.
- A 70-unit base with 2.5 uA units (one code near 1 % of the current at tt) left the calibrated code 2 codes
  above the `.noise` optimum in six of eight tt samples (`system`), so the base is now 20 units of 5 uA,
  about 2 % a code at tt as in the first cut. The samples still keep more than 20 codes from either rail.

| Corner | Reference | Nominal code | Codes in seeds 1 to 8 |
|---|---|---|---|
| tt | 20.2 uA | 28 | 28 to 31 |
| ss_cold | 14.4 uA | 37 | 38 to 42 |
| ff_hot | 27.8 uA | 20 | 20 to 22 |
| ss_hot | 20.4 uA | 33 | not run |
| ff_low_supply | 27.6 uA | 22 | not run |
| ss_low_passives | 20.1 uA | 25 | not run |
| ff_high_passives | 20.1 uA | 32 | not run |

Codes are from `.noise` sweeps with the half unit on. Each bit's steering pair has one finger for each unit
of the bit, so the MSB carry is as good as any other step.

## Code step lost in the transient tolerance

The detector bench first took one code's step as the difference of two transients at codes 62 and 63,
each a step of about 4 mV. The difference moved by tens of microvolts from sample to sample with the
transient's own tolerance. The bench now takes the change of the differential transfer of a small-signal
floating test current between those codes, scaled by the common-mode step of the real injector in the
transient. The first try of this left hold low in the AC run, so the bypass shorted M2's gate and the step
read near zero.

## Flicker noise of M2 set the 100 MHz noise figure

With a regular-threshold M2 at L = 0.15 um, the noise figure was 4.7 dB at 100 MHz and 3.9 dB at
800 MHz at tt (`rf` bench with an ideal bias). M2's 1/f noise was as large as its channel noise at
100 MHz. A low-threshold device with L = 0.25 um brought the worst case to 3.8 dB at tt.

## Poly resistors in the per-device noise list

An earlier note here said that ngspice lists no contribution vectors for the kit's poly resistors in
`.noise`. That was wrong. They are listed as `onoise_r.<path>.rbody` and `onoise_r.<path>.rhead`, not
under the `onoise.` prefix that the MOSFETs use, so a search for `onoise.` misses them. Note also that
`@r[resistance]` leaves out a poly resistor's temperature coefficient, so a resistor's true value is read
from a current and a voltage.

## Bypass charge injection

When hold rises, the bypass switch left the CS gate 0.56 code below the replica voltage at done, and the
gate then drifts back over tens of microseconds. A half-size dummy driven by hold takes the charge back;
the gate sits within 0.1 code at tt (`system.gate_offset_codes`). A two-finger dummy with drain and source
tied stopped the transient at 2 ps with "timestep too small"; a single finger does not.

## Detector saturated by the LNA's own steps

The detector released its storage switches only in cycles 1 and 2. The code change in cycle 0 and the
inj and pre turn-off in cycle 7 move the outputs by up to 100 mV, so every stage saturated, and the
minimum-size storage switches could not recover in 100 ns at ss_cold. The first trial then decided on
recovery drift. The logic now holds store from the latch cycle through cycle 2, and the input switches
were enlarged so that the input capacitors track DC steps within store.

## Detector bias too slow after det_en

The stage bias node (vbg) was charged by 10 uA and took several hundred nanoseconds at ss_cold to settle,
while the first decision comes 100 ns after det_en rises. Its source now carries 80 uA. The detector's bias
pin also floated to vdd while disabled, and reconnecting it kicked the bias generator's mirror gate, so
vbcg drifted by about 1 mV during the first decisions. While disabled the pin current is now steered into
a matched dummy diode.

## Injector turn-on transients

Three versions of the floating source failed before the current one.

- A PMOS switch at the drain shared the cascode drain's charge with outp, a 35 mV differential glitch.
- Switching the source at its gate, with the cascode gate taken from the same replica, dipped the cascode
  gate when the source gate was connected. The dip coupled into outp through Cgd, 24 mV at ss_cold.
- Bypass capacitors on the replica nodes charged from the pad for over 100 ns after pre rose, a drift on
  the input that read as 100 uV at the detector.

The source is now switched at its gate through transmission gates, and its cascode gate has a replica of
its own. With a PMOS pass switch alone, the source gate took over 80 ns to charge at ss_cold in some
mismatch samples. The test current then turned on too slowly, and calibration landed five codes high. The
transmission gates and a shorter source (W/L = 40/0.5) settle it in about 35 ns.

A gate-charge dummy of the source's size, with drain and source both on the pad, stalled the first
decision transient of one tt mismatch sample of the `psrr` bench for over eight minutes. Without it the
calibrated codes at the three corners did not change, so it was removed.

## Scripts

- Tcl's regular expressions read `\b` as a backspace, so the check for ngspice error lines matched
  nothing and a session whose deck had failed to load ran on. The check uses `\y`. A test covers it.
- `20*log10(2/8)` gave minus infinity in Tcl because the division was integer. The gain script now
  divides in floating point. The test of a gain below unity caught it.
- Tcl's `string is double` accepts `nan`, so a garbled value passed the number check. The check now
  refuses NaN and infinity, and a test covers it.
- A vector made by `let` in ngspice belongs to the plot that was current when it was made. The first
  `detector_load` deck printed a figure from one `ac` run after the next and failed on a missing vector,
  so each figure is now printed right after its own analysis.

## Detector noise per decision

The `detector_noise` bench estimates a decision's noise from `.noise`. Each storage release freezes the
voltage across its capacitor pair, so the bench takes that voltage's spectrum with the switches as they are
just before the release, and weights it at the latch by a series step on the same pair in a noiseless
transient. The comparison adds the latch input's own spectrum with every switch open. A sample and the
value at the latch cancel for noise slower than the time between them, so each spectrum is weighted by
2 sin^2(pi f T). The LNA's output noise at the null code is carried to each capacitor pair by the detector's
own transfer in that phase.

On the first cut with the new core it gave 102 uV at tt against a step of 83 uV between codes 62 and 63
(1.23 codes). The causes, largest first:

- Stage 3 settled only about 6 % between the last two releases, so stage 2's wideband output noise (mostly
  stage 1's) frozen at the stage-2 release reached the latch almost whole (73 uV). The latch storage is now
  released about 60 ns after stage 2's, two time constants of stage 3, and a ninth cycle keeps the test step
  150 ns after store falls. The bit of one decision is kept on the edge that starts the next one, which
  brought done to edge 60 (64 since the longer start-up below).
- The cascode bias replica was a single 1 um by 0.15 um finger. Its flicker noise on vbcas reached the
  output between 1 and 3 MHz, below the old filter's 14 MHz corner. The replica now has eight fingers at the
  same density, and the filter's corner is near 1.7 MHz (4.6 kohm, 20 pF), which still lets a kick from a
  trial code settle within the decision.
- The pre-bias sink is not cancelled at the null, and its gate carried the bias generator's noise
  multiplied by the mirror ratio. Its gate is now filtered near 250 kHz.
- Stage 1 now runs at four times the current with a quarter of the load, for half the noise power.
- The test current's replica had a 0.3 V resistor left over from before the cascode got its own replica.
  It starved the replica at ff and 1.7 V, where the sink then exceeded half the test current. Without it the
  test current is about 270 uA at tt.

The estimate is now 44 uV at tt over a step of 140 uV (0.31 code). What remains is shared by the LNA's CS
device and load, the source resistor, stage 1 and the bias generator, and most of it is the white noise of
the last release and of the comparison, both band-limited by stage 3.

## NF margin bought with Rcg and M2

The first cut gave 4.46 dB at ff_hot on the schematic, 0.04 dB inside the limit. We moved Rcg, Rin and Rcs
onto one 1 kohm unit (Rcg and Rin four units each, near 250 ohm) and swept Rcs and M2 with `.noise` at the
least-noise code of every corner and crossing. The runs, at ff_hot and tt, on the schematic:

| Rcs units | M2 width | NF at ff_hot | supply at tt |
|---|---|---|---|
| 13 | 600 um | 4.21 dB | 18.8 mW |
| 14 | 600 um | 4.08 dB | 21.2 mW |
| 14 | 720 um | 4.15 dB | 19.4 mW |

The wider M2 costs 0.07 dB of NF through its gate capacitance on the input node, but saves about 2 mW,
so we kept 14 units and 720 um. The crossings read at most 4.14 dB (ff at 1.7 V and 85 C). On the extracted
core the `rf` bench reads 4.18 dB at ff_hot. The CG padding barely moves the NF at ff_hot (4.14 to
4.19 dB from no pad to a 10 um square).

## Pre-bias share lopsided over the corners

The injector bench measures the pad with the injector off, with the pre-bias sink alone, and with the
sink and the test current. The share of the step below the quiescent level was 0.64 at tt, 0.40 at ss_cold
and 0.86 at ff_hot on the first cut, and 0.62, 0.56 and 0.82 after the test current was raised. Two causes
were found:

- A sink from the pad leaves outp where it is, while the test current also pulls outp down, and M1's output
  resistance then takes part of the test current back from the pad. The pre-bias now adds a matched
  current into outp, so both steps are floating currents between outp and the pad.
- The PMOS that feeds the test current's replica ran out of headroom at ff_hot (its gate sits near the
  pad plus 0.8 V because of body effect), so the test current fell against the sink's. The injector's PMOS
  mirror now uses wide units at L = 1 um.

The share is now 0.52 at tt, 0.57 at ss_cold, 0.47 at ff_hot and 0.47 at ff with 1.7 V and 85 C. On the
first cut the share alone moved the decision null by about 0.27 code for 0.15 of share at tt.

## Decision null above the least-noise code

The transient decision null (the trial code at which the test step's residual at the outputs crosses zero)
lay 0.7 code above the fractional least-noise code at tt, 0.6 at ff_hot and 0.9 at ss_cold on the first
core, half unit included. We split it with a scratch bench on the schematic:

- the pre-bias share (above), about 0.3 code at tt;
- the half unit is 0.59 of a unit at tt and 0.67 at ss_cold, not 0.5, because it is one narrower device;
- the hold element droops by about 0.17 % in the 100 ns between the test step and the latch, about 0.1 code;
- the band-summed `.noise` optimum sits away from the low-frequency null by an amount that depends on the
  CG padding, strongly at ss_cold: no pad gave -0.24 code, the 6 um pad +0.88 and an 8 um pad +2.2.

With the nine-cycle decision, the tracking DAC and the extracted core the `system` bench read about 2 codes
at tt and ff_hot. We then took the drawn core apart with a scratch bench that finds, at each corner, the CG
transistor's noise null at single frequencies, the null of a small-signal floating current from outp to in at
1 MHz, and the transient null, all on the extraction with the 20-unit DAC:

| Corner | Null at 2 MHz | Null at 800 MHz | Band optimum | Transient null, trial | Offset, half unit on |
|---|---|---|---|---|---|
| tt, 6 um pad | 29.32 | 26.88 | 28.45 | 29.99 | 1.04 |
| tt, no pad | 29.32 | 29.01 | 29.17 | 29.99 | 0.32 |
| ff_hot, no pad | 20.97 | 20.11 | 20.64 | 21.87 | 0.73 |
| ss_cold, no pad | 39.60 | 38.53 | 39.20 | 40.18 | 0.48 |

- The null falls with frequency because the CG output is too slow. The extraction adds wiring and the
  injector's and detector's loads to outp, so the 6 um pad left the CG path short of the CS path at 800 MHz
  by about 5 % at tt. Taking capacitance off outp in the scratch bench raised the band optimum until about
  -120 fF. Beyond that the phase error takes over and the optimum falls again at ff_hot. The pad (36 um2 of
  MIM, near 75 fF) is gone from the layout. In the scratch bench -80 fF on outp also lowered NF at 800 MHz
  by 0.02 to 0.03 dB.
- The floating current's null at 1 MHz matches the CG noise null at 2 MHz within 0.07 code, so the test
  current stands for the CG noise as planned.
- The transient null lies 0.1 code above the small-signal one at tt, 0.37 at ff_hot and none at ss_cold. We
  have not split this part further.
- Without the pad the band optimum still lies 0.3 to 0.7 code below the decision null, half unit on. Half a
  code of that is the half unit itself, so we removed it. The search's last code is applied as it is, which
  puts the code on average half a code below the trial null. The `system` bench then reads -0.17 (tt), +0.23
  (ff_hot) and -0.01 (ss_cold) code against 0.3, nominal runs with `--samples 0`.

A later scratch bench on the drawn core split the transient null once more. It ran the decision with the
test current held off, and with the pre-bias on from the operating point instead of from cycle 2. With inj
off the outputs still drift differentially between inj and latch, by 0.28 mV at tt, 0.55 mV at ff_hot and
0.14 mV at ss_cold, the same at every code and gone when pre is on from the start. Each pre-bias switch
steps its source's drain when it closes, the step reaches the source's filtered gate through Cgd, and the
gate recovers with the 200 kohm filter's time constant near 0.64 us. A scratch run with one filter
capacitor four times larger at a time put the share of the source into outp near +0.9 mV of outn - outp
at ff_hot and that of the sink from the pad near -0.35 mV. The tail is what lifts the transient null above
the small-signal one. It is 0.83 code at tt, 1.17 at ff_hot and 0.65 at ss_cold.

Without the tail the transient null lies 0.1 to 0.4 code below the band optimum, and the search's half
code would then put every corner below it. The tail takes the place of the half unit that was removed,
and it grows as the inverse square of the filter capacitance. Both filter capacitors went from 40 to 42 um
square (3.2 to 3.5 pF), which took 0.15, 0.11 and 0.09 code off the null at ff_hot, tt and ss_cold. The
`system` bench then read +0.19 (ff_hot), -0.19 (tt) and -0.02 (ss_cold) code, nominal runs with
`--samples 0`. A 44 um square left only 0.02 code of margin at tt. The tail's size rests on the filter
resistor and the switch's Cgd, so it spreads over the corners more than a dedicated offset would.

## First decision read low

In the last whole run, ss_cold mismatch sample 1 calibrated to code 31 against a least-noise code of 33,
although its decision null lay at 34.4. A copy of the `system` bench that printed every decision's trial
code and its step showed that only the first decision was wrong. At trial 32 it read -0.18 mV, where the
later decisions put it near +0.3 mV, and in sample 2 it read 0.6 mV below their trend too. The first
decision began two cycles after det_en rose, while the trim DAC's dump switches were still closing
(their gate follows det_en through about 100 ns of RC) and the off units were coming back into saturation.
The logic now keeps det_en and store high for six cycles before the first decision instead of two. The
first step of sample 1 then read +0.24 mV and the sample calibrated to 33, and done rises on the 64th edge,
the last that the specification allows (`system` copy, ss_cold, samples 1 and 2). The `system` bench's
tone and supply window moved 200 ns later to stay clear of the dump switches opening after done.

## Null against frequency at the crossings

`make crossings` on the drawn core missed `null_offset` at ss_hot (0.86 code) and `detector_noise`
at ff_high_passives (0.86 code). A scratch bench found the CG transistor's noise null at single frequencies
from `.noise` at four codes about the null, nominal runs:

| Corner | 2 MHz | 100 MHz | 400 MHz | 800 MHz | Band optimum | Decision null |
|---|---|---|---|---|---|---|
| tt | 27.38 | 27.32 | 27.29 | 27.29 | 27.22 | 27.53 |
| ss_cold | 37.20 | 37.11 | 36.90 | 36.50 | 36.85 | 37.33 |
| ff_hot | 19.30 | 19.24 | 19.10 | 18.70 | 18.96 | 19.65 |
| ss_hot | 33.55 | 33.41 | 32.45 | 30.28 | 32.19 | 33.56 |
| ff_high_passives | 31.69 | 31.58 | 30.73 | 28.56 | 30.52 | 31.14 |

At both hot corners with high passives the null falls by 2 to 3 codes towards 800 MHz, so the band's optimum
lies 1.2 to 1.4 codes below the low-frequency null. The same run at ss_hot with 1.9 V still fell by 2.3 codes,
so it is not the cascode's headroom. At ff_high_passives the decision null happens to lie 0.55 code below
the low-frequency null and the row is met, at ss_hot it does not. We have not yet found which output pole
moves at those corners. Part of it is the detector's load. With the detector taken out of the scratch netlist
the 800 MHz null at ss_hot came up from 30.25 to 31.64, while taking the injector out changed nothing. With
det_en low the detector's input gates (behind the 1.2 pF input capacitors) are held by nothing but leakage,
and the operating point puts them at 0.89 V at tt, 0.85 V at ss_cold, 0.61 V at ss_hot and 0.04 V at
ff_high_passives, so the load that the detector hangs on each output changes from corner to corner.
The detector's share is not the spread, though. Without it the 800 MHz null lies 0.87 code above the 2 MHz
null at tt, 1.69 below at ff_high_passives and 1.91 below at ss_hot, so most of the spread over the corners
comes from the core and its bias, and its fix belongs to the core's sizing.

At ff_high_passives the detector's noise per decision is 45 uV, as at the other corners, but the step between
codes 62 and 63 falls to 52 uV, because M2's gain compresses as outn nears 0.75 V at the top codes. Over the
step at that corner's null code (31) the same noise is 0.14 code (`detector_noise`, which now prints both).
The cascode's bias does not help there. A scratch run at ff_high_passives moved M2's drain with one of the
eight 16 kohm resistors of the cascode replica added or taken away (about 40 to 60 mV each way), and the
small-signal step between codes 62 and 63 fell from 0.20 to 0.14 (one more) and to 0.08 (one fewer) of its
value in ohms, against 1.55 between codes 20 and 21. With outn near 0.75 V at code 63, M2 and M3 share too
little headroom whichever way it is split, so a cure lies in Rcs's drop or in the DAC's top codes.

## Band optimum below the test step's null when hot

The `system` bench misses `null_offset` at ss_hot (+1.22 code), at ff_high_passives (+0.62) and, by a
hundredth, at ff_low_supply (+0.31). We took the drawn core apart with a scratch bench on the extraction.
It drives a small-signal current from outp to in, which stands for M1's channel noise, reads both outputs at
four codes about the null, and takes the null at each frequency as the code of least |outp - outn|. The band
optimum is the least sum over the eight band frequencies, as in the bench's `.noise` sweep. At ss_hot the
`.noise` null of M1 agreed with it within 0.1 code from 2 to 400 MHz and lay 0.85 code higher at 800 MHz.
Nominal runs:

| Corner | 2 MHz | 100 MHz | 400 MHz | 800 MHz | Band optimum | Band less 2 MHz |
|---|---|---|---|---|---|---|
| tt | 26.85 | 26.77 | 26.68 | 26.51 | 26.66 | -0.19 |
| ss_cold | 36.68 | 36.58 | 36.23 | 35.51 | 36.13 | -0.54 |
| ff_hot | 18.75 | 18.68 | 18.48 | 17.98 | 18.40 | -0.35 |
| ss_low_passives | 23.39 | 23.32 | 23.52 | 24.06 | 23.61 | +0.22 |
| ff_low_supply | 20.74 | 20.68 | 20.42 | 19.71 | 20.31 | -0.44 |
| ff_high_passives | 31.14 | 31.01 | 30.02 | 27.59 | 29.69 | -1.45 |
| ss_hot | 33.09 | 32.91 | 31.70 | 28.34 | 31.21 | -1.88 |

The test step is read about 100 ns after it starts, so the decision null follows the 2 MHz null, and the last
column is what moves `null_offset` from corner to corner. At ss_hot, 27 C gave -0.86 and 1.9 V gave -1.15.
The same ss corner at 1.7 V read +0.22, +0.02 and -0.49 with low passives and -0.54, -0.86 and -1.88 with
high passives at -40, 27 and 85 C, so temperature and the poly each take about one code.

### Cause

At 800 MHz the CS output lags the CG output by 14.6 to 16.8 degrees at every corner. Of the CS path's lag, about
7 to 8.5 degrees is the cascode node (M2's drain, M3's source and their wiring against gm3) and 9 to 12 is outn's
pole. The CG output's own pole is near 27 degrees at tt, but the input node's lead cancels most of it. With the outputs
that far apart the residual at the null is about a quarter of either output, so the null at 800 MHz is set by
small changes of magnitude and by the direction in which one more code moves outn. Two of these depend on the corner.

- The CS phase moves with the code. At -40 C each code advances outn by 0.014 to 0.023 degree at 800 MHz, at 85 C
  it retards it by 0.019 to 0.025 degree. At 85 C, M2 needs about 45 % more current for the same gm (9.2 mA at
  ss_hot against 6.4 mA at ss_cold), so outn sits at 0.94 V at ss_hot and M3 has 0.45 V across it. M3's gm
  then hardly rises with the current, and its output conductance (4.9 mS against about 82 ohm of Rcs) carries
  outn's pole into the cascode node, whose lag grows by 0.085 degree a code at ss_hot against none at ss_cold.
  Over the quarter-size residual this moves the 800 MHz null by about -1.7 codes at ss_hot and +0.7 at ss_cold
  (a first-order estimate). At ss_hot with 1.9 V the term is nearly gone.
- outp's pole scales with the poly while the input node's lead does not, so with high passives outp loses more
  magnitude across the band than outn does. Adding capacitance to outp lowers the null strongly, adding it to outn
  hardly moves it.

### What was tried

Changes of the band optimum less the 2 MHz null against the drawn core, from the scratch bench (positive lowers
`null_offset`):

| Change | tt | ss_cold | ff_hot | ss_low_passives | ff_low_supply | ff_high_passives | ss_hot |
|---|---|---|---|---|---|---|---|
| 50 fF more on outp | -0.48 | | | -0.25 | | | -0.74 |
| 80 fF less on outp | +0.31 | +0.65 | -0.09 | +0.11 | -0.15 | +0.31 | +0.48 |
| 100 fF on outn | -0.01 | | | -0.05 | | | +0.02 |
| 600 fF on outn | +0.03 | +0.38 | -0.36 | -0.26 | -0.36 | +0.39 | +0.36 |
| 50 fF from in to outn | +0.32 | +0.60 | 0.00 | +0.13 | -0.03 | +0.41 | +0.52 |
| injector off outp | +0.12 | +0.30 | -0.06 | +0.03 | -0.09 | +0.12 | +0.24 |
| M3 600 um | +0.08 | +0.22 | -0.04 | +0.05 | -0.03 | +0.14 | +0.45 |
| M3 800 um | +0.16 | | | +0.09 | | | +0.49 |
| M3 at L = 0.25 um, replica too | -0.20 | | | -0.07 | | | -2.72 |
| two of the eight cascode replica resistors out (node higher) | -0.01 | | | -0.04 | | | -0.73 |
| two replica resistors added (node 0.09 V lower) | | | | | | | -0.21 |
| M2 900 um (180 fingers of 5 um), DAC replica five fingers | +0.35 | +0.51 | +0.27 | +0.18 | +0.35 | +0.70 | +1.18 |

Only M2's width and M3's width act more strongly when hot than when cold. Capacitors on either output and a
feed-forward to outn act through the poly, so they move ss_cold about as far as ss_hot. A longer or slower
cascode makes ss_hot much worse. The cascode node is already at the best split of the headroom at ss_hot.

The `system` bench then ran on the wider devices (nominal, `null_offset_signed_codes`):

| Core | tt | ss_cold | ff_hot | ss_low_passives | ff_low_supply | ff_high_passives | ss_hot | Supply at tt |
|---|---|---|---|---|---|---|---|---|
| drawn core | -0.03 | +0.16 | +0.22 | -0.02 | +0.31 | +0.62 | +1.22 | 19.58 mW |
| M2 900 um (extraction edited) | -0.24 | -0.07 | +0.02 | | +0.10 | +0.15 | +0.43 | 18.12 mW |
| M2 900 um, M3 500 um (extraction edited) | -0.25 | | | -0.27 | | | +0.31 | 17.87 mW |
| M2 900 um, M3 600 um (extraction edited) | -0.28 | | | -0.27 | | | +0.24 | 17.92 mW |
| M2 900 um, M3 600 um, drawn and extracted | -0.37 | -0.28 | -0.17 | -0.35 | -0.25 | -0.18 | +0.27 | 17.97 mW |

The drawn version had M2's fingers at 6.25 um and M3's at 7.5 um, with the DAC's CS replica at four 6.25 um
fingers, and gave 4.39 dB of NF, 18.7 dB of gain and -9.7 dB of S11 at ff_hot (`rf`). A wider M2 narrows the
spread over the corners from 1.25 to about 0.65 code and saves about 1.5 mW at tt, but it also lowers tt and
ss_low_passives by 0.2 to 0.35 code, which then fall below -0.3. No version met all seven corners, so the core
is unchanged. The scratch bench puts tt and ss_hot 0.43 code apart with M2 at 900 um and M3 at 600 um, and 0.19
apart with M2 at 1080 um, both about 0.3 code lower. A next try would widen M2 further and lift the decision
null by about the same amount at every corner (the pre-bias tail), at some cost in NF (4.27 to 4.39 dB at
ff_hot for the drawn version above). Note that for that version the scratch bench's estimate of `null_offset`
lay 0.15 code below the `system` bench's figure at tt and 0.36 below at ss_hot, so each step must be checked
there.

The figures were made with a scratch command bench on `signoff sim` and with

```
signoff sim signoff/lna.toml system --corner tt --samples 0         # and ss_cold, ff_hot
signoff sim crossings/lna.toml system --corner ss_hot --samples 0   # and the other crossings
signoff sim signoff/lna.toml rf --corner ff_hot --samples 0
```

## Supply power over the limit after the tracking DAC

The tracking DAC's reference and its larger CS replica add about 0.5 mW, and the tt supply after
calibration read 20.22 mW at code 29 against 20 mW (`system`, tt). The core's own current is unchanged.

Most of the waste was in the DAC's steering. Every unit that is off is steered to ground so that it stays
saturated during the trials, which at code 29 is 34 units of 5 uA, about 0.31 mW at tt. Each bit's off
device now drains through an NMOS switch whose gate follows det_en through about 100 ns of RC, so the units
that are off draw nothing after calibration. The delay keeps the kick on the unit gates, as those units
drop out of saturation, after done, where the CS gate is already on its hold element. The tt supply now
reads 19.89 mW at the same code, with the gate offset at done 0.13 code as before (`system`, tt).

## Supply rejection at ff_hot set by the CS output

At the calibrated code the supply reaches the differential output almost entirely through the core's own
loads (`psrr` deck with a separate supply on each block, ff_hot sample 6, code 24):

| Supply on | Transfer to outp - outn |
|---|---|
| core (Rcg and Rcs) | -28.0 dB |
| bias_gen | -50.0 dB |
| detector | -67.5 dB |
| injector | -70.5 dB |
| trim_dac | -106.6 dB |

Through Rcg, the supply moves the pad, and the pad reaches outn through Cc and M2, as M1's channel noise
does, so those two parts cancel near the noise null. What is left is the loss of the cascoded CS output
(outn follows the supply by 0.966 through Rcs alone). M3 at L = 0.15 um has a gain of only about 8, the
cascode node moves by 0.11 of the supply, and that reaches M2's current both through gds2 and through
Cgd2 onto the gate, which Cc holds only to about 800 ohm at 20 MHz.

Lowering vbcas at a fixed code gives several dB, but it is misleading. A cascode bias from a diode
below a 100 uA replica (M2 at 0.41 to 0.47 V instead of 0.31 to 0.67 V) read 32.9 dB at code 24, yet
M2's lower drain voltage cost it current against the diode-connected replica in the DAC, the calibrated
codes at ff_hot moved from 19 to 26 up to 30 to 34, and the eight samples read 27.2 to 27.9 dB. At the
null the CS loss hardly changes, because gds2 rises as gds3 falls.

The cure is a matched loss on the CG output. The whole-circuit scratch bench (calibrated, ff_hot and tt,
nominal) read outp following the supply by 0.812 and outn by 0.776 at ff_hot, and 0.855 against 0.836 at tt.
A resistor from outp through a blocking capacitor to vss takes the difference out:

| Balance network | psrr, ff_hot | psrr, tt | NF at 800 MHz, ff_hot |
|---|---|---|---|
| none | 28.61 dB | 34.05 dB | 4.18 dB |
| 10 kohm, 3 pF | 32.73 dB | 39.10 dB | 4.21 dB |
| 7.5 kohm, 3 pF | 33.43 dB | 36.09 dB | 4.22 dB |
| 5 kohm, 3 pF | 32.69 dB | not run | 4.24 dB |
| 7.5 kohm, 2 pF | 32.14 dB | 35.11 dB | 4.22 dB |

Below about 7.5 kohm the capacitor's phase at 20 MHz adds a quadrature part that the magnitude gain no
longer pays for, and a smaller capacitor makes that worse.

The first drawn version, about 8 kohm of the 0.35 um poly through 4 pF of MIM, read 33.3 to 35.1 dB in the
eight ff_hot samples, but it moved the calibration. Its corner is near 5 MHz, so the band sees outp loaded
by 8 kohm while the test step, which is read about 100 ns after it starts, finds the capacitor nearly
charged. At tt the least-noise code fell to 27.2 while the decision null stayed at 29.8, a null offset of
2.1 codes (`system`, tt, nominal). The resistor now goes straight to vss. It costs about 160 uA and keeps
the same loss at every frequency, and the poly tracks Rcg.


## Bias settling against the detector's noise

The mirror-gate filter had grown to 7.2 pF (tau near 0.7 us) to quiet vbcas, and the `startup` bench then read
3.55 us at tt and 5.92 us at ss_cold against 2 us. The filter charges only once the reference starts, late in
the ramp, and the replica current needs the gate within about 0.7 mV (2 % in weak inversion) of a swing near
1 V, so about seven time constants. A per-device split of the `detector_noise` estimate (at tt, 20-unit DAC base)
showed where the mirror gate's noise goes: with 1.8 pF the estimate rose from 0.36 to 0.42 code, and almost
all of the rise came back when only the cascode PMOS kept a slow gate filter. vbcg and the injector's
floating currents cancel at the null, the detector's own bias does not reach the LNA, but the cascode
replica turns a gate voltage into vbcas with a gain near 15 (gm/I of the PMOS times the 0.4 V resistor drop
and 1/gm of the replica), and vbcas reaches the output.

- The mirror gate keeps 1.8 pF, and the replica and DAC currents settle before the ramp ends at every corner.
- The cascode PMOS takes its gate from its own copy of the reference's second branch (an NMOS with the same
  degeneration as xmn_ref_b, into a PMOS diode as xmp_ref_b) through 400 kohm and 7.2 pF to vdd. A first
  try with the slow filter hung on the mirror gate pulled the reference while the filter charged, and the
  replica then settled in 8.6 us at tt. An undegenerated copy from ref_gate carried xmn_ref_a's flicker
  noise 2.4 times as strongly (1.72 against 0.72 of its noise current) and, with its drain 0.18 V below
  xmn_ref_a's, left the cascode current 2 to 4 % low; the degenerated copy matches vbcas within 1 mV at
  every corner. vbcas now settles about 40 us after the ramp, inside the 1 ms reset wait.
- Stage 3's bandwidth capacitor went from 16.5 to 20.2 um square (tau near 50 ns) and the latch storage
  release from 87 to 107 ns after store falls at tt, so stage 3 still settles from the stage-2 release
  and the white noise of the last release and of the comparison is band-limited further. Larger
  capacitors or a later release gained under 0.01 code and bring the last release within 20 ns of the test step.

What was left out: stage 1 at twice the current gave 0.303 instead of 0.311 code at tt for twice the
detector's current and a tenth less gain; 30 or 40 pF on vbcas gave 0.305 or 0.301 but slows the kick
from a trial code; a 16-times-larger reference NMOS pair quiets its flicker but moves the reference current
by -6 to +2 % over the corners.

## Detector inputs left floating after calibration

Once calibration ends, det_en and store are low, so the input switches, stage 1's tail and vbg's source are
all off. The input gates (g1p, g1n) then hung behind their 1.2 pF caps on outn and outp, and their level
was set by gmin in simulation and would be set by leakage on silicon. The operating point put them near
0.89 V at tt, 0.85 V at ss_cold and 0.04 V at ff_hot, and each input's load at 800 MHz followed the level of
its own gate. Two gates left at different levels load the outputs unequally, which moves the noise null.

While det_en is low, an NMOS driven by en_b now pulls vbg to vss, and each input gate is returned to vbg
through a minimum NMOS switch and 200 kohm of poly. The resistor keeps the input cap off the output in the
band (200 kohm seen through the cap division adds about 4 uS at each output). The switch sits at the gate
and the resistor returns to vbg, which the input switches have just sampled onto the gate, so the open
switch holds almost no drain voltage during a decision. The decisions do not change: the `detector` bench read an offset ratio of
0.017 to 0.127 over its 8 samples at tt and 0.001 to 0.165 at ff_hot, and `detector_noise` at tt read 0.303
code. In the `system` bench at tt the decision null stayed at 27.53 and the code at 27, while the
fractional least-noise code, found by `.noise` with the detector idle, moved from 27.22 to 27.06, so the
null offset fell from 0.19 to 0.03 code.

The `detector_load` bench drives the pad and reads the current in a sense source in each detector input at
800 MHz, with code 32, hold high and det_en low. It also drives a second copy of the detector on one input at
a time, which gives each input's own capacitance and the coupling between the two inputs. The figures are in
fF of capacitance (load on outn, load on outp, own per input, coupling) and uS of conductance.

| Corner | Gates before | Gates after | outn before | outn after | outp before | outp after | Own per input, after | Coupling, after | Conductance outn/outp, after |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.89 V | 0 V | 69.2 | 85.4 | 71.3 | 86.9 | 84.4 | 1.5 | 21.7 / 19.5 |
| ss_cold | 0.85 V | 0 V | 69.0 | 86.6 | 70.6 | 87.7 | 85.9 | 1.2 | 20.1 / 18.0 |
| ff_hot | 0.04 V | 0 V | 83.5 | 87.8 | 86.1 | 90.3 | 86.3 | 2.4 | 16.6 / 14.9 |

Each input's own load is now 84.4 to 86.3 fF over the three corners, against 67.8 to 82.0 fF before, and
it no longer depends on leakage. The 1 to 2.5 fF between the two outputs in the circuit comes from the
coupling between the inputs, because outn swings about 1.6 times as far as outp. The figures were made with

```
signoff sim signoff/lna.toml detector_load --corner tt     # and ss_cold, ff_hot
```

The RF rows hardly move (`rf`, calibrated code unchanged):

| Corner | Gain, before / after | NF, before / after | S11, before / after |
|---|---|---|---|
| tt | 19.545 / 19.515 dB | 3.626 / 3.630 dB | -10.750 / -10.727 dB |
| ff_hot | 18.855 / 18.846 dB | 4.250 / 4.251 dB | -10.491 / -10.484 dB |

## Start-up from the reset state

The `startup` bench held hold high, which the logic never drives while rst_n is low, and it did not time
vbcas. It now holds every control at the reset state of the calibration logic (code 32, and hold, store,
pre, inj, latch and det_en low), so the CS gate follows the DAC through the bypass and the detector is off.
It times every bias that the core and the detector use after the 10 us ramp. Currents count as settled
within 2 % of their final value, and gate biases within 2 mV, which is about 2 % of M1's or M2's current
(I/gm near 0.1 V). A negative time means that the bias settled before the ramp ended. `settle_us` keeps its
meaning (the later of the replica and DAC reference currents, at least zero).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ref_settle_us, bias_gen reference current | -0.61 us | -0.55 us | -0.62 us |
| replica_settle_us, CG replica current | -0.29 us | -0.12 us | -0.24 us |
| dac_settle_us, trim DAC reference current | -2.55 us | -2.29 us | -2.54 us |
| inj_bias_settle_us, injector feed (ib_inj) | -0.43 us | -0.32 us | -0.54 us |
| det_bias_settle_us, detector feed (ib_det) | -0.43 us | -0.31 us | -0.54 us |
| vbcg_settle_us | 0.80 us | 1.21 us | 0.61 us |
| vbcas_settle_us | 26.1 us | 31.9 us | 20.3 us |
| vbcs_settle_us | -2.19 us | -1.32 us | -1.87 us |
| settle_us, locked row `startup` (at most 2 us) | 0 | 0 | 0 |
| bias_settle_us, own row `bias_settle` (at most 250 us) | 26.1 us | 31.9 us | 20.3 us |
| pad_settle_us, pad within 1 % | 376.6 us | 351.1 us | 384.3 us |

vbcas is the slowest bias at every corner, because its PMOS gate charges 7.2 pF through 400 kohm. The own
row `bias_settle` bounds the slowest bias at a quarter of the 1 ms reset wait, so a bias nearly eight times
slower than simulated at ss_cold still settles well before calibration starts. The figures were made with
`signoff sim signoff/lna.toml startup --corner tt` (and ss_cold, ff_hot).

## Calibration trial stalled under the trapezoidal rule

`signoff sim signoff/lna.toml psrr --corner ff_hot --samples 8 --seed 2` did not finish sample 20003. Its
first four trials took about 8 s each, and the fifth (code 22) ran on for minutes. The same trial replayed in
batch from the operating point had reached only 2 ns of its 450 ns after 40 CPU-seconds. ngspice's
`rusage all` after 15 s counted 718 time points, 179 of them rejected, and 19,155 Newton iterations. From the
first point on, every second-order step near 4 ps failed to converge, so ngspice cut the step by eight, fell
back to first order, climbed through 0.5, 1 and 2 ps and failed again. At that pace the trial would have
taken over two hours. No node moved by more than a microvolt. The step-to-step alternation sat on the nodes
about gate2 (the pad, the cascode node, the injector's source) and on the internal body nodes of the bypass
dummy and of M2.

The bypass dummy (xmbyd, X220 in the extraction) has its drain and source both on gate2. Each of three
scratch runs of that trial finished in 7 to 8 s with the same decision:

- the dummy removed;
- the dummy's source moved off gate2 through 1 ohm;
- the circuit unchanged, with Gear integration (`option method=gear`).

The two earlier dummies that stalled a transient (the two-finger bypass dummy and the gate-charge dummy on
the pad) also had drain and source tied. We kept the dummy, because it sets the gate offset at done. Every
transient of the benches now runs with Gear's second order (`harness::integration`, used by the bench
netlist and by the whole-circuit calibration deck that later replaced the benches' own trim search), and no
tolerance was changed. The table below is from the trim search that `psrr` and `rf` ran at the time.

| Draw, ff_hot | Samples | Codes | psrr_min_db |
|---|---|---|---|
| seed 2, trapezoidal | 20001, 20002 (20003 stalled) | 22, 20 | 40.33, 37.61 |
| seed 2, Gear | 20001 to 20008 | 22, 20, 21, 21, 18, 20, 21, 20 | 40.33, 37.61, 40.06, 40.11, 39.07, 40.98, 39.13, 37.80 |
| CI, trapezoidal | 1 to 8 | 19, 22, 20, 23, 21, 20, 20, 20 | 39.47, 38.97, 38.39, 42.20, 38.74, 39.23, 39.01, 40.95 |
| CI, Gear | 1 to 8 | the same | the same to 0.0001 dB |

With the whole-circuit calibration in place of the benches' own trim search, the same draw
(`signoff sim signoff/lna.toml psrr --corner ff_hot --samples 8 --seed 2`) finished every sample, sample
20003 included, with psrr_min_db from 36.85 dB (sample 20002) to 37.94 dB (sample 20003).

## Supply ripple through the hold line

After calibration the logic's outputs sit on vdd or vss through their buffers, so hold (high) carries the
supply's ripple into the core, and the bypass dummy's 10 um channel couples it into gate2 (13 to 17 fF).
The `psrr` bench drove every control from an ideal source and could not see this path. It now builds its
netlist with `harness::netlist $vdd supply`. Each control's source only sets a level, and a behavioural
source drives the control's 100 ohm with that level scaled by the supply node, so a high control follows
vdd's ripple and a low one sits on vss. The calibration transient sees the same levels as before, and the
other benches keep the fixed drive with unchanged netlists.

In a scratch AC run (ff_hot, seed 20003, code 21) the hold line alone took the figure from 40.06 to
34.99 dB, and the code lines changed nothing. Worst psrr_min_db over the CI draw (8 samples, the same codes
before and after):

| Corner | Fixed controls | Controls on the supply |
|---|---|---|
| tt | 39.19 dB (sample 7) | 44.79 dB (sample 3) |
| ff_hot | 38.39 dB (sample 3) | 33.94 dB (sample 3) |
| ss_cold | 35.66 dB (sample 7) | 40.73 dB (sample 7) |

The hold path adds to the supply's residual at ff_hot and partly cancels it at tt and ss_cold, so the
worst corner is now ff_hot, with 3.9 dB of margin (33.41 dB at sample 20008 of the seed-2 draw). If that margin is needed back, the dummy's gate can be
driven by its own inverter from holdb, supplied through about 50 kohm with 5 pF to vss. That filter's
corner is near 640 kHz, about 30 dB below the ripple at 20 MHz, and the dummy's gate charge drops the
reservoir by well under 1 % when hold rises.

## Pre-bias kicks removed from the decision

Each pre edge used to open or close both pre-bias drains. The drain of the sink then collapsed to ground and
that of the source rose to vdd, and the change of channel charge kicked each filtered gate (200 kohm, 3.5 pF)
by several millivolts. The gates recovered with about 0.7 us, so the pre-bias current still drifted between
the test step and the latch, and the tails of earlier decisions added up in a chained calibration.

The sink now conducts through the whole calibration: from in while pre is high and from outp while pre is
low. The source feeds outp from reset until done. While pre is low the two currents meet at outp, so outp
and the pad stay at their quiescent levels, and only the sink's cascoded drain moves between in and outp.
After done both drains are open again, so the pre-bias adds no noise and no supply current in use. The
sink was trimmed from 21 to 19 units and the source to 31 fingers, so the two match (182 uA each at tt) and
the pre-bias share of the step is 0.51 to 0.52 at the three corners.

A scratch bench played one decision from the operating point with inj held off and read the differential
drift from just before inj to just before latch, at a code near each corner's null:

| Corner | Drift before, uV | Drift after, uV | Code step, uV | Drift after, codes |
|---|---|---|---|---|
| tt | 241 | 12 | 336 | 0.04 |
| ss_cold | 119 | 10 | 187 | 0.05 |
| ff_hot | 479 | 17 | 545 | 0.03 |

## Rounding and the chained null

With the tail gone, the search's truncation is no longer lifted back, so a half DAC unit (one 2 um finger of
a unit) is steered to its dump during the trials and to the CS replica once det_en falls in the final
settling cycle. The `.noise` sweep is made as in use, half unit on. The `system` bench now reads the
decision null from the calibration itself: a search that ends on code c has always tried c and c + 1, and
the test steps of those two trials, from wherever they fell in the chain, give the crossing. The signed null
offset is that crossing less half a code, against the fractional least-noise code.

The trim DAC's dump switches now follow done instead of det_en, so they are closed from reset and nothing
moves the DAC's unit gates when a calibration starts. That let the start-up shrink from six cycles to four,
with done on the 62nd edge.

## Last detector release after the test step

The new `release_before_step` row found the latch storage released 181 ns after store fell at ss_cold, 31 ns
after the test current had turned on, against 103 ns at tt and 59 ns at ff_hot. The stagger ran from the
constant-gm bias, whose current is 0.61 of its tt value at ss_cold and 1.64 at ff_hot (stage 1's tail:
235, 387 and 634 uA). The `detector_noise` bench had shown 119 ns at ss_cold, because it fed the detector
an ideal 10 uA. Both detector benches now take their bias from the bias generator.

A Vgs/R timing current held the delay current within 4 % at the three corners (2.73 to 2.92 uA) and put the
last release at 89 to 117 ns, but at the crossings the threshold and the poly no longer move together, and
ff_high_passives released 8 ns after the test current. The latch storage now has its own logic control,
store_latch, which falls two cycles after store and one before inj. Stage 3 then settles for 55 to 80 ns
after the stage-2 release, and the `system` bench reads 49.9 ns from the last release to the test current at
every corner and crossing. `detector_noise` reads 0.29 code at tt and 0.25 at ss_cold.

## CS gate read on the bypass edge

`final_gate` read gate2 against the DAC's replica at the instant done crosses half the supply, which is the
same edge that opens the bypass. A scratch run at tt gave -0.1 uV 1 ns before that edge, -699 uV on it and
-94 uV from 2 to 100 ns after it. From about 150 ns on the replica moves by several millivolts as the dump
switches open, which the CS gate on its 60 us hold element does not follow. The row now reads 20 ns after
done (0.06 code at tt).

## Null offset over the corners, the crossings and the source

`system` runs without mismatch (`signoff sim signoff/lna.toml system --corner C --samples 0`, the crossings
through `crossings/lna.toml`, the sources with `--at rsource=45,55`), on the design with the pre-bias kicks
removed, the half unit and the clocked last release, before M2's source bus was widened a second time. CI and
`make crossings` on the final layout (commit 9efaafe) read -0.03, +0.15, +0.19, -0.02, +0.28, +0.56 and +1.22
in the order of the table. The offset is the chained decision null less half a
code, against the fractional least-noise code:

| Corner | Source | Code | Least-noise code | Signed null offset, codes |
|---|---|---|---|---|
| tt | 50 ohm | 27 | 27 | -0.03 |
| ss_cold | 50 ohm | 36 | 36 | +0.15 |
| ff_hot | 50 ohm | 19 | 18 | +0.19 |
| ss_low_passives | 50 ohm | 24 | 24 | -0.02 |
| ff_low_supply | 50 ohm | 21 | 20 | +0.31 (+0.28 after the second source-bus pass) |
| ff_high_passives | 50 ohm | 31 | 30 | +0.56 |
| ss_hot | 50 ohm | 33 | 32 | +1.22 |
| tt | 45 ohm | 36 | 36 | +0.13 |
| tt | 55 ohm | 20 | 20 | -0.23 |
| ff_hot | 45 ohm | 27 | 27 | +0.52 |
| ff_hot | 55 ohm | 13 | 13 | +0.06 |

An 8-sample run at tt, made before the core's wiring was redrawn and the last release clocked, spread the
offset by 0.12 code (one sigma) about its nominal value, from -0.44 to -0.01, and the calibrated code was
within one code of the least-noise code in every sample. The hot corners with high
passives keep the fall of the CG noise null with frequency that the earlier crossings run found, so the
band's optimum lies well below the low-frequency null that the test step measures. With the pre-bias tail
gone, nothing lifts the decision null to meet it at ss_hot any more, where the offset grew from 0.86 to 1.22
code.

The wider M2 and M3 of "Band optimum below the test step's null when hot" (M2 900 um in fingers of 6.25 um,
M3 600 um, the DAC's CS replica widened with M2, drawn and extracted) was also run with the other sources,
without mismatch. It lowers the offset at every source as it does at every corner:

| Corner | Source | Code | Signed null offset, codes | Drawn core, for comparison |
|---|---|---|---|---|
| ff_hot | 45 ohm | 20 | -0.18 | +0.52 |
| tt | 55 ohm | 16 | -0.54 | -0.23 |

The offset's spread over the sources (0.36 code at tt, 0.46 at ff_hot on the drawn core) adds to its
spread over the corners, so the wider devices trade the 45 ohm miss at ff_hot for a 55 ohm miss at tt.
Made with `signoff sim signoff/lna.toml system --corner ff_hot --samples 0 --at rsource=45` and
`--corner tt --at rsource=55` on a scratch copy with that core.

## Planted ground fault bypassed by the new strap

With M2 redrawn for two contact columns, the third-metal ground strap's ends touch the ground spines, so the
planted fault that cuts the via arrays to single vias no longer raised M2's source resistance. The patch now also
cuts the strap back from the spines and drops two via2 at each end, and reads 16.1 % at tt on a patched copy
(`signoff sim signoff/lna_core.toml core --corner tt` on that copy).

## Model bench past its time-out in a loaded run

In `make crossings` on commit ea6b735 the `model` bench, which runs the detector benches inside its own, did not
finish within its 7-minute time-out at six of seven corners while every other bench shared the machine, so its
rows and the CS replica fault read no value there. It took 8 minutes 22 seconds with seven corners at once, and a
later run at tt alone took 10 minutes 31 seconds, so the bench sits well inside a 7-minute time-out only on a
quiet machine, if at all. The time-out is now 20 minutes, and CI's whole run on 7ef485f measured all three
model rows and caught the fault.

## Test current entered at the pins

On the core's resistance extraction the calibration ran to code 63 at every corner, against a least-noise
code near 22 at tt, and drew 29.1 mW there. The injector drove the core's `in` and `outp` pins, which lie
11.3 ohm and 14.8 ohm of wiring away from M1's sources and drains. M1's channel noise flows between M1's own
terminals, so its null hardly moved, while the test current also flowed through the pin lines and acted as a
voltage in series with the input. The capacitance-only extraction, which every whole-circuit bench used,
shorts every wire and put the pins on M1's terminals.

The whole-circuit benches now simulate the resistance extraction, reduced by `layout/reduce_extraction.tcl`
(fingers merged, each device group's terminals joined at a hub, the wiring between hubs and pins replaced by
its exact Kron reduction). The full network ran a 0.6 us slice of the calibration in 1302 s, the reduction in
39 s. `signoff sim signoff/lna.toml system --corner tt --samples 0` then showed the fault: code 63 against 22.

The core now has two taps, `tap_drain` and `tap_source`, on fourth-metal lines from M1's strap bases to poly
net ties near the side edges, and `lna_top` drives the floating source through them. A scratch bench on the
reduced extraction compared the null of a small-signal test current at 1 MHz with the null of M1's own noise
at 2 MHz, operate state (half unit on), at tt:

| Test current between | Test null, codes | M1 noise null at 2 MHz, codes |
|---|---|---|
| the pins (first drawn core) | beyond 63 | 22.3 |
| the taps, sources on three straps | 20.87 | 22.3 |
| M1's joined drains and the source tap | 20.87 | 22.3 |
| the drain tap and M1's joined sources | 22.32 | 22.3 |
| the outp pin and the source tap, sources on one strap | 28.8 | 22.0 |
| the taps, sources on one strap | 22.08 | 22.03 |

- The source side sets the null. With a strap either side of the middle, part of M1's source current reached
  the input bus without passing the landing of the source tap. M1's sources now leave on one 1.6 um strap at
  the middle, over a third-metal collector along the source bus, so all of M1's source current meets the input
  network where the tap lands.
- The drain side moves nothing while the current enters at M1's drain bus, since M1's drain is a current
  output, but at the outp pin, with the Rcg units spread along the bus between, it moved the null by 7 codes.
- The trial state moved the null further than operation. The injector's pre-bias sink and source load the
  node they drive through their output conductance while they conduct (the sink's cascode is in triode when
  it draws from the pad at ff_hot). At the far end of a tap that load took a share of the test current. Trial
  null less operate null at ff_hot: 1.96 codes with 0.4 um lines and 4 um ties (about 130 ohm from the
  injector to M1), 0.91 with 1.3 um lines and 12 um ties (about 30 ohm), 0.47 with the pre-bias devices on
  the pins and 0.37 with the whole injector on M1's joined terminals. The pre-bias devices now stay on the
  pins. Kit metal resistors would make a shorter tie, but Magic's resistance extraction crashes on them.

Moving the sink to the pin added its drop in the pin line to the pad's own step, so the injector bench now
reads the pre-bias share at Cc's top plate, the CS stage's input: 0.51 at tt against 0.61 at the pin.

Nominal `system` runs on this design (`signoff sim crossings/lna.toml system --corner C --samples 0`):

| Corner | Code | Least-noise code | Signed null offset, codes | Power, mW |
|---|---|---|---|---|
| tt | 22 | 22 | +0.01 | 17.65 |
| ss_cold | 32 | 32 | +0.27 | 12.71 |
| ff_hot | 14 | 13 | +0.51 | 23.99 |
| ss_hot | 28 | 26 | +1.38 | 18.20 |
| ff_low_supply | 16 | 15 | +0.53 | 20.87 |
| ss_low_passives | 21 | 20 | -0.17 | 15.47 |
| ff_high_passives | 24 | 23 | +0.90 | 19.33 |

The offset follows the fall of M1's noise null with frequency, as in "Band optimum below the test step's null
when hot": at ss_hot the operate-state null was 27.67 against a band optimum of 26.15. The next section
takes it up.

## Null against frequency on the resistance extraction

With the injector taps in place, the calibration landed 2 codes from the least-noise code at ss_hot (28
against 26) and the noise figure read 5.07 dB at tt and 5.79 dB at ff_hot. A scratch command bench on
`signoff sim` read the summed `.noise` of M1's fingers at five codes about the band optimum, at 2, 100, 200,
400, 600 and 800 MHz in the operate state, and took the null at each frequency from a parabola through the
five. The decision null less half a code follows the 2 MHz null within a few tenths of a code, so the
2 MHz null less the band optimum stands for `null_offset`. The same bench could short the wire resistors of
chosen nets in a copy of the reduced extraction, or edit a device line.

### The wiring in series with the input

The first step widened the lines that lie in series with the source or with the CS stage's input. The pin
line, a 0.4 um third- and fourth-metal line with one via3, became 1.6 um wide and doubled in fourth metal
with via arrays. The input column from M1's source strap to Cc and the gate feeds from Cc to M2 became
1.2 um wide with via arrays, and a second-metal gate bus under each CS half's lower gate bar now takes a
via1 at every drain strip. In the reduced extraction the pin lies 4.5 ohm from M1's joined sources
(9.2 before), 3.0 ohm from Cc's top plates (12.2) and Cc's bottom plates 3.8 ohm from M2's joined gates
(8.2). The noise figure fell to 4.19 dB at tt and 4.77 dB at ff_hot, but every code rose (tt 22 to 29),
the supply at tt rose from 17.65 to 19.67 mW, and the null offsets grew (nominal `system` runs):

| Corner | Taps alone: code, least-noise code, offset | Wide input wiring | The same, M2 at 900 um (four Rin units) |
|---|---|---|---|
| tt | 22, 22, +0.01 | 29, 28, +0.36 | 23, 23, +0.04 |
| ss_cold | 32, 32, +0.27 | 40, 39, +0.68 | 34, 33, +0.07 |
| ff_hot | 14, 13, +0.51 | 20, 19, +0.88 | 16, 15, +0.44 |
| ss_hot | 28, 26, +1.38 | 36, 34, +2.76 | 29, 28, +1.17 |
| ff_low_supply | 16, 15, +0.53 | 22, 21, +1.23 | 18, 17, +0.63 |
| ss_low_passives | 21, 20, -0.17 | 26, 26, +0.15 | 22, 22, -0.13 |
| ff_high_passives | 24, 23, +0.90 | 32, 30, +1.59 | 26, 25, +0.71 |
| Supply at tt | 17.65 mW | 19.67 mW | 18.00 mW |

The pin line's resistance had added to the source's. The CS gain that cancels M1's noise goes with
Rcg (1/(Rs + Rline) + 1/Rin), so with less line resistance M2 needs more current. At the higher current
the CS output lags more when hot (see "Band optimum below the test step's null when hot"), and the null
falls faster with frequency: at ss_hot on the wide wiring the scratch bench read 36.40 at 2 MHz, 34.09 at
400 MHz and 29.53 at 800 MHz, against a band optimum of 33.61.

### Which wiring moves the offset

Shorting one net's wire resistors at a time on the wide wiring at ss_hot gave these offsets (2 MHz null
less band optimum, scratch bench):

| Shorted | none | in | vbcg | vdd | gate2 | outp | outn | cascode | vbcas | vss | every net |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Offset, codes | 2.79 | 3.31 | 2.79 | 2.72 | 2.69 | 2.60 | 2.56 | 2.49 | 2.38 | 2.25 | 1.88 |

With every wire shorted the offset is that of the capacitance-only extraction (1.88 there too), so wiring
cannot bring ss_hot within a code by itself. The cascode's gate line from its pin (vbcas, 24 ohm with
single cuts) and M2's ground path (the `m2_current` row) take the most. The vbcas line is now 1.6 um wide
with via arrays (14.8 ohm from the pin to the joined gates, most of it in the gate bars), each cascode half
has a gate bus under its lower gate bar with a via1 at every drain strip, and eight third-metal risers
from Cc's bottom plate feed M2's gate bus along the row.

### M2's width

Device lines edited in the scratch bench's copy of the wide-wiring extraction (offsets in codes):

| Version | tt | ss_cold | ss_hot | ff_high_passives |
|---|---|---|---|---|
| Wide wiring | 0.80 | 1.16 | 2.79 | 2.11 |
| M3 at 600 um | 0.85 | 1.11 | 2.48 | 2.10 |
| M2 at 900 um, the DAC's CS replica with it | 0.44 | 0.68 | 1.47 | 1.41 |
| Both | 0.55 | 0.71 | 1.45 | 1.55 |

A wider M2 gives the same gm at less current, so the codes, the supply and the hot corners' CS lag all fall,
as on the capacitance-only extraction. M3 stays at 400 um. M2's fingers are now 6.25 um long (144 of them,
900 um), which keeps the floorplan's width, and the DAC's CS replica keeps four of them. The right-hand
column of the first table is this design. Against the wide wiring with the vbcas line and the gate buses
(`rf`, nominal), the longer fingers cost 0.14 dB of noise figure when hot (4.72 to 4.86 dB at ff_hot,
4.46 to 4.61 dB at ss_hot) and about 0.7 dB of S11 (-10.49 to -9.78 dB at ff_hot).

Noise figure at the calibrated code (`rf`, nominal, dB):

| Version | tt | ss_cold | ff_hot | ss_hot | ff_low_supply | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|---|
| Taps alone | 5.07 | | 5.79 | | | | |
| Wide input wiring | 4.19 | 3.29 | 4.77 | 4.51 | 4.76 | 3.62 | 4.42 |
| M2 at 900 um | 4.19 | 3.34 | 4.86 | 4.61 | 4.86 | 3.67 | 4.53 |

At ff_hot and code 20 on the wide wiring with the vbcas line, before the longer fingers, M2 made 48 % of the
output noise at 800 MHz, the Rcg and Rin units 14 % each, the gate2 wiring 8 % and the `in` wiring 5 %
(scratch breakdown of the per-device `.noise` list).

The figures were made with

```
signoff sim signoff/lna.toml system --corner tt --samples 0       # and ss_cold, ff_hot
signoff sim crossings/lna.toml system --corner ss_hot --samples 0 # and the other crossings
signoff sim signoff/lna.toml rf --corner tt --samples 0           # and crossings/lna.toml at the crossings
```

and with scratch command benches on `signoff sim` that are not kept.

## Noise figure on the resistance extraction

At ff_hot and its calibrated code 16 the design with four Rin units read 4.86 dB at 800 MHz, 4.58 dB at 400 MHz and
4.49 dB at 100 MHz (`rf`, nominal). A scratch breakdown of the per-device `.noise` list at 800 MHz gives
F - 1 = 2.06, shared as M2 0.99, the four Rcg units 0.29, the four Rin units 0.28, the `gate2` wiring 0.14,
the `in` wiring 0.10, the Rcs units 0.10 and M1 0.07. The source resistor of the bench is noiseless, so
these shares add to F - 1. The three large terms follow the textbook forms of this topology: Rcg adds
about Rs/Rcg and Rin about Rs/Rin (each times 358/290 when hot), and M2 adds
gamma (1 + Rs/Rin)^2 / (gm2 eta^2 Rs), with gm2 near 110 mS and M1 at 3.0 mA at ff_hot.

### What the wiring still holds

A scratch `rf` run on a copy of the reduced extraction with one net's wire resistors shorted gave, at ff_hot:

| Shorted | none | `in` | `gate2` | `in` and `gate2` | `vss` and `vdd` |
|---|---|---|---|---|---|
| NF (dB) | 4.86 | 4.62 | 4.62 | 4.36 | 4.87 |

A DC solve of the full resistance extraction, with current entering at Cc's four bottom-plate terminals and
leaving at M2's 144 gate terminals, gives 3.49 ohm. About 2.3 ohm of it lies between each finger's gate
terminal and the gate bars: the extraction joins each finger's gate at one terminal and puts about 340 ohm
between that terminal and the rest of the net. That is of the order of a quarter of the finger's 1.2 kohm
of poly over the channel, which is what joining the gate at one point between its two contacted ends
gives, with the poly contacts on top. A gate contacted at both ends
behaves in noise and delay as about a twelfth of its poly, so this part of the extraction reads about three
times the distributed figure. The metal and vias from the bottom plates to the gate bars make the rest.
From the `in` pin to Cc's top plates the same solve gives 2.66 ohm, about 40 % of it in the pin line and
its via3 arrays and the rest in the input column and the fourth-metal bar over Cc. These lie in series with the 50 ohm
source, so widening them further is worth a few hundredths of a dB. What the short of the `in` net gains
beyond that comes from M1's source path, whose resistance lowers the CG gain and moves the code.

### Circuit changes tried on scratch copies

Device lines were edited in a copy of the reduced extraction and of the bias generator's schematic (not
kept): Rcg or Rin of three units (333 ohm) instead of four, with M1's replica current cut to 1.5 mA at tt
(replica PMOS 148 um, replica resistor six units) so that the drops across Rcg and Rin stay near 0.5 V,
and Rcs of 11 to 16 units. Nominal `rf` and `system` runs (offset is the signed `null_offset`, codes):

| Version | NF ff_hot | NF tt | NF ss_hot | offset tt | offset ff_hot | supply tt (mW) |
|---|---|---|---|---|---|---|
| Four Rin units | 4.86 | 4.19 | 4.61 | +0.04 | +0.44 | 18.00 |
| Rcg 3, Rcs 11, M1 at 2 mA | 4.62 | | | | | |
| Rcg 3, Rin 3, Rcs 11, M1 1.5 mA | 4.44 | | 4.27 | +0.66 | +1.00 | 17.32 |
| the same with Rcs 12, M1 108 um | 4.30 | 3.71 | 3.99 (code 63) | +1.08 | | 19.29 |
| Rcg 3, Rin 3, Rcs 11, 1.2 pF on outn | 4.70 | | 4.55 | -0.09 | +1.00 | 17.32 |
| Rin 3, Rcs 14, M1 1.5 mA | 4.69 | | | -0.39 | +0.12 | 16.24 |
| Rin 3, Rcs 15, M1 1.5 mA | 4.58 | 3.93 | 4.35 | -0.44 | +0.10 | 17.70 |
| Rin 3, Rcs 16, M1 1.5 mA | 4.48 | | | -0.49 | +0.14 | 19.16 |
| Rin 3, Rcs 15, `in` and `gate2` shorted | 4.09 | | | | | |

Rcg of three units gains the most, but outp's pole (about 105 ps at tt, 134 ps with three units) then
falls against outn's, M1's noise null falls with frequency (at tt from 27.7 at 2 MHz to 24.0 at 800 MHz
with Rcg of three units and Rcs of 11, against 23.5 to 23.1 now) and the band optimum drops below the decision null.
Slowing outn by a capacitor brings tt back but not ff_hot, and costs noise figure. With Rcg kept, Rin of
three units at 1.5 mA and Rcs of 15 keeps the null flat over frequency and improves supply rejection
(`psrr` 37.6 dB at ff_hot and 34.7 dB at ff_low_supply), with the noise figure at 4.60 dB at ff_low_supply,
4.27 dB at ff_high_passives and 3.13 dB at ss_cold, but it moves the decision null about 0.4 code below the
optimum at tt (-0.24 at ss_cold). The test current shifts the decision null at every corner alike: the
injector's floating source at 15 of its 20 fingers gave -0.03 at tt and +0.49 at ff_hot on that version,
and the injector's whole bias cut to 7/9 moved tt by only +0.08. With 15 Rcs units and the floating source at
17 fingers (`system`, nominal, every corner and crossing):

| Corner | tt | ss_cold | ff_hot | ss_hot | ff_low_supply | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|---|
| Offset, four Rin units | +0.04 | +0.07 | +0.44 | +1.17 | +0.63 | -0.13 | +0.71 |
| Offset, this version | -0.19 | +0.04 | +0.34 | +1.10 | +0.23 | -0.20 | +0.55 |
| Code error, this version | 0 | 0 | 0 | 2 | 1 | 0 | 1 |
| NF (dB), this version | 3.93 * | 3.13 * | 4.58 | 4.34 | 4.58 | not run | 4.27 * |

(* on the same version with the source at 20 fingers, which moved the noise figure at ff_hot by
0.003 dB.) It moves every signed offset down but lands two codes from the optimum at ss_hot (32 against 30.49), where the
design of that time landed one, and the noise figure still missed at ff_hot and ff_low_supply, so that version
was not kept. Sixteen Rcs units (without the shorter source) read 4.48 dB at ff_hot, with no margin; they need a
25th slot in the resistor array and raise the supply at tt to 19.2 mW. M1 at 108 um instead of 72 um
moved the noise figure by 0.01 dB on the versions with Rcg of three units. Other single changes on the
version with the shorter source, at ff_hot: M2's drain 25 % lower
(eleven cascode-bias resistors instead of eight) 4.60 dB; M2 at L = 0.35 um 4.81 dB and at 0.18 um
4.69 dB, against 4.58 dB at 0.25 um.

The figures were made with scratch command benches on `signoff sim` that edit or short lines of a copy of
the cells' netlist and then run `benches/rf.tcl`, `benches/system.tcl` or `benches/psrr.tcl`, with a
scratch per-device noise breakdown and a numpy solve of the full extraction's resistors; none is kept.

### Rin of two units

Rin of two units (500 ohm) takes the Rin term from about 0.28 to 0.14 of F - 1 at ff_hot and M2's factor
(1 + Rs/Rin)^2 from 1.44 to 1.21. The two freed slots of the resistor array take two more Rcs units (16, near
62 ohm), so the null needs more gm2 and M2's share falls further. M1 became 36 fingers of 3 um (108 um),
which fit the row without moving its taps, and runs at 1.5 mA through a replica of one eighteenth of M1 on
nine units in series, so that Rin || 1/gm stays near 50 ohm. A scratch `rf` run on copies of the reduced
extraction read 4.31 dB at ff_hot with M1 at 1.0 mA and 4.28 dB at 1.5 mA.

The price is the pad's level: 0.73 V at tt, 0.52 V at ss_cold and 0.89 V at ff_hot (0.5 V at tt before),
and every bias stacked on it lost that much headroom. Four failures followed, each found with nominal
`system`, `injector` or `detector_noise` runs at the seven corners:

- With M1 at 1.0 mA, which keeps the pad at 0.5 V, the decision null lay 1.7 codes below the least-noise
  code at tt and ff_hot (code error 2). Halving the test current brought tt to -0.44 code but raised the
  detector's noise to 0.43 code at ss_cold, and 1.2 to 1.3 mA left tt at -0.5 to -0.8 code. M1 runs at
  1.5 mA.
- At ff the injector's cascode left the floating source about 0.2 V of drain voltage with the pad near 0.9 V,
  and the test current fell 23 to 28 % short of its replicas (8 % at tt), so the pre-bias share read 0.64
  at ff_hot and 0.70 at ff_low_supply. Without the cascode the share held (0.43 to 0.59), but the decision
  null fell to -0.59 code at tt. The cascode is now 180 um at L = 0.15 um, whose lower Vgs leaves the source
  more drain voltage, and the pre-bias sink and its source into outp shrank with the test current.
- The test current sets the decision null: 19 replicas left tt at -0.30 code, 16 left ff_hot at +0.30.
  It has 18.
- The detector's noise estimate over the step between codes 62 and 63 read 0.63 to 1.29 code at ff_hot. Its
  1 MHz transfer from the test current changed by 0.17 ohm between those codes, against 1.36 ohm on the
  design with four Rin units, because the CS gain peaked near code 62 there. Ten cascode-bias resistors,
  which lower M2's drain, made it worse; seven instead of eight raise it, and the estimate reads 0.14 code.

Nominal runs of the design (`system`, `rf`, `injector`, `psrr`, `detector_noise`):

| Corner | tt | ss_cold | ff_hot | ss_hot | ff_low_supply | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|---|
| NF (dB) | 3.67 | 2.91 | 4.27 | 4.09 | 4.28 | 3.16 | 4.00 |
| NF, four Rin units (dB) | 4.19 | 3.34 | 4.86 | 4.61 | 4.86 | 3.67 | 4.53 |
| Code, least-noise code | 25, 26 | 37, 37 | 17, 17 | 32, 31 | 19, 19 | 23, 23 | 30, 29 |
| Signed null offset (codes) | -0.19 | +0.08 | +0.23 | +1.33 | -0.02 | -0.47 | +0.86 |
| Offset, four Rin units | +0.04 | +0.07 | +0.44 | +1.17 | +0.63 | -0.13 | +0.71 |
| Pre-bias share | 0.47 | 0.45 | 0.54 | 0.52 | 0.58 | 0.49 | 0.44 |
| S11 (dB) | -9.55 | -9.10 | -9.65 | -8.72 | -9.53 | -10.47 | -8.50 |
| Supply rejection (dB) | | | 37.3 | 37.8 | 32.6 | 37.8 | 35.8 |
| Detector noise (codes) | 0.24 | 0.26 | 0.14 | | | | |

The noise figure now meets 4.5 dB at every corner with at least 0.22 dB to spare, and the offset meets 0.3
code at the three corners of CI. At the crossings the offset moved: ff_low_supply now meets it, while
ss_low_passives, which met it before, misses by 0.17 code, and ss_hot and ff_high_passives miss by more
than before. The supply at tt is 17.87 mW. CI's whole run on commit 9f4b0c0 ended `signoff/lna.toml` in SIGNOFF
PASS, with the noise figure at 4.27 dB at ff_hot and the calibrated code within one code of the least-noise
code in all 24 mismatch samples.
