# Core layout

The core (spice/core.spice) is drawn by scripts/draw_core.py from the kit's
PCells, and `make layout` writes build/gds/core.gds with top cell `core`.
`make layout-image` renders doc/core_layout.png from it.

![core layout](../core_layout.png)

## How it is drawn

Every device is a PCell of its own, placed in rows that the script lists line
by line. The sense amplifier with its precharge and the sense timer are two
blocks, each built from its own rows, placed side by side and joined by a
channel above them that carries the core's pins. The sense amplifier is
raised so that its top meets the timer's, which keeps its port wires short. A gate is contacted on a poly
bar below its active area, and its Metal3 stub runs up over the device.
Sources and drains run up on Metal1 from their contact strips. Above each row
lies a channel of 0.2 um Metal2 tracks, one for each net of the row. In the
timer they are packed left to right so that nets far apart share a track
height, while the sense amplifier gives each channel an explicit order (see
Matching). A net that reaches more than one channel gets a Metal4 spine placed
near its pins, clear of the Metal3 stubs where it joins a track. A block's
pins leave on Metal4 spines at its right. The timer's bias nets (RBL and the
NMOS mirror gate), then its ramp and comparator nets, are packed first, so
they take the tracks nearest their devices.

| block | rows, bottom to top |
| --- | --- |
| sense amplifier | input quad and tail; NAND latch NMOS, cross-coupled NMOS and output driver NMOS; NAND latch PMOS, reset and cross-coupled PMOS and output driver PMOS; precharge |
| sense timer | replica cells 1 and 2; replica cells 3 and 4; PMOS mirror, comparator loads, DONE latch and reset PMOS; NMOS mirror, comparator, DONE latch and reset NMOS; a channel of its own for the ramp capacitors; the ramp capacitors |

The timer is a block of its own so that its rows are only as tall as its own
devices; in one set of rows with the sense amplifier, the 6 um input devices
set the height of every row and RBL had to cross them. Each n-well holds a run
of PMOS with an ntap1 at its ends (1 um wide for NBL.a), and ptap1 cells close
every run of NMOS.

## Matching

The sense amplifier is drawn mirror-symmetric about one vertical axis: sl,
outl, BL, q and the set stack's node sq on the left, and their partners sr,
outr, BLB, qb and rq on the right. Every wire that couples to a left net has a mirror image of the
same size on its partner. The decision is very sensitive to this. When we
reran the offset decks on the extracted netlist with one capacitor changed,
1 fF between sr and outl moved the offset by about 25 mV, 1 fF from SAE to outl
by 67 mV, 1 fF from outl to ground by 21 mV and 1 fF from cs to BL by 5 mV.

In the row lists, two `- edge axis` lines enclose each row's mirrored run.
Its items are listed in mirror order, and a leading `*` places a right-hand
device mirrored, so that its gate contact and strips are the images of its
partner's. `build()` shifts the rows so that the centres of their runs line
up. Inside a run, a tap sits 0.6 um from the transistor on either side of it.

The input pair is a common-centroid quad (xinl_a, xinr_a, xinr_b, xinl_b).
Each side's 12.4u device is drawn as two 6.2u halves of two fingers, with a
shorted dummy at each end, and LVS merges the halves, so the schematic keeps
one ng=4 instance a side. The tail sits on the axis in the middle of the
quad, so that cs never leaves the first channel. The cross-coupled NMOS sit
on the axis of the row above, next to each other, because outl and outr swing
on every read and each one runs from one of them to the other's gate. The
NAND latch's NMOS lie outside them, the set side left and the reset side
right, and the PMOS row above repeats the order with the reset and
cross-coupled PMOS in the middle. Only the output driver, an inverter on qb,
sits outside the mirrored runs, at the right. Until the output stage became a
NAND latch the cross-coupled NMOS closed the quad row at both ends, and outl
and outr carried 13.5 fF each (note on read energy).

Each channel of the sense amplifier lists its lowest tracks, bottom up
(`SENSE_AMP_TRACKS`). The latch nets are packed above them.

| channel above | tracks, bottom up |
| --- | --- |
| quad row | cs, VSS, sl, sr, VSS, BL, BLB, VSS, SAE |
| NMOS row | sl and sr on one height, VSS, outl, VSS, outr, VSS |
| PMOS row | VDD, outr, outl, VDD, SAE |
| precharge | PREB, VDD, BL, BLB, VDD |

Partners lie on adjacent tracks between two shields, so that each one has the
other and a supply as its neighbours. A shield is a supply listed again, and
it spans the whole channel. In the PMOS row's channel outr lies below outl,
the reverse of the NMOS row's channel, so that neither latch node always
takes the upper track. Beyond the track order, the following rules hold for
partners:

- Stubs of partner pins rise equally high, to the higher of the two tracks.
- Spines take mirrored columns and have equal lengths.
- Tracks that both cross the axis get mirrored extents. Otherwise sl would
  lie under an empty track where the quad puts its drains outside those of sr.
- A track of any other net that crosses one spine of a pair is extended
  across the other one.
- BL, BLB and SAE join their port columns only in their highest channel (the
  precharge's for the bitlines, the PMOS row's for SAE). Below that they use
  spines of their own, and SAE's runs on the axis. In that channel both
  bitline tracks start at the same x.

Two Metal3 guards on VSS, 0.5 um to either side, run alongside the tail's
SAE stub up to the channel's last shield. The quad puts the gates of BLB next
to the axis (1.95 um away) and those of BL 3.9 um away, so without the guards
SAE coupled 1.26 fF to BLB and 0.83 fF to BL.

One asymmetry is left, and it comes from the port columns. BL has the VDD
column on its left and the VSS column on its right, but BLB only has the VSS
column, so BL carries 3.73 fF to VDD and BLB 2.36 fF. When we reran the
bench's decks with this equalized, the offset moved by about 0.5 mV, which is
one bisection step.

Each mirror of the timer is one run of units on a shared gate: the poly bar under the units
is continuous, and only the run's first unit has a gate contact, so RBL and
the NMOS mirror gate carry one gate stub each instead of one a unit. The PMOS
mirror interleaves its four diode and two feed units with the ramp source in
the middle; the NMOS mirror has its two diode units on either side of the
sink. Both mirrors end in shorted dummies, which LVS drops.

The four replica cells are one cell, `replica_cell`, drawn with the bitcell's
devices under logic rules and placed as two back-to-back pairs, one pair a
row, right under the PMOS mirror, so that each pair's RBL pins face each other
and RBL stays short.

## Results

`signoff run signoff/core.toml` passes on this drawing (drc, lvs, pex, spec,
and the layout fault is caught). The table compares it with the drawing
before the sense amplifier was mirrored (commit 44ebc33, same command). The
read bench is benches/core_read.sp, which raises BIASEN 300 ps ahead of RWL
and fires SAE a fixed 120 ps after RWL.

| figure | ff_hot | tt | ss_cold |
| --- | --- | --- | --- |
| RWL to DONE (ps) | 894 (894) | 1050 (1050) | 1624 (1624) |
| split at SAE (mV, smallest of three reads) | 31.5 (29.9) | 28.9 (27.4) | 20.1 (18.7) |
| wrong DOUT bits over three reads | 0 (0) | 0 (0) | 0 (0) |

The core measures 4226 um2 (4279 before) and carries 311 fF of wiring
(core.area_um2 and core.wiring_fF). `python3 scripts/check_rules.py
build/gds/core.gds --top core` gives 12.37 um as the largest distance to a
substrate tie (LU.b allows 20 um) and no wide-metal spacing violation. The
timer's cells are unchanged.

The nominal offset (`signoff sim signoff/glowread.toml offset --corner tt
--samples 0`, with `--schematic` for the schematic core) is found by
bisection in steps of 0.47 mV:

| core | offset (mV) |
| --- | --- |
| schematic | 4.99 |
| extracted, before | -16.28 |
| extracted, mirrored | 2.63 |

The extracted core does not come back to exactly the schematic's figure, and
no symmetric drawing would. The schematic's offset comes from the latch,
whose set and reset sides load setl and resr differently, and how much this
shifts the decision depends on the load on the latch nodes. The schematic has
no wire load on these nodes. When we reran the bench's decks with every
wiring capacitor that touches sl, sr, outl, outr, BL or BLB replaced by the
mean of itself and its mirror image, the offset came out at 2.15 mV for this
drawing and 1.21 mV for the one before. With every wiring capacitor on sl,
sr, outl, outr, cs, setl, resr, SAE, BL and BLB removed, it came out at
5.46 mV. The old drawing's asymmetry was therefore worth about -17.5 mV, and
this one's about +0.5 mV (one bisection step).

The 30-sample offset run on the extracted core (`signoff sim
signoff/glowread.toml offset --corner tt`) has a sigma of 5.68 mV and a mean
of 2.06 mV, with a standard error of 1.04 mV. On commit 0efdd5e the mean was
-9.3 mV. No 30-sample run of the old drawing was made on the same commit, so
the two sigmas were not compared.

Wiring capacitance of the sense amplifier's nets, from the cells.spice that
the nominal extracted runs leave in spec/offset/tt/ (fF). The totals sum
every capacitor on the net in the core subcircuit:

| net | before | mirrored |
| --- | --- | --- |
| DOUT | 8.22 | 5.91 |
| SAE | 13.99 | 13.14 |
| PREB | 9.14 | 6.02 |
| BL | 13.76 | 13.52 |
| BLB | 15.17 | 12.86 |
| outl | 15.30 | 15.04 |
| outr | 13.94 | 15.04 |
| sl | 5.96 | 7.12 |
| sr | 6.62 | 7.20 |

| coupling | before | mirrored |
| --- | --- | --- |
| sr to outl, sl to outr | 1.02, 0.15 | 0.13, 0.13 |
| sl to outl, sr to outr | 1.24, 1.09 | 0.97, 0.99 |
| outl, outr to VSS | 4.74, 5.80 | 5.75, 5.75 |
| SAE to outl, outr | 0.35, 0.24 | 0.92, 0.91 |
| BL to sl, sr | 0.27, 0.10 | 0.19, 0.04 |
| BLB to sl, sr | 0.52, 0.52 | 0.06, 0.19 |
| BL, BLB to cs | 0.42, 0.28 | 0.23, 0.24 |
| BL, BLB to SAE | 0.06, 0.03 | 0.03, 0.08 |
| BL, BLB to PREB | 0.24, 0.09 | 0.22, 0.11 |
| BL, BLB to VDD | 1.75, 3.19 | 3.73, 2.36 |

The latch nodes get somewhat more wiring than before (sl and sr gain about
1 fF, mostly to the shields), but DOUT, SAE, PREB and the bitlines all get
less. The read's split at SAE grew by about 1.5 mV at every corner.

The drawn wiring on the timer's nets, summed over the extracted netlist of
commit c029aaf, against the estimates that the schematic carried until it was
drawn:

| net | drawn (fF) | schematic estimate (fF) |
| --- | --- | --- |
| up | 6.5 | 2 |
| dn | 6.4 | 2 |
| co | 5.6 | 2 |
| rbl | 16.7 | 4 |
| ng | 5.8 | 4 |
| DONE | 14.5 | 5 |

## Failures met

**Open top plate of the 4.9 um ramp capacitor.** LVS found the capacitor's top
plate on a net of its own (`signoff extract signoff/core.toml core`). The lead
on TopMetal1 assumed the plate's TopMetal1 lies 0.04 um inside the MIM, which
holds for small sizes only; at 4.9 um the PCell draws it 0.56 um inside. The
script now reads the plate from the PCell.

**pSD.b and M1.d.** The first DRC (`signoff run signoff/core.toml --only
drc,lvs`) found p+ regions of neighbouring PMOS 0.24 um apart and the Metal1
pads of gate contacts under the minimum area. Each run of PMOS now gets one p+
region that also covers its gate contacts, and lone pads are widened along x.

**DONE never rose on the extracted core.** The first extracted read
(`signoff sim signoff/core.toml read --corner tt`) left DONE low, and the
second read gave a wrong DOUT. Every net then had its own track across the
whole row and a spine at the far right, so tracks ran side by side for up to
40 um and the ramp net up carried 75 fF. Couplings of about 20 fF between
outl and outr, RWL and rwlb, and db and dn slowed the timer, and the second
read's split came out with the wrong sign. Tracks now
span only their pins, share heights where they do not overlap, and the spines
sit near the pins. The same command then gave DONE 1756 ps after RWL.

**LU.a, M3.b and V3.b.** After that change a 50 um PMOS row left P+ more than
20 um from an n-well tie, the Metal3 pads of spine joints came within 0.21 um of
gate stubs, and a replica cell's port via landed on its own joint
(`signoff run signoff/core.toml --only drc,lvs`). We added ntaps inside long
rows, gave the joints a 0.29 um Metal3 pad with the Via3 above the Via2, kept
spines 0.5 um from gate stubs where they join a track, and made the joint
itself the replica cell's port.

**M2.b with 0.2 um tracks.** Narrowing the tracks from 0.3 to 0.2 um left the
0.29 um via pads as notches. The Metal2 pads on tracks are now 0.2 um tall.

**dn shorted to VSS.** With the capacitors wired down into the comparator's
channel, the Via2 joint of one capacitor plate landed on a Metal3 gate stub
of the other net, and LVS saw one capacitor with both plates on VSS. The
capacitors now have a channel of their own, which no gate stub reaches.

**TM1.a on the 1.2 um capacitor.** The kit's cmim PCell draws a 1.2 um
capacitor with a TopMetal1 plate 1.12 um wide, under the 1.64 um minimum. The
top plate lead now covers the whole plate at 1.64 um.

**A slow timer after the timer repair.** With the 4:1 mirror and the 1.2 um
ramp capacitor, the extracted timer reached DONE 1379 ps after RWL at tt
(`signoff sim signoff/core.toml read --corner tt`). Packing the ramp,
mirror and comparator nets first, placing the comparator in the middle of the
NMOS mirror under the ramp source, and giving the capacitors their own channel
brought it to 1074 ps.

**A bitline coupled to PREB.** With the sense amplifier's pins leaving in the
order BL, BLB, PREB, the BLB spine ran next to PREB's for the block's full
height, 3.8 fF against 0.2 fF on BL. PREB rising at the start of each read
lifted BLB by about 50 mV, so in the core read bench the read that pulls BLB
saw a split of the wrong sign and the small-split row failed at ff_hot
(`signoff run signoff/core.toml`). The pins now leave in the order PREB, SAE,
DOUT, VDD, BL, VSS, BLB.

**Unequal latch outputs.** In the same run outl carried 11.6 fF of wiring and
outr 13.2 fF, and the sense amplifier still read the smaller split wrongly at
ff_hot. Mirroring the PMOS row about the input quad's centre brought them to
13.5 and 12.4 fF, and the row passed at all three corners.

**Slow ramps and a late bias.** The extracted timer first reached DONE
1162 ps after RWL at tt in the core read bench, against 731 ps for the
schematic with its wire estimates. Rerunning that deck with ngspice on the
extracted netlist with one net's wiring removed at a time showed the rising
ramp (6 fF of wiring on about 6 fF of its own) and RBL as the main causes, and
RBL had not settled when RWL rose. The mirrors on shared gates took RBL from
about 24 to 17 fF and the NMOS mirror gate from 17 to 9 fF. The bias start-up
is treated in its own note. A smaller rising-ramp capacitor was not an option,
since the schematic ramp rows of the main configuration must hold.

**Long port wires on the sense amplifier.** With both blocks on the same
baseline, the sense amplifier's ports ran up the whole height of the timer to
the top channel, and DOUT alone carried 13 fF, 3 fF of it to SAE. That made
column 15 the slowest output by more than a nanosecond at ss_cold. Raising the
block to the timer's top cut DOUT to 8 fF and the bitlines' wire from 18 to
14 fF (the note on access time).

**Bitlines coupled to cs and SAE.** When the bitline tracks first got
mirrored extents, BLB lay on the track right above cs. With
1.20 fF from BLB to cs against 0.33 fF from BL, the extracted offset was
-3.0 mV, and cs, which falls as SAE rises, was kicking BLB down. Moving the
bitlines between shields at the top of the channel brought this to 0.23 and
0.24 fF, but then the offset was 6.9 mV. The rest came from SAE, which coupled
1.26 fF to BLB and 0.83 fF to BL through the tail's stub between the quad's
inner gates. With Metal3 guards on VSS beside that stub these couplings are
0.08 and 0.03 fF, and the offset is 2.6 mV (`signoff sim signoff/glowread.toml
offset --corner tt --samples 0` after each change).

**Ramp wiring.** The rising ramp carries 6.6 fF of drawn wiring against about
8.9 fF of its own on the schematic. To see where it sits we extracted the
drawing with one item left out at a time (Magic on the flattened core, outside
the repository). Without the ramp capacitor up carried 4.55 fF, and without
the two reset devices 5.50 fF, while dn fell from 6.44 to 4.26 fF. About 2 fF
of up is therefore the capacitor's lead and its own channel, 1 fF the reset
device's stub and track, and the rest the connection from the ramp source in
the PMOS row to the comparator's gate in the NMOS row. Placing the capacitors
right above the NMOS row, without their own channel, made up 6.97 fF, because
its track in the comparator's channel had to reach out to the capacitor's pin,
and it broke M3.b where a joint met a gate stub (`signoff run
signoff/core.toml --only drc,lvs`). The capacitors keep their own channel. A
shorter ramp needs the ramp source, the comparator input and the capacitor
brought together in one column.

## The drawing with the NAND latch

With the NAND latch and the cross-coupled NMOS moved next to the axis, the
sense amplifier is 22.7 um wide and 32.6 um tall (25.9 by 33.9 um before),
and `signoff run signoff/core.toml` passes on it (commit 9261388; drc, lvs,
pex, its rows and the layout fault), with core.area_um2 at 3565.8 and at most
12.2 um from any N+ area to a substrate tie (scripts/check_rules.py). The
sense amplifier's wiring from the extracted core of `signoff sim
signoff/core.toml read --corner tt` on that commit, summed over every
capacitor on the net (fF):

| net | NOR latch, commit 62a06a7 | NAND latch |
| --- | --- | --- |
| outl, outr | 13.54, 13.54 | 8.90, 8.87 |
| sl, sr | 6.52, 6.57 | 6.60, 6.60 |
| cs | 6.81 | 6.80 |
| q, qb | 8.79, 10.26 | 10.85, 10.80 |
| setl, resr, qm, qbm, dp | 5.45, 8.87, 2.05, 1.98, 1.85 | |
| sq, rq | | 2.51, 2.51 |
| SAE, PREB, DOUT | 13.4, 5.9, 5.4 | 12.25, 3.95, 5.77 |

Dropping the VSS shield under sl and sr in the NMOS row's channel took
0.6 fF off sl and sr and 0.2 fF off outl and outr. Taking q and qb out of the
mirror pairs left them as long (10.5 and 11.8 fF), because their tracks cross
the whole row in both latch channels, so the pairs stay.
