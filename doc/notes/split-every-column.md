# Split on every column

The split rows used to look at column 15 alone. Column 15 is the drawn column,
and its extracted core adds wiring and drawn junctions to BL15 and BLB15 that
the fifteen schematic columns did not have, so those read a larger split.

| run (tt, split bench on every column) | column 15 | columns 0 to 14 |
| --- | --- | --- |
| no periphery wire on the schematic columns (`signoff sim signoff/glowread.toml split --corner tt`, commit 2bc303e with the 16-column post script) | 208.5 to 214.6 mV | 256.2 to 264.3 mV |
| 13 fF on each schematic bitline, the wire capacitance that the extraction puts on the BL and BLB ports | 208.8 to 214.6 mV | 221.8 to 227.3 mV |
| 19.5 fF on each schematic bitline, the C_BL difference below (commit 078c7d9 with spice/column.spice changed) | 208.7 to 214.5 mV | 207.6 to 212.5 mV |

The wire alone left the schematic columns 7 % high. The model bench measures
C_BL from the charge that moves BL by 200 mV, and gives 98.3 fF for column 15
with the extracted core against 78.8 fF with the schematic core (`signoff sim
signoff/glowread.toml model --corner tt`, with and without `--schematic`,
commit 078c7d9). The 19.5 fF between them is wire plus the drawn devices'
junctions and coupling, and each schematic column now carries it as
cparasitic on both bitlines (spice/column.spice).

The split bench saves all 32 bitlines and takes each column's split at the
SAE crossing. It prints the smallest and largest over every column and read,
with the column and the read of each.

## Re-centred near 120 mV

With the wire load in place every column read 207.6 to 214.5 mV at tt, far
above the 80 to 200 mV window that the design aims for over the corners and
crossings. The split is I_cell t_w / C_BL. The wordline pulse t_w is mostly
the ramp time, which the ramp rows (8 and 24 fF on the schematic timer) hold
near its present length, so we raised C_BL instead. The bitline MIM
capacitors went from 6u to 9.2u on a side in every column, in the model
bench's slice and in the core benches, for a C_BL of 171.7 fF on column 15
(152.3 fF with the schematic core, so the 19.5 fF wire load still holds).
The charge that a bitline loses a read is I_cell t_w either way, so the
read energy barely moves.

| run (tt) | split, every column | t_w |
| --- | --- | --- |
| `signoff sim signoff/glowread.toml split --corner tt`, commit ff4d13a | 119.3 to 121.7 mV | |
| `signoff sim signoff/glowread.toml model --corner tt`, commit ff4d13a (slice, column 15) | 120.8 to 122.7 mV | 1116.5 ps |

The shorter ramp wires of the drawn timer (note on the ramp wiring) then
took t_w at tt to 1017.7 ps and the slice's split to 109 to 112 mV, so the
capacitors went to 8.7u on a side: C_BL of column 15 is 158.2 fF, and the
slice reads 118.2 to 120.8 mV (`signoff sim signoff/glowread.toml model
--corner tt`, commit 4bc5048 with the 8.7u capacitors).

The schematic columns then took the drawn column's SAE wiring (note on read
energy), which slows SAE, and the rising ramp's capacitor went to 1.3u for
the ramp_up_cap row at ff_hot. The slice read 125.9 to 128.2 mV at tt
(`model --corner tt`, commit e5c2e84), so the
bitline capacitors went to 9u on a side.
