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
lies a channel of 0.2 um Metal2 tracks, one for each net of the row, packed
left to right so that nets far apart share a track height. A net that reaches
more than one channel gets a Metal4 spine placed near its pins, clear of the
Metal3 stubs where it joins a track. A block's pins leave on Metal4 spines at
its right. The timer's bias nets (RBL and the NMOS mirror gate), then its ramp
and comparator nets, are packed first, so they take the tracks nearest their
devices.

| block | rows, bottom to top |
| --- | --- |
| sense amplifier | input quad and cross-coupled NMOS; precharge and StrongARM tail; StrongARM and latch PMOS; latch NMOS |
| sense timer | replica cells 1 and 2; replica cells 3 and 4; PMOS mirror, comparator loads, DONE latch and reset PMOS; NMOS mirror, comparator, DONE latch and reset NMOS; a channel of its own for the ramp capacitors; the ramp capacitors |

The timer is a block of its own so that its rows are only as tall as its own
devices; in one set of rows with the sense amplifier, the 6 um input devices
set the height of every row and RBL had to cross them. Each n-well holds a run
of PMOS with an ntap1 at its ends (1 um wide for NBL.a), and ptap1 cells close
every run of NMOS.

## Matching

The StrongARM input pair is a common-centroid quad (xinl, xinr, xinr, xinl),
each side's 11u device drawn as two 5.5u halves of two fingers, with a shorted dummy at each
end. LVS merges the halves, so the schematic keeps one ng=4 instance a side.
The PMOS row of the sense amplifier is mirrored about the same centre line:
reset, cross-coupled PMOS and output inverter of the left side, then those of
the right side in the opposite order, so that outl and outr get tracks of equal
length. The bitline spines sit between supply spines.

Each mirror is one run of units on a shared gate: the poly bar under the units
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

From the run of `make test` in CI on commit c029aaf (`signoff run
signoff/core.toml`: drc, lvs, pex, spec and faults pass), with the read bench
benches/core_read.sp, which raises BIASEN 300 ps ahead of RWL and fires SAE a
fixed 120 ps after RWL:

| figure | ff_hot | tt | ss_cold |
| --- | --- | --- | --- |
| RWL to DONE (ps) | 927 | 1093 | 1690 |
| split at SAE (mV, smallest of three reads) | 28.2 | 26.1 | 18.3 |
| wrong DOUT bits over three reads | 0 | 0 | 0 |

The core measures 4212 um2 and carries 319 fF of wiring (core.area_um2 and
core.wiring_fF of that run). In the same CI run the layout rule script gave
12.36 um as the largest distance to a substrate tie (LU.b allows 20 um) and
no wide-metal spacing violation.

The drawn wiring on the timer's nets, summed over the run's extracted netlist,
against the estimates that the schematic carried until it was drawn:

| net | drawn (fF) | schematic estimate (fF) |
| --- | --- | --- |
| up | 6.5 | 2 |
| dn | 6.4 | 2 |
| co | 5.6 | 2 |
| rbl | 16.7 | 4 |
| ng | 5.8 | 4 |
| DONE | 14.5 | 5 |

The offset run on the extracted core (30 samples at tt, `signoff sim
signoff/glowread.toml offset --corner tt` on commit 0efdd5e) has a mean of
-9.3 mV, where the schematic's is within its sampling error of zero. That is
the drawn sense amplifier's systematic offset. Rerunning one sample's decision
decks on the extracted netlist with the couplings between outl or outr and sl
or sr removed moved that sample's offset by about 13 mV, so these couplings
are its main cause; a first attempt to order the tracks symmetrically made it
worse and was not kept.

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
