# Model bench

The model bench (benches/model.py) measures the parameters of the split
model at the corner being judged and at the nine points of supply (1.08, 1.2,
1.32 V) and temperature (-40, 27, 125 C) of that corner's process. It then
runs a short transistor read of column 15, the slice, and holds the model's
split to it. The corner's supply and temperature are always one of the nine
points, so that point's runs serve the corner too. The row model_split judges
`split_error_pct`, the larger of the errors against the slice's two reads.

## Runs

Every run includes signoff's header and netlist, so the core is the extracted
one. A grid point's deck sets `.param vdd` and `.temp` after the header, and
ngspice takes the later definition. Each run prints the supply it simulated
and the temperature seen by a B source on `temper`, and the bench fails if
they are not the point's.

| run | circuit | measures | runs a corner | CPU at tt |
| --- | --- | --- | --- | --- |
| cell | one bitcell holding 0 on BL, WL from a kit buffer, BL swept from VDD to VDD - 0.4 V in 20 mV steps, again with WL 10 mV lower | read current against BL, gm/I of the read at BL = VDD - 0.1 V | 9 | 2.4 s |
| timer | control, row decoder and core with the other columns as lumped loads, one read of row 0, 0 V meters on the ramps' source and sink | I_up, I_dn, C_up, C_dn, V_x, t_0, t_f, integration time of the sense amplifier | 9 | 26.5 s |
| blocks | the sense amplifier's input pair and tail, and 21 sg13g2_buf_1 | gm/I of the input pair, its input noise, the chain's delay | 9 | 9.6 s |
| pair_tt | the input pair at tt, 1.2 V, 27 C | gm/I at tt | 1 | 0.2 s |
| bitline | column 15 with its 16 cells, write driver, core and wire | C_BL | 1 | 2.0 s |
| slice | the timer's circuit with column 15's cells and write driver, cells started from `.ic` | split at SAE for rows 0 and 15 | 2 | 7.0 s |

The whole bench took 46 and 51 CPU-seconds in two runs at tt (`/usr/bin/time
-v signoff sim signoff/glowread.toml model --corner tt`, other simulations
sharing the machine) and 44 to 47 s at the other corners. Three runs go at once. The read
runs use the trapezoidal rule with steps of up to 200 ps, which moved the
slice's split by 0.75 mV and its wordline-to-SAE time by 1.4 ps against gear
at 1 ps.

The other 15 columns appear as lumped loads. Each is the charge that one
column's pin draws over a full edge at tt, times 15, plus the wire that the
top level puts on the net.

| net | one column | wire | load |
| --- | --- | --- | --- |
| SAE | 4.94 fF | 20 fF | 94 fF |
| PREB | 1.39 fF | 20 fF | 41 fF |
| WEN | 3.73 fF | 15 fF | 71 fF |
| each wordline | 1.38 fF a cell | 10 fF | 31 fF |

## Bitline capacitance

The bench moves BL by 200 mV in 1 ns through a kit resistor, about as fast as
a read moves it, with BLB released from precharge and floating as in a read.
The charge into BL over the change of BL - BLB is C_BL. At tt that is
99.9 fF, against 91.5 fF over the change of BL alone. The difference comes
from the sense amplifier's input pair: as BL falls, its common source node
follows and pulls BLB down by about 8 % of BL's swing. The slice shows the
same (BLB falls 17 mV while BL falls 227 mV at tt), so the split is smaller
than the charge on BL alone would give. With the single-ended figure the
model would miss the slice by about 17 % at tt, and with the differential one
it misses by 7 %.

## Noise and gm/I of the sense amplifier

The schematic sense amplifier with SAE high and both inputs at VDD - 0.05 V
settles at a metastable point where the tail has pulled its common source to
18 mV and SL and SR to 19 mV, so the input pair sits in deep triode. Its gain
from the input to outl - outr there is 0.0015, and `.noise` refers 175 mV of
noise to the input between 1 MHz and 100 GHz. That operating point says
nothing about the decision, which is made while the tail pulls the common
source down through an input pair in saturation.

The bench therefore biases the input pair as it is during that integration:
the sense amplifier's tail fully on, both gates at VDD - 0.05 V, and the
drains at VDD. gm/I of one input device at this point carries the offset from
tt to each point (9.2 per volt at tt, 12.3 at ss_cold, 7.2 at ff_hot). The
input noise is that of the pair, referred to the gate of one side, from
`.noise` of the difference of the drain currents. It is integrated from 1 MHz
to 1 / (2 t_int), the noise bandwidth of integration over t_int, where t_int
runs from SAE crossing VDD/2 to the outputs' common mode crossing VDD/2 in
the timer run (222 ps at tt). ngspice has no periodic noise analysis, so the
figure is an estimate: 0.13 to 0.21 mV over the five corners. The latch's
own devices are left out, since they act after the signal has been
amplified.

## Inverter chain

21 sg13g2_buf_1 give 1131 ps at tt against 1126 ps from the wordline to SAE
in the slice's read of row 0. The chain runs at every grid point, and the
model turns its delay into the split an inverter-chain timer would give.

## Results

`signoff sim signoff/glowread.toml model --corner CORNER` at commit abf614e.
The model column is glowread/model.py of commit deab854 on the parameter files
that the bench wrote. At tt the bench also ran with that model in place and
printed the same figures.

| corner | slice row 0 (mV) | slice row 15 (mV) | model (mV) | error (%) | chain timer (mV) | wordline to SAE, slice (ps) | C_BL (fF) | noise estimate (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 207.1 | 207.9 | 221.6 | 7.0 | 222.5 | 1126 | 99.9 | 0.17 |
| ss_cold | 195.9 | 196.4 | 210.5 | 7.5 | 232.0 | 1639 | 106.6 | 0.13 |
| ff_hot | 215.1 | 207.4 | 231.3 | 11.5 | 199.1 | 968 | 90.8 | 0.21 |
| sf_cold | 193.0 | 193.5 | 205.8 | 6.6 | 226.9 | 1310 | 100.0 | 0.14 |
| fs_hot | 194.9 | 190.6 | 207.1 | 8.7 | 193.5 | 1537 | 99.1 | 0.21 |

The whole circuit's split bench gave 186.7 to 213.3 mV over the five corners
(CI run of commit 6b20fea).

## What the model leaves out

The model is about 7 % high at every corner. Most of that is the wordline's
rise: t_w starts at the wordline's VDD/2 crossing, but the cell's current
builds up over the 140 ps edge, and the slice's cell delivered 4 % less
charge than its DC current over t_w at tt. The remaining 3 % has not been
taken apart.

At ff_hot and fs_hot the read of row 15 gives 4 to 8 mV less split than the
read of row 0. Rows 1 to 14 hold 0 on BL, and at 125 C their access devices
leak from BL while row 15 discharges BLB. A copy of the row 15 deck at ff_hot
with rows 1 to 14 holding 1 gave 215.9 mV against 207.4 mV. The model has no
term for the leakage of the unselected cells, so its error at ff_hot is
11.5 % on that read.

C_BL is measured once a corner and used at every grid point.
