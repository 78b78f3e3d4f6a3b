# glowread

glowread is a 256-bit SRAM read path for IHP SG13G2, built at transistor level
from sg13_lv devices on one 1.2 V supply. The array holds 16 words of 16 bits,
one word to a row, and a read or a write takes one cycle of a 100 MHz clock.
The sense amplifiers are fired by a replica-biased differential sense timer:
four replica cells set a current that two ramps integrate, and the ramps'
crossing fires SAE, so the bitline split at sense time follows the cells over
process, supply and temperature.

```
 A0..A3 ------------------------------+
 CLK WE STBY --> control --WLEN, REN--> row_decoder --WL0..WL15--> array 16 x 16 bitcell
                  ^ | | |                 |                          |  BL/BLB x 16
                  | | | |                 +--RWL (17th driver)----+  |
                  | | | +--BIASEN, RST-------------------------+  |  |
                  | | +----PREB, SAE-------------------------- | -|--+--> precharge x 16, sense_amp x 16 --> DOUT0..DOUT15
                  | +------WEN-------------------------------- | -|-----> write_driver x 16 <-- DIN0..DIN15
                  |                                            v  v
                  +-------------DONE------------------- sense_timer (replica cells x 4, mirrors,
                                                          two ramps, comparator, DONE latch)
 core = sense_timer + precharge and sense_amp of column 15, the column farthest from the decoder
```

The core is drawn (see the note on the core's layout) and its extracted netlist stands
in every whole-circuit bench; the other blocks are schematics with estimated
wire loads. The fifteen schematic columns carry the wiring that the drawn
column shows: on the bitlines, on the sense amplifier's inner nets (the
generated spice/sense_amp_wired.spice) and on SAE, PREB and DOUT. A Python
model (glowread/model.py) gives the split and the read-failure probability
over supply and temperature from block runs at each corner. The datasheet sits in doc/.

## Pins

| pin | direction | active | function |
| --- | --- | --- | --- |
| CLK | input | rising edge | starts a read or a write; the high phase is the access, the low phase precharges the bitlines and resets the timer |
| A0..A3 | input | high | row address, A0 the least significant bit |
| WE | input | high | write the word on DIN0..DIN15 into the addressed row; low reads it |
| STBY | input | high | standby: no access, the replica bias held off, the wordlines low |
| DIN0..DIN15 | input | high | write data |
| DOUT0..DOUT15 | output | high | read data, valid an access time after the rising clock edge and held until the next read |
| VDD, VSS | supply | | 1.2 V and ground |

## Timing

| parameter | value | note |
| --- | --- | --- |
| clock period | 10 ns | 100 MHz, high and low phases of 5 ns each |
| set-up of A, WE, STBY and DIN to the rising clock edge | 2.5 ns | as every bench applies them |
| hold of A, WE, STBY and DIN after the rising clock edge | 7.5 ns | as every bench holds them, until 2.5 ns after the falling edge |
| access time, rising clock edge to DOUT | at most 4 ns (specification) | 2.40 ns at tt, 3.63 ns at ss_cold, the slowest corner; 3.95 ns at ss, 1.08 V, 125 C with res, cap and hbt at wcs, the slowest point of the specified range (`make crossings`) |

The benches change every input a quarter period before the rising edge and
keep it for a whole period, so these set-up and hold times are the ones the
design is signed off with. Shorter ones have not been characterised.

## Results

Every figure below comes from the CI run (`.ci/run` on a clean clone of commit
f6cdbc7, 8 cores, an empty HOME), unless its row says otherwise. Whole-circuit
figures (rw, write_read, split, energy, standby), the bias lead and the offset
rows come from the extracted core, with the fifteen schematic columns carrying
the drawn column's wiring; the timer rows from the schematic timer; read SNM
from the schematic bitcell. Rows not met stand in signoff/pending with their
best figure. That run took 20.3 minutes of wall time and 147.4 CPU-minutes
on 8 cores with nothing else running (its last line), within the 35 minutes
and 160 CPU-minutes that CI allows. Its model bench took the offset's sigma
(8.15 mV), mean (1.37 mV) and history shift (1.898 mV) from runs of the
offset and history benches at tt that gave the same figures as the CI run's
own, and the timer's sigma of 20.35 ps from the CI run of commit a60bb4c
(20.35 ps in this run too).

| row | bench | limit | tt | over the corners |
| --- | --- | --- | --- | --- |
| function_typical, function | rw | errors = 0 | 0 | 0 at every corner |
| read_after_write (own row) | write_read, 8 mismatch samples | errors = 0 in reads right after a write of the opposite word | | 0 on every sample at ff_hot |
| access_time | rw | at most 4 ns | 2.40 ns | 1.90 (ff_hot) to 3.63 ns (ss_cold) |
| split_min, split_max | split, all 16 columns | 60 to 240 mV | 119.85 to 121.05 mV | 103.52 (ss_cold) to 126.12 mV (ff_hot), spread 1.22 |
| bias_startup | bias | lead of RWL over the mirror gates (RBL, NG) settling within 10 mV of their level at DONE, at least 0 | 272.1 ps | 105.7 (fs_hot) to 383.2 ps (ss_cold) |
| ramp_up_cap, ramp_dn_cap (own rows) | timer | at least 8 and 24 fF | 9.13 and 28.9 fF | at least 8.37 and 27.78 fF (ff_hot) |
| timer_sigma (own row) | timer | sigma at most 30 ps | 20.35 ps over 30 samples | tt only |
| offset_sigma, offset_sigma_stretch | offset | sigma at most 10 and 6 mV | 8.15 mV over 30 samples, mean 1.37 mV; the stretch row missed | tt only |
| offset_history (own row) | history | largest shift after a previous 1 or 0 and after a write of 1 or 0, at most 2 mV | 1.898 mV | tt only |
| read_snm | snm | at least 120 mV at 1.08 V | | 236.9 (ff_hot, 125 C) to 288.3 mV (sf_cold, -40 C) |
| read_energy | energy | at most 3.5 pJ | 5.148 pJ, missed | tt only |
| standby_leakage (stretch) | standby | at most 1 uA at ff_hot | | 8.69 uA at ff_hot, missed (one attempt in the note on standby leakage) |
| model_split | model | error at most 15 % (model against transistors) | 6.04 % | 6.04 (tt) to 9.75 % (ff_hot) |
| slice_split_max (own row) | model | at most 240 mV | 122.09 mV | at most 126.23 mV (ff_hot) |
| slice_split_low, slice_split_high (own rows) | model | 80 to 200 mV | 121.68 to 122.09 mV | 110.93 (fs_hot) to 126.23 mV (ff_hot) |
| slice_split_typical (own row) | model | 105 to 135 mV at tt | 122.09 mV | tt only |
| model_grid_split_max (own row) | model | at most 240 mV | 140.5 mV | at most 153.3 mV (ff_hot) |

The model's worst frame failure probability is 10^-27.3, at sf, 1.32 V and
125 C, with the noise an estimate from `.noise` (datasheet). It takes the
offset from rest and takes the history bench's largest shift, after a
previous read or a write of either value, off the margin, so it covers reads
that follow a read and reads right after a write.

The read energy misses its row by 1.65 pJ. The drawn sense amplifier's
wiring, which every column carries, and the input pair's channel charge,
which the offset budget fixes, are its largest shares (note on read energy),
and the SL and SR equalizer and the faster path from SAE to DOUT took it from
4.715 to 5.148 pJ (notes on reads right after a write and on the access time
with slow passives). The planted faults are caught: input_half_swapped by
the core's LVS, wlen_without_delay by bias_startup (-314 ps at fs_hot) and
ramp_cap_drawn_large by slice_split_typical (155.0 mV at tt).

`make crossings` on commit f6cdbc7 (its uncommitted changes were the pending
list and the documents) finds no bit error and every column's split between
98.21 mV (ss 1.08 V 125 C) and 133.32 mV (ff 1.32 V -40 C) at the five
crossings, a spread of 1.36 with the corners of the CI run above included.
At ss, 1.08 V and 125 C the access time is 3.952 ns with res, cap and hbt at
wcs, the passives that go with slow transistors, inside the specification's
4 ns, and 3.798 ns with typical passives, over the project's 3.7 ns. The
timer's sigma there is 41.05 ps against the project's 30 ps, and the offset
sigma at ff 1.08 V 125 C is 10.99 mV against 10 mV. Those three stand in
signoff/pending.

glowread has no synthesised logic, so there is no logic bench, logic flow or
logic fault.

## Use

From the project's root, with the kit in `$PDK_ROOT` (default /opt/pdk), the
`signoff` command on the path, and KLayout, ngspice, Python 3 with numpy,
scipy, pytest and the klayout module installed (`.ci/run` installs what is
missing; matplotlib is needed only for the datasheet's plots):

```
make        # generated netlists and stimuli, and the drawn core's GDS (build/gds/core.gds)
make rw     # read-write sequence at tt, every read printed
make test   # the test command
```

`make test` regenerates the array netlist, the pin file and the stimulus files
and checks that they match the committed ones, runs pytest, draws the core,
measures LU.b and the wide-metal spacing rules on its GDS
(scripts/check_rules.py), and runs `signoff run` on every configuration in
signoff/ (core.toml, the drawn core alone with drc, lvs and pex; glowread.toml,
every bench and corner). It prints signoff/pending last. CI calls it through
`.ci/run`, whose last line gives the wall and CPU time of the whole run.
`make model-report` prints the model's split, its spread against an inverter
chain's and the worst frame failure probability over the five corners of the
last `signoff run`, and writes the datasheet's plots to doc/: the two model
plots, the access time over the corners, the offset histogram, the read
butterfly at the run with the smallest margin and the timing diagram
(scripts/datasheet_plots.py, which also prints the datasheet's timing table).
Each plot names the build folder and the commit it was made from.
`make crossings` runs each block's shortest bench at the crossings outside the
five corners and writes crossings/results.md.

The project needs the `signoff` command, the sign-off tool of this machine.
The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.

## Layout rules of our own

scripts/check_rules.py measures, on the core's GDS, the latch-up rule LU.b
(every N+ and P+ area within 20 um of a substrate or well tie) and the spacing
of wide metal lines (Metal1 to Metal5 and TopMetal2). It exits 1 on a
violation and 2 when it cannot run. tests/test_rules.py checks it on small
layouts in tests/cases/rule_layouts.txt: a clean layout passes, each rule
broken fails, and a missing or unreadable GDS fails.

## Layout of the repository

| folder | contents |
| --- | --- |
| spice/ | one leaf block a file (bitcell, replica_cell, row_decoder, precharge, sense_amp, write_driver, sense_timer, control) and the levels above (array, generated by scripts/gen_array.py; column, whose sense amplifier sense_amp_wired is generated by scripts/gen_sense_amp_wired.py; core; glowread) |
| scripts/ | array, pin and wired sense amplifier generators, the core's layout script and image, the layout rule script, the crossings run, the model's inputs and its five-corner report and plots, the datasheet's other plots |
| benches/ | ngspice decks, the rw, offset and history command benches, and the generated pin and stimulus files |
| glowread/ | Python measurement code (waves, edges, sequences, stimulus, error count and access time, split, bias, timer, energy, offset search and its decisions, read SNM, the model bench's block measurements, the command benches' environment) and the read-failure model |
| model/ | the tt mismatch figures that the model takes (generated by scripts/model_inputs.py) |
| signoff/ | the locked limits, the two configurations and the pending list |
| crossings/ | the crossings configuration and its results |
| tests/ | pytest cases, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet and its plots, the design review table, a note on each design failure, and the core's layout image |
