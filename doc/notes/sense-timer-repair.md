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

## Timer bench behind the control block

The timer bench used to raise RWL 350 ps after BIASEN from kit buffers, while
the whole circuit gives about 800 ps at tt. It now runs the schematic timer
behind the control block and the row decoder, so the bias starts from the
state the circuit gives at each corner. `signoff sim signoff/glowread.toml
timer --corner tt` gives a sigma of 20.4 ps for RWL to DONE over 30 samples
(18.5 ps with the old drive). The ramp rows at the five corners:

| corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
| --- | --- | --- | --- | --- | --- |
| ramp_up_ff | 8.69 | 9.42 | 8.02 | 9.08 | 8.53 |
| ramp_dn_ff | 28.62 | 30.61 | 27.69 | 27.81 | 29.94 |
| k_ratio | 1.125 | 1.132 | 1.125 | 1.164 | 1.024 |

RWL now rises through the decoder's driver, as slowly as a wordline, and the
bench's cell sits on RWL, so it draws less charge between RWL's mid-point and
the crossing than the ramp source does. That is why k_ratio reads above one.
The rising ramp at ff_hot is only 0.02 fF above its row.
