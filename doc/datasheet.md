# glowread datasheet

glowread is a 256-bit SRAM read path for IHP SG13G2, built from sg13_lv
devices on one 1.2 V supply. It holds 16 words of 16 bits and reads or writes
one word a cycle of a 100 MHz clock. Its sense amplifiers are fired by a
replica-biased differential sense timer, so the bitline split at sense time
follows the cells' read current over process, supply and temperature. It is
meant for tables that an image sensor reads every frame, such as defect-pixel
and column-offset tables, where a read must be right from -40 to 125 C and
1.08 to 1.32 V.

Every figure below names the run that made it and says whether it comes from
the model, the schematic or the extracted layout of the core. Unless a row
says otherwise, the run is the CI run of commit f6cdbc7 (`.ci/run` on a
clean clone, `make test`), in which the core (column 15's precharge and sense
amplifier and the sense timer) is the extracted layout and the other blocks
are schematics with estimated wire loads. The fifteen schematic columns carry
the wiring that the drawn column shows, on the bitlines, on the sense
amplifier's inner nets and on SAE, PREB and DOUT.

## Operation

A read starts at the rising clock edge. BIASEN switches the replica bias on at
once: four replica cells in parallel, held in read, draw a current that is
mirrored 4:1 into two ramps, so each ramp carries about one cell's read
current. After the WLEN delay the addressed wordline and the replica wordline
RWL open together. The cells pull their bitlines down while one ramp rises
from ground and the other falls from VDD on a larger capacitor. When the ramps
cross, a comparator sets DONE, which fires SAE, closes the wordline and
switches the bias off. The StrongARM sense amplifiers resolve the split and
their SR latches hold DOUT until the next read. The low clock phase
precharges the bitlines, resets the timer and resets each sense amplifier,
its outputs to VDD and its two inner nodes (SL and SR) equalized, so a read
starts the same after a read or a write.

A write drives the bitlines from DIN through the write drivers while the
wordline is open, and the bias stays off. STBY holds the wordlines low and
the bias off, and DOUT keeps its value.

## Pins

| pin | direction | active | function |
| --- | --- | --- | --- |
| CLK | input | rising edge | starts a read or a write; the high phase is the access, the low phase precharges |
| A0..A3 | input | high | row address, A0 the least significant bit |
| WE | input | high | write DIN0..DIN15 into the addressed row; low reads it |
| STBY | input | high | standby: no access, bias off, wordlines low, DOUT held |
| DIN0..DIN15 | input | high | write data |
| DOUT0..DOUT15 | output | high | read data, valid an access time after the rising clock edge |
| VDD, VSS | supply | | 1.2 V and ground |

## Operating conditions

| parameter | min | typ | max |
| --- | --- | --- | --- |
| supply VDD | 1.08 V | 1.2 V | 1.32 V |
| temperature | -40 C | 27 C | 125 C |
| clock frequency | | 100 MHz | 100 MHz |
| load on each DOUT | | one sg13g2_inv_1 and 5 fF | |

The signed-off corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wiring
at wcs), ff_hot (1.32 V, 125 C, wiring at bcs), sf_cold (1.08 V, -40 C) and
fs_hot (1.08 V, 125 C).

## Timing

A read or a write starts at the rising clock edge. A0..A3, WE, STBY and DIN
must be stable from the set-up time before that edge until the hold time after
it. DOUT takes the new word an access time after the edge and keeps it until
the next read.

| parameter | min | typ | max | source |
| --- | --- | --- | --- | --- |
| set-up of A, WE, STBY, DIN to the rising clock edge | 2.5 ns | | | as every bench applies it |
| hold of A, WE, STBY, DIN after the rising clock edge | 7.5 ns | | | as every bench applies it |
| access time, rising clock edge to DOUT | | 2.40 ns (tt) | 3.63 ns (ss_cold), limit 4 ns | transistors, extracted core |

The benches change every input a quarter period before the rising edge and
hold it for three quarters of a period, until 2.5 ns after the falling edge.
These are the set-up and hold times the design is signed off with, and
shorter ones have not been characterised. The access time is that of the
slowest bit of any read in the read-write bench.

![timing of a read](timing.png)

The diagram is drawn, not simulated. It shows the order of the edges in a
read, with the set-up and hold of the table and the access time of the run
named under it. The wordline and SAE edges are placed only to show their
order.

![access time at the five corners against the 4 ns limit](access_time.png)

## Characteristics

| parameter | condition | value | source |
| --- | --- | --- | --- |
| bit errors, checkerboard and inverse | every corner | 0 | transistors, extracted core |
| bit errors, reads right after a write of the opposite word | ff_hot, 8 mismatch samples | 0 | transistors, extracted core |
| bitline split at SAE, every column | tt | 119.85 to 121.05 mV | transistors, extracted core |
| bitline split at SAE, every column | over the corners | 103.52 mV (ss_cold) to 126.12 mV (ff_hot), limits 60 and 240 mV | transistors, extracted core |
| sense-amplifier offset, untrimmed | tt, 30 samples | sigma 8.15 mV, mean 1.37 mV, limit 10 mV | transistors, extracted core |
| shift of the offset after a previous read or write | tt, largest of four | 1.898 mV | transistors, extracted core |
| timer mismatch, RWL to DONE | tt, 30 samples | sigma 20.35 ps | transistors, schematic timer |
| cell read static noise margin | 1.08 V, -40 and 125 C | 236.9 mV (ff_hot, 125 C) to 288.3 mV (sf_cold, -40 C), limit 120 mV | schematic cell |
| read energy, 16-bit read | tt, every output flipping | 5.148 pJ, limit 3.5 pJ, not met | transistors, extracted core |
| standby current | ff_hot, STBY high | 8.69 uA, stretch goal 1 uA, not met | transistors, extracted core |
| input noise of the sense amplifier | over the corners | 0.11 to 0.19 mV, an estimate | .noise of the input pair |

The offset's mean is the drawn core's systematic offset from rest. The
shift is the largest difference between the offsets after a previous 1, a
previous 0, a write of 1 and a write of 0 (history bench). The noise
figure comes from `.noise` of the sense amplifier's input pair biased as it
is while the amplifier integrates. ngspice has no periodic noise analysis, so
it is an estimate (note on the model bench).

![offset of the 30 mismatch samples at tt](offset_histogram.png)

The histogram holds the untrimmed offset of each of the 30 mismatch samples at
tt, with the normal curve of the same mean and sigma.

![read butterfly at the corner and temperature with the smallest margin](read_butterfly.png)

The butterfly is the half cell's transfer curve and its mirror at the corner
and temperature with the smallest read static noise margin. The square is the
largest one that fits in the smaller lobe, and its side is the margin.

These two plots, the access time plot and the timing diagram are written by
`python3 scripts/datasheet_plots.py BUILD --plot doc` (`make model-report`),
and each names the build folder and the commit it was read from. They were
written from the CI run of commit f6cdbc7 above.

## Read-failure model

glowread/model.py gives the split at sense time as

    split = I_cell t_w / C_BL,    t_w = t_0 + C_eq V_x / I_ramp + t_f

where I_cell is the cell's read current at the mean bitline voltage of the
swing, C_BL the bitline's capacitance, t_0 the time from the wordline to the
ramps' release, C_eq V_x / I_ramp the ramps' time to cross and t_f the time
from the crossing to column 15's SAE. The model bench measures each of these
at the corner being judged, with the extracted core, and compares the split
with its own transistor read of column 15 (row model_split, at most 15 %).

| corner | model split | slice split | error | inverter-chain split |
| --- | --- | --- | --- | --- |
| tt | 129.0 mV | 122.1 and 121.7 mV | 6.0 % | 133.7 mV |
| ss_cold | 122.2 mV | 114.9 and 114.6 mV | 6.6 % | 137.8 mV |
| ff_hot | 132.5 mV | 126.2 and 120.8 mV | 9.7 % | 120.1 mV |
| sf_cold | 119.3 mV | 112.9 and 112.5 mV | 6.1 % | 136.4 mV |
| fs_hot | 119.6 mV | 114.1 and 110.9 mV | 7.8 % | 116.0 mV |

The model runs each corner's process over the nine points of supply and
temperature as well. Over all 45 points the split ranges by a factor of 1.50
(102 to 153 mV) with the replica timer, and by 1.87 (93 to 175 mV) with an
inverter chain of 21 sg13g2_buf_1 that gives the same wordline-to-SAE time at
tt. At the five corners alone the factors are 1.11 and 1.19. At tt and 1.2 V
the chain's split falls from 154.3 mV at -40 C to 107.5 mV at 125 C, because
the cells' current falls faster with temperature than the chain's delay
grows. The replica timer's ramps are charged by copies of the cells' current,
so only its fixed part (comparator, DONE latch and SAE driver) behaves like
the chain, and its split falls from 136.1 to 117.2 mV over the same range. That is
what the replica timer is for.

The probability that a bit reads wrong is

    p_bit = Phi(-(split - |mu_os| - shift) / sqrt(sigma_os^2 + sigma_n^2 + sigma_split^2))

with the offset's sigma and mean from the 30-sample run at tt, carried to each
point through gm/I of the input pair, the shift of the offset after a
previous read or write (history bench at tt), the noise estimate sigma_n, and a
split sigma from the timer's mismatch run and the access device's threshold
mismatch (the kit's coefficient). A frame of 256 bits fails with
p_frame = 1 - (1 - p_bit)^256. Over supplies of 1.08, 1.2 and 1.32 V and
temperatures of -40, 27 and 125 C at the five process corners, the worst
frame failure probability is 10^-27.3, at sf, 1.32 V and 125 C (the model
bench in the CI run of commit f6cdbc7, which takes the offset's sigma of
8.15 mV, mean of 1.37 mV and shift of 1.898 mV from runs of the offset and
history benches at tt that gave that CI run's own figures, and the timer's
sigma of 20.35 ps from the CI run of commit a60bb4c). With the shift taken
off the margin the figure holds for reads that follow a read and for reads
right after a write of the opposite data, which the write_read bench also
reads right on 8 mismatch samples at ff_hot.

![log10 of the frame failure probability over supply and temperature](model_p_frame.png)

![split at sense time over the corners, replica timer against inverter chain](model_split.png)

Both plots are written by `python3 scripts/model_report.py BUILD --plot doc`
from the model bench's outputs of the CI run of commit f6cdbc7.

## Layout

The core (column 15's precharge and sense amplifier, and the sense timer with
its replica cells, mirrors and ramp capacitors) is drawn by
scripts/draw_core.py from the kit's device cells, passes DRC and LVS, and its
extracted netlist stands in every whole-circuit run. The input pair is a
common-centroid quad with dummies, the SL and SR equalizer sits on the
sense amplifier's axis, and the mirror units are interdigitated.
The other blocks are schematics.

![the drawn core](core_layout.png)

## Open items

The read energy is over its limit: 5.148 pJ against 3.5 pJ. The wiring of
the drawn sense amplifier, which every column carries, and the input pair's
channel charge are its largest shares. The standby current misses its
stretch goal, and the offset misses its 6 mV stretch row. At the crossings
outside the five corners (`make crossings` on commit f6cdbc7), the access
time at ss, 1.08 V and 125 C is 3.952 ns with res, cap and hbt at wcs,
within 4 ns, and 3.798 ns with typical passives, over the project's 3.7 ns.
The timer's sigma there is 41.05 ps against the project's 30 ps, and the
offset sigma at ff 1.08 V 125 C is 10.99 mV against 10 mV. signoff/pending
lists each with its best figure and the notes that explain it.
