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
