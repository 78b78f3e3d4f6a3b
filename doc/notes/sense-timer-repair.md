# Sense timer: 4:1 mirror, wire loads and matching

The timer first mirrored the replica current 2:1 into each ramp, its inner
nets carried no wire load, the comparator tail hung on the NMOS mirror gate NG
as six more mirror units, and the mirror units were 0.7u/0.13u (PMOS) and
0.3u/0.13u (NMOS). We rebuilt it as follows and tracked the bias lead at ff_hot,
where NG settles last, and the timer's mismatch at tt after each step.

| step | bias lead at tt | bias lead at ff_hot | RWL to DONE sigma at tt |
| --- | --- | --- | --- |
| 4:1 mirror, wire loads, NMOS units 0.5u/0.4u, PMOS 1u/0.18u, tail switched by RWL | -39.8 ps | -103.2 ps | |
| NG parked by BIASEN instead of RST | -53.1 ps | -111.8 ps | |
| PMOS 0.8u/0.15u, NMOS 0.4u/0.3u, WLEN delay of six inverters | 73.6 ps | 11.3 ps | 27.9 ps |
| faster wordline close after DONE, PMOS 1.2u/0.2u, NMOS 0.6u/0.4u, comparator pair 2u/0.2u | 35.4 ps | -52.0 ps | 23.4 ps |
| NMOS back to 0.4u/0.3u, WLEN delay of eight inverters | 102.8 ps | 9.2 ps | 20.7 ps |
| PMOS 1u/0.16u (the design) | | 76.1 ps | 24.2 ps |

In every run NG first dips below ground as RBL falls, through the feed
devices' gate-drain capacitance, and only rises once RBL is below VDD less a
PMOS threshold. Parking NG by BIASEN rather than by RST (second row, with a
stronger comparator tail in the same run) did not move the lead, because RBL's
fall, not NG's release, sets when NG starts. The lead came from the WLEN delay
and from lighter mirror nodes.

Larger PMOS units matched better but loaded RBL so much that its slow tail
held NG back past RWL at ff_hot. The rising ramp's source weighs about three
quarters of the crossing time, so the PMOS units stay as large as the lead
allows, and the NMOS units, which weigh a quarter, stay small. The four
replica cells' own mismatch is a floor that no mirror sizing removes.

The faster wordline close (a wider DONE inverter, WLEN pull-down and wordline
driver enable and pull-down) took DONE to the fall of RWL from 455 to 275 ps
at tt. It also slowed RWL's rise slightly, which the lead gained.

Runs: `signoff sim signoff/glowread.toml bias --corner tt` and `--corner
ff_hot`, and `signoff sim signoff/glowread.toml timer --corner tt --samples 30`,
schematic, each on a copy of the design with that step's change. Empty cells
were not run for that step.
