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
  dummy at each end. Rcg (4 units), Rin (2 units) and Rcs (16 units) are interleaved symmetrically about
  the centre, so a gradient along the row moves all three alike. The order is
  `D S S G S S S S S G S I I S G S S S S S G S S D` (G for Rcg, S for Rcs, I for Rin, D for a dummy).
  Supply and ground are taken from the top ends, and the outp, outn and input buses run over the
  bottom ends.
- M1 (36 fingers of 3 um) sits in the middle of the next row, right under the input bus, with the two cascode halves (M3,
  40 fingers each) on either side.
- M2 is drawn as two halves of 72 fingers, mirrored about the centre line. The input column and the
  gate feed from the coupling capacitor run down that centre line between them, so both halves see the
  same wiring. Each cascode half stands over its own M2 half, joined by six third-metal jumpers.
  M2 is not drawn by the generator but by the script's own procedure, so that its source strips can be
  0.66 um wide with two columns of diffusion contacts while its drain strips keep the generator's
  0.29 um. Its fingers are 6.25 um long (900 um in all). Each half is 52.9 um long, and the halves are
  centred 29.7 um either side of the centre line.
- Cc is four 35 x 35 um MIM units in a 2 x 2 array under the transistors. Its top plate is the input,
  its bottom plate the CS gate.
- The hold element fills the bottom: 80 segments of `res_high_po_0p35`, 75 um each, in series. LVS
  merges series resistors on both sides, so they compare with the schematic's ten 600 um segments
  (6000 um in all).
- The bypass switch, its dummy and the driver inverter are placed left of Cc, beside the hold element's
  bias end.
- The injector's taps leave M1 on fourth-metal lines to a poly net tie near each side edge, the source
  tap to the left and the drain tap to the right (see the injector taps below).

Every gate of M1, M2 and M3 is contacted at both ends. The generator's interleaved poly heads are joined
by a poly bar along each end of the fingers, a first-metal bar runs over the heads, and second-metal
links just outside the guard ring join the two bars. M2 and each cascode half also have a second-metal
gate bus under the lower bar, with a via1 at every drain strip, where the drains' first metal does not
reach. M2's bus runs under both halves and is fed from Cc's bottom plate by the two gate feeds at the
centre and by eight third-metal risers along the row, under the ground rail.

Drains are strapped in first metal over the upper 40 % of the finger and sources over the lower 40 %,
and a narrow second-metal bus runs across each end. Strips of the two nets therefore run side by side
in metal only on M2. With full-length straps and buses over the whole finger, the cascode node carried
156 fF to ground and 84 fF to outn, and M1 had 21 fF from drain to source. M2's sources are the
exception. Local interconnect covers the whole 0.66 um strip, each of the two contact columns has an
mcon column over it from the lower end of the strip to 0.95 um short of the upper end, and first metal
covers both. A via1 array two columns wide joins every source strip to the source bus.

Magic's resistance extraction joins each contact area at one node at its centre, and it reads cut
columns up to 0.17 um apart back from GDS as one area. That shaped the source strips. The table gives
the average potential of M2's source terminals above the vss pin at tt, from trial extractions of the
whole core in which the ground network alone was solved with M2's current at its source terminals
(no bench run).

| Source strip | Average source potential (mV) |
|---|---|
| Second attempt, one column of contacts | 2.78 |
| Two columns 0.17 um apart, read as one area, two-column mcon array over the lower 80 % | 2.70 |
| The same with the mcon array centred on the area | 1.81 |
| Two columns 0.2 um apart, one two-column mcon array centred on the strip | 2.33 |
| Two columns 0.2 um apart, an mcon column over each contact column (present) | 1.64 |

The second to fifth rows already have the present metal above the source bus. With one contact area,
each finger reaches the centre of the area through 7.56 ohm of diffusion, against 3.48 ohm to the
column beside it when the columns read as two areas. An mcon array that is not over its contacts puts
the local interconnect between the two centres in series. A third column would not fit the floorplan.

Both outputs leave the array on second-metal buses of equal width and length that end side by side at
the right edge, where the ports are labelled. The first layout hung a 6 x 6 um padding capacitor off the
end of the outp bus. It was taken out after a `.noise` sweep on the extraction showed the CG output
already too slow without it (see the design notes). The supply balance on outp (about 8 kohm of 0.35 um
poly from outp to vss) sits beside the output ends, next to the right ground spine.

Every guard ring is a p-tap on vss, except the driver PMOS's n-tap on vdd, so the substrate has one
ground. Two third-metal spines at the left and right edges carry vss, and a third one on the left
carries vdd down to the driver.

## Supply, ground and output wiring

The core draws about 9.5 mA from vdd at tt at its calibrated code, of which M2 takes about 8 mA through Rcs and the cascode and M1
about 1.5 mA through Rcg and Rin (the table's currents are the larger ones of earlier sizings, with M2 at
8 mA and M1 at 2 mA, so its densities are upper bounds). Each milliampere path is sized against the published estimates for the kit's
layers (0.65 mA/um on metals 1 and 2, 1.5 mA/um on metals 3 and 4, 2.3 mA/um on metal 5), and a via
array is placed wherever such a current changes layer.

- vdd enters on a 7.5 um fifth-metal strap over the top ends of the resistor array. Each Rcg and Rcs
  unit has its own stack from its contact up to that strap, with via arrays at every level.
- M2's source bus in each half is 2.0 um tall, with a via1 array of two columns on every source strip
  and a via2 array over every strip of the bus, into a third-metal strap of 5.75 um whose ends meet the
  ground spines. A via3 array on every source strip joins it to a 5.75 um fourth-metal ground rail
  that runs across the core, and via4 arrays on every second source strip join that rail to the
  fifth-metal ground plate over M2. The plate is 12.7 um tall across the core and rises 3.9 um more over
  the cascode halves and at the left edge (16.6 um there), clear of M1 and of outn. It is the vss pin at
  the left edge, and it also takes the ground spines.
- Each Rin unit rises on a 2 um second-metal riser to a third-metal ground strap over the array, which
  ends on both spines (1.6 um wide).
- Each Rcs unit and each cascode half reach a 2 um fourth-metal outn strap between the array and the
  upper row, on 1.2 um third-metal risers (six per cascode half).
- M2's drain bus lies under a third-metal strap, and six 1.2 um jumpers per half join it to the cascode
  source bus.
- M1's drains reach the widened outp bus (1.2 um of second metal) on four 0.8 um third-metal straps.
  Its sources reach the widened input bus on one 1.6 um strap at the middle, fed by a third-metal
  collector 0.7 um tall over the source bus.
- The lines in series with the source or with the CS stage's input carry no direct current but their
  noise is not cancelled, so they are wide with via arrays: the pin line (1.6 um of third metal, doubled
  in fourth metal), the input column to Cc (1.2 um of third metal, a via3 array into a 2.1 um fourth-metal
  bar over the top plates) and the gate feeds (1.2 um). In the reduced extraction the in pin lies 4.5 ohm
  from M1's joined sources and 3.0 ohm from Cc's top plates, and Cc's bottom plates 3.5 ohm from M2's
  joined gates. The cascode's gate line to the vbcas pin is 1.6 um wide with via arrays, 14.8 ohm from
  the pin to the joined gates.

| Path | Current | Narrowest wire | Density (mA/um) |
|---|---|---|---|
| vdd strap at the pin | 10.2 mA | metal5, 7.5 um | 1.4 |
| ground plate at the pin | 10.5 mA | metal5, 16.6 um, over a 5.75 um metal4 rail | 0.63 |
| ground spine | up to 2 mA | metal3, 1.6 um | 1.25 |
| outn strap, largest run | 1.2 mA | metal4, 2 um | 0.6 |
| outn riser, cascode jumper | 0.7 mA | metal3, 1.2 um | 0.6 |
| M1's source strap | 2 mA | metal3, 1.6 um | 1.25 |
| M1's source collector, either half | 1 mA | metal3, 0.7 um, over a 0.7 um metal2 bus | 0.71 |
| M1's drain straps | 0.5 mA | metal3, 0.8 um | 0.63 |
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
| in | metal4 | top | input bus, by a 1.6 um line over the resistor array |
| vbcg | metal4 | top | M1's right gate link, over the array |
| vbcas | metal4 | top | bar joining the cascode gates over M1, by a 1.6 um line over the array |
| outp | metal2 | right | end of the outp bus |
| outn | metal2 | right | end of the outn bus |
| tap_drain | metal4 | right | M1's two middle drain straps, through the drain tie |
| tap_source | metal4 | left | base of M1's source strap, through the source tie |
| vdd | metal5 | left | supply strap over the array, labelled over its whole 7.5 um |
| vss | metal5 | left | ground plate over M2, labelled over its whole 16.6 um |
| vbcs | metal2 | left | wire from the hold element's bias end to the switch |
| hold | metal4 | left | track beside the switch |

## Injector taps

The injector drives its test current between M1's drains and sources, where it stands for M1's channel
noise, over lines of its own rather than through the pin lines. The source tap lands with a via3 array
on the base of M1's only source strap. All of M1's source current meets the input network there, so a
current entering there sees the same network as M1's noise. The drain tap lands on the two drain straps
either side of the middle; the drain side does not move the null as long as the current enters at M1's
drain bus, because M1's drain is a current output. Each tap runs on fourth metal (1.25 and 1.35 um
wide, in the band between the cascode bars) to a `res_generic_po` resistor 12 um wide and 1.65 um long,
about 7 ohm of body, near the side edge. That resistor is the net tie that makes the line beyond it and
the pin a net of their own, so LVS and the extraction keep the taps apart from `in` and `outp`. It lies
in series with the injector's current sources. Kit metal resistors would make a shorter tie, but
Magic's resistance extraction crashes on them.

The injector's pre-bias sink and source stay on the pins. They load the node they drive through their
output conductance while they conduct, and at the far end of a tap line that load took its own share of
the test current.

## Results

`signoff run signoff/lna_core.toml` checks the drawn core alone on its resistance extraction
(`parasitics = "rc"`, about 37,600 resistors) in about 7 min. The core bench (`benches/core.tcl`)
biases the core with one-finger replicas of M1, M2 and M3 fed from ideal currents, and reads the gain
from the pad to the differential output at 400 MHz into 200 fF loads. It then runs the same deck on
the schematic core, and takes M2's current in each as the core's supply current with the CS replica
on, less the same with vbcs at 0 V. The `m2_current` row holds the two within 2 %.

Each column below is from the `signoff run signoff/lna_core.toml` in CI's run on commit 9f4b0c0
(extracted layout against schematic). The bench's CS replica is one 6.25 um finger of M2 at 50 uA, which
puts about 7.2 mA in M2.

| Check | tt | ss_cold | ff_hot |
|---|---|---|---|
| Core gain, rc extraction (dB), at least 12 | 15.52 | 17.35 | 13.67 |
| M2 current, rc extraction (mA) | 7.001 | 6.965 | 7.043 |
| M2 current, schematic (mA) | 7.176 | 7.161 | 7.198 |
| M2 current error, rc extraction (%), at most 2 | 2.43 | 2.74 | 2.16 |

The area is 25,276 um2, DRC is clean in the KLayout deck and in Magic's full rules, and Netgen
reports a match (`signoff run signoff/lna_core.toml --only drc,lvs`).

The `m2_current` row misses at every corner, by 0.43 % at tt, 0.74 % at ss_cold and 0.16 % at ff_hot. It
stands in `signoff/pending`, so the run ends in SIGNOFF OPEN. The tables of the attempts below were made
with M2's 5 um fingers and the bench's replica at 55.6 uA (about 8 mA in M2).

### M2's description in the schematic

The sign-off header includes the kit's continuous models (`libs.tech/combined/continuous`). In
`models_fet.spice` the subcircuit `sky130_fd_pr__nfet_01v8_lvt` applies the process corner as

    delvto = sw_vth0_sky130_fd_pr__nfet_01v8_lvt * (0.020*8/l + 0.980) * (0.017*7/w + 0.983)
             * (0.0007*56/(w*l) + 0.9993)

where `sw_vth0_sky130_fd_pr__nfet_01v8_lvt` is +0.019 V in `parameters_fet_ss.spice`, -0.019 V in
`parameters_fet_ff.spice` and 0 in `parameters_fet_tt.spice`, and `w` is the instance's w. For a device
with nf fingers that w is the total width, while everything else is evaluated for one finger: ngspice
(in the `hsa` behaviour that the sign-off sets) chooses the BSIM4 bin by w/nf, and BSIM4 divides w by
nf. A w=720 nf=144 device therefore gets the corner shift of a single 720 um gate, 30.2 mV at ss,
against 31.9 mV for each of 144 separate 5 um gates.

The continuous set was converted from the kit's discrete models (`libs.ref/sky130_fd_pr/spice`, the
`sky130_fd_pr__nfet_01v8_lvt__tt.corner.spice`, `__ss.corner.spice` and `__ff.corner.spice` files and
the `.pm3.spice` files that they include). Those carry each corner in the `vth0` of every bin, and the
bin is chosen by w/nf, so there the corner shift follows the width of one finger. We compared the two
descriptions in a one-point deck with the core bench's bias (a diode-connected 5 um replica finger at
55.6 uA driving the gate, drain at 0.6 V), once with `.lib` of each model set:

| 144 fingers of w=5 against one w=720 nf=144 device (%) | tt | ss (-40 C) | ff (85 C) |
|---|---|---|---|
| Continuous models (simulated by the sign-off) | 0.00 | -2.36 | +1.98 |
| Discrete models | 0.00 | 0.00 | 0.00 |

The 144 separate fingers on the continuous models come within 0.1 % of the discrete models at ss and
0.3 % at ff, and the nf=144 device is 2.3 to 2.5 % away. The per-finger description is therefore the
one that the kit simulates correctly for fingers drawn as separate gates, and `circuits/lna_core.spice`
describes M2 as it is drawn, 144 instances of w=6.25 l=0.25 with the drawn junction areas (no `m=`).
The comparison above was made with the 5 um fingers of that time.
Netgen merges the parallel fingers on both sides and still reports a match. `layout/reduce_extraction.tcl`
writes M2's fingers as one finger with m=144 for the same reason, so the whole-circuit benches see
the same corner shift; the kit's mult=144 scales its mismatch draw as the mean of 144 fingers' draws. M1 and M3 (`sky130_fd_pr__nfet_01v8`) use the same
form of `delvto` and are still described with nf.

On the second attempt's layout the new description alone took the row from 4.16 %, 6.82 % and 1.97 %
to 4.16 %, 4.65 % and 3.82 % (tt, ss_cold, ff_hot). The old description had hidden about 2 % of M2's
source resistance at ff_hot and added as much at ss_cold.

### M2's source resistance

Three attempts on the redrawn wiring are recorded (the first drawn core read 52 % low at tt, see the
wiring above). The first read 4.59 %, 7.28 % and 2.38 % at tt, ss_cold and ff_hot. The second made the
source bus taller, put six via1 cuts on every strip and a via2 array over every strip, and widened the
ground rail and plate, which gave 4.16 %, 6.82 % and 1.97 %. Its split, with the nf=144 schematic, was
as follows.

| Part of M2's ground path, second attempt | tt (%) | ss_cold (%) |
|---|---|---|
| None of the vss net (device form and the other nets) | 0.35 | 2.68 |
| Diffusion from each gate edge to its contact column, 3.5 ohm a finger | 0.38 | 0.41 |
| Diffusion contacts, 14 on each source strip at 185 ohm each | 2.10 | 2.31 |
| Local interconnect, first metal and via1 on the strips | 0.30 | 0.33 |
| Metal from the source buses to the vss pin | 0.97 | 1.02 |
| Whole net | 4.10 | 6.76 |

The third attempt is the present layout and schematic:

- M2 is drawn by `cs_device` in `layout/lna_core.tcl`. Its 0.66 um source strips hold two contact
  columns 0.2 um apart (28 cuts a strip against 14), each under its own mcon column, with local
  interconnect over the whole strip and a via1 array of two columns on every strip. The generator offers no key for
  this. Its keys in `sky130::sky130_fd_pr__nfet_01v8_lvt_defaults` (`w l m nf diffcov polycov guard glc
  grc gtc gbc tbcov rlcov topc botc poverlap doverlap full_metal viasrc viadrn viagate viagb viagr viagl
  viagt`, besides the limits) set sizes, coverage, rings and vias, and every strip it draws holds one
  column.
- The third-metal strap and fourth-metal rail under the source buses are 5.75 um tall instead of
  3.95 um, with via3 on every source strip, and the strap ends meet the ground spines. The fifth-metal
  plate rises to 16.6 um outside M1.
- M2 is described finger by finger in the schematic and in the reduced extraction.

| m2_current error (%) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Second attempt, nf=144 schematic | 4.16 | 6.82 | 1.97 |
| Second attempt's layout, per-finger schematic | 4.16 | 4.65 | 3.82 |
| Third attempt | 2.71 | 3.03 | 2.48 |

We split the third attempt's shortfall as the second's, by rebuilding the ground net of the
resistance extraction from Magic's network (`flat.res.ext` in the extraction's run folder of the
`core` runs above), shorting some of its resistors and running the core bench's two operating points
on each version. Resistors above 1 ohm whose ends both lie within M2's rows count as the device
part, the rest as metal. Each row adds one part to the one above.

| Part of M2's ground path, third attempt | tt (%) | ss_cold (%) |
|---|---|---|
| None of the vss net (the other nets) | 0.37 | 0.41 |
| Diffusion, contacts, local interconnect, mcon and via1 within the source strips | 1.48 | 1.67 |
| Metal from the source buses to the vss pin | 0.81 | 0.90 |
| Whole net | 2.66 | 2.97 |

The whole net agrees with the bench (2.71 % and 3.03 %) within 0.06 %. On average a finger's source
terminal now sits 1.64 mV above the pin at tt, 1.05 mV of it within the strips and 0.58 mV in the metal
(2.8 mV on the second attempt).

- Each finger now reaches the contact column beside it through 3.48 ohm of diffusion, and the
  extraction joins that column's 14 cuts of 185 ohm to it, with 8.7 ohm of diffusion between the two
  columns of a strip. Within its strip a finger sees about 19 ohm, against about 36 ohm on the second
  attempt, and that is still 1.5 % at tt.
- The schematic's device carries no contact resistance. The kit's model adds only 0.14/w squares of
  diffusion (its default nrs).
- The metal part fell from 1.0 % to 0.8 %. In a trial extraction (the network alone, no bench run),
  raising the plate to y = 0, which would cover M1 and outn, took only 0.14 mV more off the sources.
- The row therefore still misses at every corner: 2.71 % at tt, 3.03 % at ss_cold and 2.48 % at
  ff_hot against 2 %. Within the schematic's w, l and nf, reaching 2 % would need the strips to lose
  about half their remaining resistance, which neither a third contact column (see the floorplan) nor
  more metal gives.

## Extraction for the whole-circuit benches

The whole-circuit benches of `signoff/lna.toml` simulate the resistance and capacitance extraction that
`signoff/lna_core.toml` judges, reduced by `layout/reduce_extraction.tcl` (`make extracted`; the
`[[cell]]` entry points `extracted` at the result). Magic writes each finger as its own device, and the
extraction's node elimination leaves about 37,600 wire resistors in dense networks. A 0.6 us slice of
the calibration transient took 1302 s on it and 39 s on the reduction with M2's fingers apart, and
writing those as one m=144 device halved the time again (40 s against 80 s, both on a loaded machine).
The reduction:

- writes each transistor's parallel fingers back as one device with the total width, nf and summed
  junction areas, except M2's low-threshold fingers, which become one finger with m and mult for
  their count (see M2's description above);
- joins the terminals of each device group at one hub for each terminal, for example all of M1's
  sources, and the substrate terminals of all resistors of one kind at one hub;
- replaces the wiring between the hubs and the pins by its Kron reduction, which ngspice solves and
  which is exact for the joined terminals;
- moves each wiring capacitor end to the hub whose voltage its node follows most closely.

The reduced core holds about 700 resistors. Joining the fingers' terminals is the approximation, so the
core bench also runs its deck on a reduction that it makes from the judged extraction, and three rows
of `signoff/lna_core.toml` hold the two together: gain at 400 MHz within 0.05 dB, M2's current within
0.3 % and the input noise at 800 MHz within 0.05 dB.

Magic's extraction counts its metal4-to-metal3 overlap capacitance (84 aF/um2) across the 4790 um2 where
Cc's top-plate metal covers the MIM plate, about 435 fF between in and gate2. The MIM plate lies between
those metals at the top plate's potential, so this capacitance appears to be counted on top of the MIM
device. It adds about 4 % to Cc in every simulation of the extracted core.

## Planted fault

`tests/faults/rcs_unit_dropped.patch` draws one of the sixteen Rcs units as a grounded dummy. LVS
catches it, because Rcs is then 60 um wide against 64 um in the schematic.

`tests/faults/ground_vias_cut.patch` cuts the via3 array between each CS half's source strap and the
ground rail to a single via, and cuts the strap back from the ground spines that its ends meet
(dropping the two via2 arrays at each end of the source bus with it), so that the single via carries
each half's current. It is meant for the `m2_current` row. On a scratch copy of the layout with four Rin units and
the patch applied, one `signoff sim signoff/lna_core.toml core --corner tt` run read 16.1 % (6.02 mA
against 7.17 mA), against 2.46 % without it. DRC and LVS of the patched copy were last run on the layout
with 5 um fingers, where DRC stayed clean and LVS matched. It stands in
`signoff/pending` until that row passes on the clean layout.
