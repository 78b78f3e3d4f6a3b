# Core layout

The core (spice/core.spice) is drawn by scripts/draw_core.py from the kit's
PCells, and `make layout` writes build/gds/core.gds with top cell `core`.
`make layout-image` renders doc/core_layout.png from it.

![core layout](../core_layout.png)

## How it is drawn

Every device is a PCell of its own, placed in rows that the script lists line
by line. The sense amplifier and precharge take the left of the rows, and the
timer takes them from x = 25 um on. A gate is contacted on a poly bar below its active
area, and its Metal3 stub runs up over the device. Sources and drains run up
on Metal1 from their contact strips. Above each row lies a channel of 0.2 um
Metal2 tracks, one for each net of the row, packed left to right so that nets
far apart share a track height. A net that reaches more than one channel gets a
Metal4 spine placed near its pins, clear of the Metal3 stubs where it joins a
track. The timer's ramp and comparator nets are packed first, so they take the
tracks nearest their devices.

| row | sense amplifier side | timer side |
| --- | --- | --- |
| 0 | input quad and cross-coupled pair | replica cells 1 and 2 |
| 1 | precharge, StrongARM tail | replica cells 3 and 4 |
| 2 | StrongARM PMOS, output latch PMOS | PMOS mirror, comparator loads, DONE latch and reset PMOS |
| 3 | output latch NMOS | NMOS mirror with the comparator, DONE latch and reset NMOS |
| 4 | | channel for the ramp capacitors only |
| 5 | | ramp capacitors, wired down to row 4's channel |

Each n-well holds a run of PMOS with an ntap1 at its ends (1 um wide for
NBL.a), and ptap1 cells close every run of NMOS.

## Matching

The StrongARM input pair is a common-centroid quad (xinl, xinr, xinr, xinl),
each side's 12u device drawn as two 6u halves, with a shorted dummy at each
end. LVS merges the halves, so the schematic keeps one ng=2 instance a side.

The PMOS mirror has its four diode and four feed units interleaved, with the
ramp source in the middle. The ramp release and the comparator loads sit in
pairs of equal size on either side of the source, so every unit group stays
centred. The NMOS mirror keeps its four diode units two on each side of the
sink, and the comparator pair, its tail and the ramp reset sit between them,
so that the ramps are short. Both mirrors end in shorted dummies, which LVS
drops.

The four replica cells are one cell, `replica_cell`, drawn with the bitcell's
devices under logic rules and placed as two back-to-back pairs, so that each
pair's RBL pins face each other.

## Results

From `signoff run signoff/core.toml -j 2` on commit 965c760 (drc, lvs, pex,
spec and faults pass), with the read bench benches/core_read.sp:

| figure | ff_hot | tt | ss_cold |
| --- | --- | --- | --- |
| RWL to DONE (ps) | 915 | 1074 | 1658 |
| split at SAE, SAE 120 ps after RWL (mV) | 31.7 | 28.2 | 18.7 |
| wrong DOUT bits over three reads | 0 | 0 | 0 |

The core measures 4072 um2 and carries 282 fF of wiring (core.area_um2 and
core.wiring_fF of that run). `make layout-rules` gives 13.2 um as the largest
distance to a substrate tie (LU.b allows 20 um) and no wide-metal spacing
violation.

The drawn timer is about twice as slow as its schematic, which reaches DONE
549.9 ps after RWL at tt (`signoff sim signoff/core.toml read --corner tt
--schematic`). The wiring of the timer's inner nets is well above the
estimates that the schematic carried until it was drawn (commit 52e1a1a):

| net | wiring in the layout (fF) | schematic estimate (fF) |
| --- | --- | --- |
| up | 5.9 | 2 |
| dn | 7.9 | 2 |
| co | 11.0 | 2 |
| rbl | 20.1 | 4 |
| ng | 12.3 | 4 |
| DONE | 7.7 | 5 |

These are the capacitances of each net summed over
build/signoff/core/netlists/core.spice of the same run. We reran the tt read
deck of that run with ngspice on the netlist with its wiring removed, which
reaches DONE after 464 ps, and then with one net's wiring kept at a time. The
wiring of up alone adds about 290 ps, because its ramp capacitor is only
1.2 um square.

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
