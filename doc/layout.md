# Layout of lna_core

The core is drawn by `layout/lna_core.tcl`, a Magic script that places every device from the PDK's own
generators and wires them with straight metal. `make layout` runs it in batch and writes
`build/layout/lna_core.gds`. Sizes, ports and topology are those of `circuits/lna_core.spice`.

![lna_core](lna_core.png)

The picture is made by `make picture`, which runs `layout/lna_core_png.py` in KLayout (`klayout -zz`,
`pya.LayoutView`) on the GDS. Only the layers up to the fourth metal and the MIM plate are shown, so the fifth-metal supply strap
and ground plate are left out.

## Floorplan

From top to bottom:

- The resistor array is one row of 24 `res_high_po` units (w = 4 um, l = 11.1 um, about 1 kohm), with a
  dummy at each end. Rcg (4 units), Rin (4 units) and Rcs (14 units) are interleaved symmetrically about
  the centre, so a gradient along the row moves all three alike. The order is
  `D S S G S S I S S G S I I S G S S I S S G S S D` (G for Rcg, S for Rcs, I for Rin, D for a dummy).
  Supply and ground are taken from the top ends, and the outp, outn and input buses run over the
  bottom ends.
- M1 sits in the middle of the next row, right under the input bus, with the two cascode halves (M3,
  40 fingers each) on either side.
- M2 is drawn as two halves of 72 fingers, mirrored about the centre line. The input column and the
  gate feed from the coupling capacitor run down that centre line between them, so both halves see the
  same wiring. Each cascode half stands over its own M2 half, joined by five third-metal jumpers.
- Cc is four 35 x 35 um MIM units in a 2 x 2 array under the transistors. Its top plate is the input,
  its bottom plate the CS gate.
- The hold element fills the bottom: 80 segments of `res_high_po_0p35`, 75 um each, in series. LVS
  merges series resistors on both sides, so they compare with the schematic's ten 600 um segments
  (6000 um in all).
- The bypass switch, its dummy and the driver inverter are placed left of Cc, beside the hold element's
  bias end.

Every gate of M1, M2 and M3 is contacted at both ends. The generator's interleaved poly heads are joined
by a poly bar along each end of the fingers, a first-metal bar runs over the heads, and second-metal
links just outside the guard ring join the two bars.

Drains are strapped in first metal over the upper 40 % of the finger and sources over the lower 40 %,
and a narrow second-metal bus runs across each end. Strips of the two nets therefore run side by side
in metal only on M2. With full-length straps and buses over the whole finger, the cascode node carried
156 fF to ground and 84 fF to outn, and M1 had 21 fF from drain to source. M2's sources are the
exception. Their first metal covers 85 % of the finger, because local interconnect along an unstrapped
strip (about 75 ohm/um) degenerates each finger by a few millivolts at 55 uA.

Both outputs leave the array on second-metal buses of equal width and length that end side by side at
the right edge, where the ports are labelled. The first layout hung a 6 x 6 um padding capacitor off the
end of the outp bus. It was taken out after a `.noise` sweep on the extraction showed the CG output
already too slow without it (see the design notes). The supply balance on outp (about 8 kohm of 0.35 um
poly from outp to vss) sits beside the output ends, next to the right ground spine.

Every guard ring is a p-tap on vss, except the driver PMOS's n-tap on vdd, so the substrate has one
ground. Two third-metal spines at the left and right edges carry vss, and a third one on the left
carries vdd down to the driver.

## Supply, ground and output wiring

The core draws about 10 mA from vdd, of which M2 takes 8 mA through Rcs and the cascode and M1 2 mA
through Rcg and Rin. Each milliampere path is sized against the published estimates for the kit's
layers (0.65 mA/um on metals 1 and 2, 1.5 mA/um on metals 3 and 4, 2.3 mA/um on metal 5), and a via
array is placed wherever such a current changes layer.

- vdd enters on a 7.5 um fifth-metal strap over the top ends of the resistor array. Each Rcg and Rcs
  unit has its own stack from its contact up to that strap, with via arrays at every level.
- M2's source bus in each half is 2.0 um tall, with six via1 cuts on every source strip and a via2
  array of five cuts over every strip of the bus, into a third-metal strap of 3.95 um. Via3 arrays
  every second strip join it to a 3.95 um fourth-metal ground rail that runs across the core, and via4
  arrays join that rail to a 12.7 um fifth-metal ground plate over M2. The plate is the vss pin at the
  left edge, and it also takes the ground spines.
- Each Rin unit rises on a 2 um second-metal riser to a third-metal ground strap over the array, which
  ends on both spines (1.6 um wide).
- Each Rcs unit and each cascode half reach a 2 um fourth-metal outn strap between the array and the
  upper row, on 1.2 um third-metal risers (six per cascode half).
- M2's drain bus lies under a third-metal strap, and six 1.2 um jumpers per half join it to the cascode
  source bus.
- M1 reaches the widened outp and input buses (1.2 um of second metal each) on 0.8 um jumpers.

| Path | Current | Narrowest wire | Density (mA/um) |
|---|---|---|---|
| vdd strap at the pin | 10.2 mA | metal5, 7.5 um | 1.4 |
| ground plate at the pin | 10.5 mA | metal5, 12.7 um, over a 3.95 um metal4 rail | 0.83 |
| ground spine | up to 2 mA | metal3, 1.6 um | 1.25 |
| outn strap, largest run | 1.2 mA | metal4, 2 um | 0.6 |
| outn riser, cascode jumper | 0.7 mA | metal3, 1.2 um | 0.6 |
| M1 jumpers | 0.67 mA | metal3, 0.8 um | 0.84 |
| outp and input buses, largest run | 0.5 mA | metal2, 1.2 um | 0.42 |

The first drawn core had a single via2 cut at each end of three third-metal jumpers per CS half, a
0.36 um second-metal ring and link, one cut into the spine and a 0.7 um second-metal ground bus to the
pin. That put about 9 ohm between M2's sources and the vss pin. The capacitance-only extraction shorts
every wire and hid it. On the resistance extraction the core's gain fell from 17.1 to 11.1 dB at tt,
outn rose from 1.23 to 1.48 V and M2 carried about 4.4 mA instead of 7.9 mA. The wiring above replaced
it, and `signoff/lna_core.toml` now judges the core on its resistance extraction.

Magic's resistance extraction keeps one node for each contact area, so a long via row reads as one
via at its middle and hides the bus under it. Long via rows are therefore drawn as separate arrays,
one per strip or per pair of strips.

## Ports

Every port is a label on metal in the top cell, at the cell's edge. The lines to the top edge change
from third to fourth metal below the ground strap over the array.

| Port | Layer | Edge | Reached from |
|---|---|---|---|
| in | metal4 | top | input bus, by a line over the resistor array |
| vbcg | metal4 | top | M1's right gate link, over the array |
| vbcas | metal4 | top | bar joining the cascode gates over M1, over the array |
| outp | metal2 | right | end of the outp bus |
| outn | metal2 | right | end of the outn bus |
| vdd | metal5 | left | supply strap over the array, labelled over its whole 7.5 um |
| vss | metal5 | left | ground plate over M2, labelled over its whole 12.7 um |
| vbcs | metal2 | left | wire from the hold element's bias end to the switch |
| hold | metal4 | left | track beside the switch |

## Results

`signoff run signoff/lna_core.toml` checks the drawn core alone on its resistance extraction
(`parasitics = "rc"`, about 32,000 resistors) in about 3 min. The core bench (`benches/core.tcl`)
biases the core with one-finger replicas of M1, M2 and M3 fed from ideal currents, and reads the gain
from the pad to the differential output at 400 MHz into 200 fF loads. It then runs the same deck on
the schematic core, and takes M2's current in each as the core's supply current with the CS replica
on, less the same with vbcs at 0 V. The `m2_current` row holds the two within 2 %.

| Check | tt | ss_cold | ff_hot |
|---|---|---|---|
| Core gain, rc extraction (dB), at least 12 | 16.21 | 17.97 | 14.49 |
| Core gain, capacitance-only extraction (dB) | 17.15 | 18.94 | 15.44 |
| M2 current, rc extraction (mA) | 7.63 | 7.58 | 7.67 |
| M2 current, schematic (mA) | 7.96 | 8.13 | 7.82 |
| M2 current error, rc extraction (%), at most 2 | 4.16 | 6.82 | 1.97 |
| M2 current error, capacitance-only extraction (%) | 0.02 | 2.35 | 1.86 |

The area is 25,276 um2, DRC is clean in the KLayout deck and in Magic's full rules, and Netgen
reports a match. The capacitance-only figures come from the same bench on a copy of the configuration
with `parasitics = "c"`.

The `m2_current` row is met at ff_hot only. It stands in `signoff/pending`, so the run ends in
SIGNOFF OPEN.

### M2's source resistance

We split the shortfall by rebuilding the ground net of the resistance extraction from Magic's own
network (`flat.res.ext` in the extraction's run folder), shorting all but some of its resistors, and
running the core bench's two operating points on each version. Each row is the error added by
keeping one more part of the net.

| Part of M2's ground path | tt (%) | ss_cold (%) |
|---|---|---|
| None of the vss net (device form and the other nets) | 0.35 | 2.68 |
| Diffusion from each gate edge to its contact column, 3.5 ohm a finger | 0.38 | 0.41 |
| Diffusion contacts, 14 on each source strip at 185 ohm each | 2.10 | 2.31 |
| Local interconnect, first metal and via1 on the strips | 0.30 | 0.33 |
| Metal from the source buses to the vss pin | 0.97 | 1.02 |
| Whole net | 4.10 | 6.76 |

The whole net agrees with the bench (4.16 % and 6.82 %) within 0.1 %. On average a finger's source
terminal sits 2.8 mV above the pin at tt, of which about 1.5 mV is across the contacts.

- Magic joins each finger's source terminal through 3.48 ohm of diffusion to one node at the upper end
  of its strip. That node reaches the local interconnect through all the strip's contacts in parallel,
  about 13 ohm for the two fingers that share the strip, which is the resistance that silicon has as
  well. Where the node sits only changes the local-interconnect and first-metal part (0.3 %), so the
  remaining source resistance is physical and not an artefact of the terminal's place.
- The schematic's device carries no contact resistance. The kit's model adds only 0.14/w squares of
  diffusion (its default nrs).
- The generator puts one column of contacts in each 0.29 um source strip, and w, l and nf are fixed by
  the schematic, so the contacts alone use up the 2 % at tt. Only source strips wide enough for a
  second column (0.62 um) would halve them, and the generator cannot draw those.
- With no resistance on vss at all the extraction still reads 2.68 % low at ss_cold. The kit's corner
  shift of the threshold (`delvto` in `models_fet.spice`) is a function of the instance's w, which for a
  multi-finger device is its total width. At ss it is 31.9 mV for a 5 um finger and 30.2 mV for the
  schematic's w=720 nf=144 device, so the threshold of every extracted finger, like that of the one-finger
  replica, sits 1.7 mV higher. One nf=144 device against 144 single fingers at the replica's gate voltage reads -2.37 % at
  ss_cold, +1.99 % at ff_hot and 0.00 % at tt, which is the capacitance-only figure at each corner.
  outn (1.09 V against 1.06 V at ss_cold), Rcs (the same fourteen units) and M3 follow M2's current
  and add nothing of their own.

The metal part was cut by the taller source bus, its six via1 cuts per strip, a via2 array over every
strip instead of every second one, and the wider rail and plate. That took the row from 4.59 %, 7.28 %
and 2.38 % to the figures above. A vss net with no metal resistance at all would still leave 3.1 % at
tt and 5.7 % at ss_cold.

The capacitance-only extraction replaces the schematic in `signoff/lna.toml` (`[[cell]]` with
`parasitics = "c"`). `make extracted` takes it from `layout/lna_core_c.toml`, since the core's own
configuration extracts resistance.
Magic writes each finger as its own device, 267 transistors where the schematic has seven, and the
whole-circuit benches ran about three times slower on it. The `rf` bench took 4 min against 1.5 min at
ff_hot, and the `system` bench had not finished after its 10 min time-out at tt. `make extracted`
therefore runs `signoff extract` and `layout/merge_fingers.tcl`, which writes every transistor's
parallel fingers back as one device with the total width, nf and summed junction areas, and the
configuration points `extracted` at that file. Every wiring capacitance is kept.

The `rf` bench calibrates the whole circuit and reads gain, noise figure and S11 from 100 to 800 MHz
with the 0.4 pF pad. Each row below is one `signoff sim signoff/lna.toml rf --corner CORNER` run.
These runs, and the `system` runs further down, were made on the first drawn version, with the padding
capacitor and without the supply balance. The README gives the figures of the last whole run.

| Corner | Code | Gain, least (dB) | NF, greatest (dB) | S11, greatest (dB) |
|---|---|---|---|---|
| tt | 30 | 19.74 | 3.56 | -10.60 |
| ss_cold | 50 | 20.12 | 2.81 | -10.57 |
| ff_hot | 16 | 19.07 | 4.18 | -10.37 |

The limits are at least 12 dB, at most 4.5 dB and at most -8 dB. On the present wiring, one run at ff_hot
(`signoff sim signoff/lna.toml rf --corner ff_hot`, after `make extracted`) gave code 19, 18.78 dB,
4.26 dB and -10.36 dB, against code 20, 18.82 dB, 4.26 dB and -10.37 dB before M2's source bus and the
ground plate were widened. The `system` bench has not been rerun since that change. The same run on Magic's per-finger
netlist at ff_hot gave code 16, 19.12 dB, 4.09 dB and -10.35 dB, so the merged netlist reads the
noise figure 0.09 dB higher. On the schematic, at the commit
before the layout, the same bench gave code 29, 19.87 dB, 3.52 dB and -11.50 dB at tt. S11 is about
0.9 dB worse on the layout because of the input node's wiring.

The layout also moves the calibration. One nominal run of the `system` bench at each corner
(`--samples 0`) gave:

| Corner | Schematic: code, optimum, power, gate offset | Layout: code, optimum, power, gate offset |
|---|---|---|
| tt | 29, 28, 19.55 mW, 0.10 code | 30, 29, 19.86 mW, 0.19 code |
| ss_cold | 48, 47, 13.87 mW, 0.29 code | 50, 49, 14.20 mW, 0.49 code |
| ff_hot | 16, 14, 27.19 mW, 0.08 code | 16, 15, 27.21 mW, 0.15 code |

The schematic is already two codes from the optimum at ff_hot in this run. Before the source and drain
straps were split, the layout calibrated to code 32 at tt, two codes from the optimum and 20.05 mW, so
both `cal_code` and `power_tt` failed there. The tt power keeps only 0.14 mW of margin, and the CS
gate offset at done (`final_gate`, at most 0.5 code) only 0.01 code at ss_cold. The gate offset grows
from -0.29 mV to -0.48 mV there, and we have not found which parasitic moves it. The eight mismatch samples of `cal_code` and `psrr` have not been run on the layout.

The largest extracted wiring capacitances are listed below. Wire resistance is not extracted
(`parasitics = "c"`), so neither gate resistance nor strap resistance enters the noise figure.

| Between | Capacitance (fF) | Mostly from |
|---|---|---|
| in and gate2 | 435 | Cc's fourth-metal top plate over its third-metal bottom plate (see below) |
| gate2 and vss | 155 | bottom plate of Cc |
| cascode and vss | 64 | M2's drain strips and buses |
| cascode and outn | 31 | M3's strips |
| outp and outn | 22 | the parallel output buses |
| outn and vss | 21 | |
| in and vss | 17 | input bus and column |
| outp and vss | 15 | |
| in and outn, in and outp | 13, 12 | |

The 435 fF between in and gate2 is Magic's metal4-to-metal3 overlap rule (84 aF/um2) applied across
the 4790 um2 where the top-plate metal covers the MIM plate. The MIM plate lies between those metals at
the top plate's potential, so this capacitance appears to be counted on top of the MIM device. It adds
about 4 % to Cc in every simulation of the extracted core.

## Planted fault

`tests/faults/rcs_unit_dropped.patch` draws one of the fourteen Rcs units as a grounded dummy. LVS
catches it, because Rcs is then 52 um wide against 56 um in the schematic.

`tests/faults/ground_vias_cut.patch` cuts the via3 array between each CS half's source strap and the
ground rail to a single via, and is meant for the `m2_current` row. It stands in `signoff/pending`
until that row passes on the clean layout.
