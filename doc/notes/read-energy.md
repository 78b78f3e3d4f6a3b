# Read energy

The energy bench reads rows 0 and 1 in turn, so every read flips all 16
outputs, and integrates the IP's own supply over four reads at tt. The
specification allows 3.5 pJ a read. We hold the schematic to 3.2 pJ, because
the drawn core (column 15's precharge and sense amplifier and the timer) will
add wiring.

## Where the energy goes

We split the supply of a copy of the energy deck, one 0 V source per block
and per group of devices, and integrated each over the same four reads.

| block | fJ a read, at 80038d0 |
| --- | --- |
| 16 sense amplifiers | 1874 |
| 16 precharges (bitline restore) | 364 |
| control | 573 |
| row decoder | 192 |
| sense timer | 457 |
| total | 3459 |

Every read pulls both inner nodes of each StrongARM (SL and SR) and its tail
node to ground, and one output with them, and the reset charges them back.
The reset devices on SL and SR alone drew 916 fJ over the 16 amplifiers.
The input pair's gates tie these nodes to the bitlines. On a one-column slice
the kickback pulls both bitlines of a column down by about 250 mV once SL and
SR fall, and the reset gives the charge back, so it costs energy only through
the inner nodes. In control, SAE (191 fJ) and WLEN (130 fJ) are the largest
nets, then PREB (83 fJ).

## Sense amplifier

| device | was | now |
| --- | --- | --- |
| input pair xinl, xinr | 12u/0.15u, 2 fingers | 11u/0.15u, 4 fingers |
| cross NMOS xnl, xnr | 3u/0.5u, 2 fingers | 3u/0.5u, 4 fingers |
| tail xtail | 0.5u/0.13u | 0.35u/0.13u |
| latch PMOS xqbp1, xqbp2, xqp1, xqp2 | 0.8u/0.13u | 0.5u/0.13u |
| output buffer xoutn, xoutp | 0.6u and 1.2u | 0.3u and 0.6u |

Four fingers keep the small inner diffusions on SL and SR and shrink the
outer ones, which sit on the tail node for the input pair and on SL and SR
for the cross NMOS. The input pair keeps 1.65 um2 a device, just above the
1.6 um2 of the offset budget. The narrower tail costs about 60 ps of access
time at tt, and in a screen over the same ten mismatch draws it lowered the
offset from 5.57 to 5.36 mV.

On the one-column slice (16 cells, the precharge and the write driver, SAE,
PREB and the wordlines from kit buffers at the timing of a tt read) the sense
amplifier's own energy went as follows.

| step | sense amplifier, fJ a read |
| --- | --- |
| at 80038d0 | 121.9 |
| latch PMOS and output buffer | 117.5 |
| tail 0.35u | 115.6 |
| input pair and cross NMOS in four fingers | 110.1 |
| input pair 11u | 106.2 |

On the whole circuit at tt:

| | at 80038d0 | sense amplifier changed |
| --- | --- | --- |
| read_energy_pj | 3.460 | 3.216 |
| split_min_mv, split_max_mv | 189.5, 190.5 | 193.9, 194.9 |
| offset sigma, 30 samples | 7.07 mV | 6.55 mV |
| access at tt (energy bench waves) | 2.22 ns | 2.27 ns |

The split grows by 4 mV because the smaller input gates leave less
capacitance on the bitlines.

## Options not taken

Dropping the reset devices on SL and SR saved 8 fJ a column on the slice and
gave 6.06 mV of offset. The inner nodes then rest at about 0.9 V, set by the
cross NMOS, and in operation they start each read 25 mV apart depending on
the previous decision. The offset bench fires once from a settled state, so
it cannot see that, and we kept the reset.

Smaller reset devices (0.3u on the outputs, 0.15u on SL and SR), a 0.5u cross
PMOS and the latch and buffer changes above saved 144 fJ on the whole circuit
(3.317 pJ), but raised the offset to 8.04 mV, and to 7.55 mV with the cross
PMOS left at 1u. The input pair at 11u costs far less: 6.37 mV before it and
6.55 mV after, for about 4 fJ a column on the slice. Input devices below
1.6 um2 are ruled out by the offset budget, which tests/test_cells.py checks.

## Earlier fix

With 12u/0.15u inputs in one finger, 3u/0.5u cross NMOS and 2u/0.5u cross
PMOS, a read took 3.62 pJ at tt. The input and cross NMOS went to two
fingers, which halved their drain areas on the switching nodes, and the cross
PMOS, whose offset weight is small (0.15 of its threshold shift reaches the
input), went to 1u/0.3u. That gave 3.27 pJ with an offset sigma of 7.07 mV.
Later timer changes brought the same amplifier to 3.46 pJ.

## Runs

All figures are from the schematic at tt.

- Read energy: `signoff sim signoff/glowread.toml energy --corner tt`. Errors
  and access time from its waves with `python3 -m glowread.rw energy.txt
  --vdd 1.2 --sequence energy` (no errors in any run listed here).
- Split: `signoff sim signoff/glowread.toml split --corner tt`.
- Offset: `signoff sim signoff/glowread.toml offset --corner tt` (30 samples,
  fixed seed), and `--samples 10` for the screen.
- Breakdown: a copy of the energy deck written by `signoff sim`, with a 0 V
  source in series with each group's supply, run with plain ngspice outside
  the repository.
- Slice: a one-column deck outside the repository, as described above.

## With the drawn core

The repaired timer and the drawn core took a read to 4.24 pJ at tt
(`signoff sim signoff/glowread.toml energy --corner tt`, extracted core,
WLEN delay with its RC stage). A copy of that deck with a supply of its own
for each part gave, per read:

| part | energy |
| --- | --- |
| control | 0.73 pJ |
| row decoder | 0.22 pJ |
| core (timer, column 15's precharge and sense amplifier) | 0.97 pJ |
| columns 0 to 14 and the write drivers | 2.32 pJ |

Against the schematic core, the core grew by about 0.33 pJ. The drawn wiring
adds about 320 fF to the core, much of it on nets that swing every read
(BIASEN, RWL, DONE, the sense amplifier's nodes), and the drawn timer runs
longer, so the bias and the comparator stay on longer and the bitlines fall
further (split near 215 mV against 178 mV on the schematic).

Each row below is the same bench on a copy of the design with that step and
the ones above it, extracted core.

| step | read energy at tt | kept |
| --- | --- | --- |
| comparator tail cut by DONE instead of RWL's fall | 4.214 pJ | yes |
| NMOS mirror fed by two units into two diode units instead of four into four | 4.127 pJ | yes; bias lead at ff_hot 68.3 ps, timer sigma 18.87 ps |
| cross-coupled NMOS of the sense amplifiers 2u/0.4u instead of 3u/0.5u | 3.929 pJ | no: the core's small-split read failed at ff_hot (`signoff run signoff/core.toml`) |
| no reset devices on sl and sr of the sense amplifiers | 3.951 pJ | yes; offset sigma 7.49 mV with a mean of 0.30 mV over 30 samples, against 7.70 and -9.68 mV with the resets |
| both of the two rows above | | no: the small-split read failed again |

Without the sl and sr resets the cross-coupled NMOS pull sl and sr up to a
threshold below VDD during the reset, so each read takes less charge from
them. With the earlier sense amplifier this also removed the drawn core's
systematic offset, but with the four-finger sense amplifier that followed the
mean came back to -9.33 mV, with a sigma of 5.92 mV (`signoff sim
signoff/glowread.toml offset --corner tt`, 30 samples, commit 0efdd5e). The
starting levels of sl and sr now depend on the previous decision, which the
offset bench, firing once from rest, does not see; that stays open in
signoff/pending.

The lower-energy periphery (narrower precharge and PREB driver, a small SAE
pull-down, a narrower wordline enable NMOS) was taken from a schematic study
of the sense amplifier and periphery; the first part of this note gives its
figures on the schematic core. With the drawn core the energy bench gave
3.719 pJ before those periphery changes (`signoff sim signoff/glowread.toml
energy --corner tt` on commit 0efdd5e), still over the 3.5 pJ row, which
stays open.

## After the access-time repairs

The repairs that brought the access time under 4 ns (the note on access time)
widened the sense amplifier's tail, its output buffers and output driver, and
the WLEN driver. The energy bench went from 3.647 pJ (CI run of commit
c029aaf) to 4.147 pJ (CI run of commit c44b24c). The note on access time
gives the share of each group and the latch devices that were set back
without cost in access time. The history bench answers the question left
open above: after either previous decision the offset is the same, to the
bench's 0.63 mV resolution, at tt.

## Where the energy goes now

A copy of the deck that `signoff sim signoff/glowread.toml energy --corner tt`
wrote on commit bd9d704 (4.147 pJ), with a 0 V source in series with each
block's supply, run outside the repository, gave per read:

| part | energy |
| --- | --- |
| 15 schematic sense amplifiers | 1.923 pJ (128 fJ each) |
| core (timer, column 15's precharge and sense amplifier) | 0.836 pJ |
| control | 0.729 pJ |
| 15 schematic precharges | 0.437 pJ |
| row decoder | 0.222 pJ |

In one schematic sense amplifier the two reset PMOS of outl and outr draw
36 fJ each. They recharge outl and outr, whose largest load is the gate of the
opposite cross-coupled NMOS (3u/0.5u), and through those NMOS also SL and SR.
In control the SAE driver's PMOS draws 180 fJ, more than its load of about
80 fF explains, so part of it is crossover current on the slow edges of saeb.
Then come the WLEN driver (93 fJ), the BIASEN pull-up (82 fJ, with 38.5 fF of
drawn wire and replica gates on BIASEN in the core) and the PREB driver
(80 fJ).

The schematic timer alone (the deck of `signoff sim signoff/glowread.toml timer
--corner tt`, with its supply split off) draws 114 uA of bias between BIASEN
and RWL and 212 uA while the ramps and the comparator run, 454 fJ a read at
that bench's timing. In the whole circuit BIASEN leads RWL by the WLEN delay,
which the bias lead at ff_hot sets, so the bias runs longer there.

The offset study (note on offset sources) found that the cross-coupled NMOS
carry most of the offset, so the load that costs the most energy in the sense
amplifier is also the one that holds the offset row. The row stays open with
4.147 pJ as the figure of the circuit with the drawn core and the access-time
repairs, and 3.647 pJ as the best figure, reached before those repairs.

A screen of the cheapest remaining steps, on copies of the same deck with the
change made in the 15 schematic sense amplifiers and in the extracted core's
netlist (device widths only, junctions as drawn), run outside the repository:

| change | read energy at tt | last DOUT edge after the clock |
| --- | --- | --- |
| none | 4.147 pJ | 2.49 ns |
| tail 1u | 4.079 pJ | 2.49 ns |
| and output inverter PMOS 0.6u | 4.013 pJ | 2.55 ns |
| and SAE driver's first PMOS 4u, cross-coupled PMOS 0.5u | 3.981 pJ | 2.55 ns |

Every output flipped on each of the four reads. Even all three steps leave
the row 0.48 pJ short, and each costs access time at ss_cold, where the
margin is 0.21 ns, so none was drawn into the core. The 16 sense amplifiers
alone take about 2 pJ, and their largest load, the cross-coupled NMOS, also
holds the offset row (note on offset sources). The timer's bias current runs
for the whole WLEN delay, which the bias lead at ff_hot sets.

## How far the row is

The shares above give a floor for this architecture. Every sense amplifier
must fire on every read, and its largest load, the gate of the cross-coupled
NMOS on outl and outr, holds the offset row: half their area would raise the
offset sigma by about 40 % of their share, past 10 mV, unless resets on SL and
SR cut their weight, and those resets move the drawn core's systematic offset
to -22.5 mV and add about 6 fJ a column (note on offset sources). Taking
every step that the screens above found, the cheap steps (-0.17 pJ) and half
the cross-coupled NMOS area with SL and SR resets on a sense amplifier drawn
symmetric (about -0.17 pJ net), gives an estimate near 3.8 pJ. The remaining
0.3 pJ would have to come from the timer and the control block, whose bias
current, WLEN delay and drivers are set by the bias lead at ff_hot and the
access time at ss_cold. We found no circuit that holds offset_sigma,
access_time and bias_startup and reaches 3.5 pJ.

## SAE lowered by the clock

SAE used to fall only after the timer had reset DONE, 1121 ps after the
clock's fall at tt, and its first stage let saeb rise slowly, so the SAE
inverter drew crossover current. The first stage is now a NAND of DONE and
the buffered clock with a 2u PMOS on the clock, and SAE falls 316 ps after the
clock's fall, 47 ps ahead of PREB (a copy of the bias deck at tt, extracted
core). SAE rises 96 ps after DONE there. With the WLEN delay and the BIASEN
pull-up changed as well, `signoff sim signoff/glowread.toml energy --corner tt`
gives 4.055 pJ against 4.148 pJ.

## The lean sense amplifier and the drawn wiring

The lean StrongARM (cross NMOS 1.5u/0.3u, cross PMOS 0.3u/0.15u, tail 1.3u,
no SL and SR resets, smaller inverters, latch and driver) took the read to
3.447 pJ (`signoff sim signoff/glowread.toml energy --corner tt`, commit
937a8ef). Re-centring the split with larger bitline capacitors added about
90 fJ (3.539 pJ on commit 46d30c4, 3.5095 pJ with the shorter ramp wires):
with 120 mV instead of 210 mV at SAE, each StrongARM's outputs fall further
together before the latch splits them, and the winning side is pulled back
to VDD. One feed unit into one NMOS diode unit instead of two saved about
37 fJ, and with the input pair at 12.4u/0.13u the read was 3.465 pJ
(`energy --corner tt` on the working tree between commits 5b5549f and
62a06a7, with the single feed unit and a 1.9u kick).

Those figures came from a circuit whose fifteen schematic columns carried
none of the wiring that the drawn column shows. Column 15's extracted core
puts 13.5 fF on each of outl and outr, 10.3 on qb, 8.9 on resr, 8.8 on q,
6.5 to 6.8 on sl, sr and cs, 5.5 on setl and about 2 on each of qm, qbm and
dp, and 13.4 fF on SAE, 5.9 on PREB and 5.4 on DOUT between its ports and the
amplifier. The schematic columns now carry the same (spice/column.spice and
the generated spice/sense_amp_wired.spice), and the read takes 4.939 pJ
(`energy --corner tt`, commit 6b9bcbc). The model bench's sense amplifier,
which now has the wiring too, takes 155 fJ a read against 84.5 fJ without
it.

A copy of that 3.465 pJ run's deck with one supply a block (run outside the
repository, then again with the wiring added to the copy's sense amplifier
only) split the change as follows.

| block | fJ a read, wire-free columns | with the drawn amplifier's inner wiring |
| --- | --- | --- |
| 15 schematic columns (sense amplifier, write driver) | 1280 | 2301 |
| 15 schematic precharges | 404 | 404 |
| core (timer, column 15's precharge and sense amplifier) | 761 | 761 |
| control | 794 | 794 |
| row decoder | 223 | 223 |
| total | 3463 | 4484 |

The SAE, PREB and DOUT wires add the rest, mostly through the SAE driver.
The drawn sense amplifier is the cause. Its cross-coupled NMOS sit at the
two ends of the input quad, so outl and outr cross the whole amplifier, and
the NOR latch is split between the two sides, so q and qb cross it too. The
row stays open until the amplifier is drawn compactly: the latch nets local
to their devices, the NOR latch on one side, and SAE reaching the tail and
the reset devices on a short spine.

## The read after the NAND latch, and how far the row is

The output stage is now a NAND latch straight on outl and outr (note on the
NAND latch), and the cross-coupled NMOS are drawn next to the axis in the
latch's row instead of at the ends of the input quad. The drawn amplifier's
wiring, re-read from the new drawing, is 8.9 fF on outl and outr (13.5
before), 6.6 on sl and sr, 6.8 on cs, 10.8 on q and qb, 2.5 on each stack node,
12.25 on SAE, 3.95 on PREB and 5.8 on DOUT. The read takes 4.7505 pJ at tt
against 5.000 pJ (`signoff sim signoff/glowread.toml energy --corner tt` on the
working tree of commit 9261388, before the last change of the drawing's
channel order), and 4.714 pJ in the CI run of commit 1d541f2.

One supply a group of devices, on a copy of that run's deck (run outside the
repository), gives per read:

| group | energy |
| --- | --- |
| 15 StrongARMs (input pair, cross-coupled pairs, tail, resets) | 1539 fJ |
| 15 NAND latches | 489 fJ |
| 15 output drivers | 195 fJ |
| core: column 15's precharge and sense amplifier | 160 fJ |
| core: sense timer (replica cells 168, mirrors 123, comparator 154, DONE latch 89, the rest 51) | 585 fJ |
| 15 precharges | 411 fJ |
| row decoder | 223 fJ |
| control: SAE driver 451, its first stage 83, PREB driver 159, BIASEN 116, clock buffers 111, WLEN 142, RST 52, the rest 33 | 1147 fJ |

We looked for the rest on copies of the same kind of deck, on commit f231c73
(5.000 pJ) unless said otherwise, each with one set of changes in the
schematic columns only.

| copy of the energy deck | read energy at tt |
| --- | --- |
| commit f231c73 as it is | 5.000 pJ |
| no wiring on the 15 schematic columns (inner nets, SAE, PREB, DOUT) | 3.536 pJ |
| the same, NAND latch at its first sizes (working tree before commit 9261388) | 3.409 pJ |
| inner wiring at 0.3 of the drawn, SAE 4 fF, PREB 2 fF, DOUT 3 fF | 3.986 pJ |
| and input pair 6.2u instead of 12.4u | 3.682 pJ |
| and cross-coupled NMOS 1u instead of 2u | 3.885 pJ |
| and tail 0.8u instead of 1.3u | 3.938 pJ |
| and reset PMOS 0.3u instead of 0.5u | 3.972 pJ |

Even with no wiring at all on the fifteen schematic columns the read would
take about 3.4 pJ, and every drawing carries some. The largest single share
is the input pair's channel charge. Its gates sit on the bitlines near VDD,
and its sources and drains rest a threshold below VDD between reads, so each
read pulls about Cox W L (VDD - Vt) out of every input device through the tail
and each reset puts it back from VDD: halving the pair's width took 305 fJ off
the read. The offset budget holds each input device at 1.6 um2 or more, so
that share cannot shrink, and the cross-coupled pair and the tail, the next
levers, hold the offset and the access time at ss_cold. The row stays open
with 4.7505 pJ as its best figure.
