# Sense-amplifier offset: the bench's share and the devices' shares

## The bench's source resistors

The offset bench used to drive the core's bitlines through 1.3 kOhm of the
kit's rppd. With about 80 fF on each bitline that is a time constant near
70 ps, so the bitlines recovered from the kickback within the decision, and
the two resistors' own mismatch entered the offset. In the column the bitlines
float while the sense amplifier decides. The bench now feeds them through
rhigh of 0.5u/50u (about 150 kOhm, a time constant near 10 ns). The bitlines
still start at the source levels, because the operating point has no DC load
on them.

| run | sigma | mean |
| --- | --- | --- |
| CI run of commit 6b20fea, rppd 0.5u/2u, tt | 9.08 mV | -17.65 mV |
| `signoff sim signoff/glowread.toml offset --corner tt`, commit 583bdde, tt | 8.15 mV | -15.66 mV |
| crossings/results.md (commit e800872), ff 1.08 V 125 C | 11.73 mV | |
| `signoff sim crossings/crossings.toml offset --corner ff_hot_low`, commit 583bdde | 10.65 mV | |

The crossing at ff 1.08 V 125 C is still over the 10 mV row, so it stays in
signoff/pending.

## Which devices carry the offset (drawing before the symmetric one)

We reran the offset search of samples 1 to 8 of the tt run above (their
headers, benches/offset.py) on copies of the extracted netlist in which every
device but one group had its mismatch switched off (the kit's mm_ok=0). With
no mismatch at all the drawn core reads about -16.3 mV.

| group with mismatch | spread of the 8 offsets about -16.3 mV |
| --- | --- |
| input pair, 11u/0.15u in four fingers | about 5 mV |
| cross-coupled NMOS, 3u/0.5u in four fingers | about 9 mV |
| cross-coupled PMOS and output buffers | below 1 mV |
| reset PMOS, tail, latch and output stage | below 1 mV |

The cross-coupled NMOS carry more offset than the input pair. With no reset
devices on SL and SR, those nodes rest a threshold below VDD, so the
cross-coupled NMOS conduct as soon as SL and SR start to fall, and the input
pair integrates for only a short time before the latch takes over. The wide
tail (1.5u, for access time) shortens that time further.

## First attempt at the 6 mV stretch row

The first ten samples of the tt run, on copies of the extracted netlist with
one change each (run outside the repository, as above):

| extracted netlist | sigma, 10 samples | mean, 10 samples |
| --- | --- | --- |
| as drawn | 10.42 mV | -11.17 mV |
| SL and SR reset PMOS of 0.3u added | 7.41 mV | -22.52 mV |
| cross-coupled NMOS 6u/0.5u instead of 3u/0.5u | 8.01 mV | -5.98 mV |

These ten samples run high against the whole 30 (10.42 against 8.15 mV), so
either change would bring the 30-sample figure near 6 mV. Neither was kept.
The resets move the mean to -22.5 mV, beyond the 18 mV of split that the
core's small_split_read row applies, and cost about 6 fJ a column in charging
SL and SR to VDD. The wider cross-coupled NMOS double the largest load on outl
and outr, about 200 fJ over the 16 columns (note on read energy), while read
energy is already over its row.

The drawn core's systematic offset came from its wiring. The extracted core
coupled SR to outl by 1.02 fF but SL to outr by only 0.15 fF, and outl carried
1.4 fF more than outr.

## Symmetric drawing

The sense amplifier is now drawn mirror-symmetric about one axis (note on the
core's layout): partner devices mirrored, partner nets on adjacent tracks
between supply shields, and partner spines at mirrored columns. SR to outl
and SL to outr are now 0.13 fF each, and outl and outr carry 15.04 fF each.

| run | nominal offset | sigma, 30 samples | mean, 30 samples |
| --- | --- | --- | --- |
| schematic core (`offset --corner tt --samples 0 --schematic`) | 4.99 mV | | |
| extracted core as drawn before (`offset --corner tt --samples 0`) | -16.28 mV | 8.15 mV | -15.66 mV |
| extracted core, symmetric (`offset --corner tt --samples 0`, and 30 samples) | 2.63 mV | 5.68 mV | 2.06 mV |

The 30-sample figures of the symmetric drawing come from `signoff sim
signoff/glowread.toml offset --corner tt` on commit 8b018d1. With the
systematic offset gone, the spread also fell, from 8.15 to 5.68 mV, below
the 6 mV stretch row. The remaining 2.4 mV between schematic and drawing is
about one step of the bisection from the drawing's residual asymmetry, and
the rest is the symmetric wire load on the latch nodes, which the schematic
does not have.

## Input pair at minimum length

On commit 46d30c4 the extracted core read 10.24 mV of sigma (mean 2.00 mV)
over the 30 samples of `signoff sim signoff/glowread.toml offset --corner tt
-j 4`, just over the 10 mV row. We screened single changes on the schematic
core first, with `signoff sim signoff/glowread.toml offset --corner tt
--schematic -j 4` and `signoff sim signoff/glowread.toml model --corner tt
--schematic` on copies of 46d30c4's sense_amp.spice (run outside the
repository, as above). With every device but one group set to mm_ok=0, the
schematic's 8.46 mV splits as follows.

| group with mismatch | sigma, 30 samples |
| --- | --- |
| input pair | 4.41 mV |
| cross-coupled NMOS | 6.32 mV |
| cross-coupled PMOS | 1.51 mV |
| tail, resets, inverters, latch and output stage | 1.71 mV |

The delay column is SAE to DOUT at ss_cold, rising and falling, from the
deck of `signoff sim signoff/core.toml read --corner ss_cold` with SAE moved
to 0.8 ns after RWL (about 75 mV of split). The schematic model run reads
86.38 fJ on 46d30c4 against 83.99 fJ with the extracted core, so its energy
figures compare only with each other.

| schematic, change from 46d30c4 | sigma | sense_amp_energy_fj | SAE to DOUT |
| --- | --- | --- | --- |
| none | 8.46 mV | 86.38 | 369 / 324 ps |
| cross PMOS 0.6u/0.3u | 8.68 mV | 89.40 | 381 / 338 ps |
| cross PMOS 0.45u/0.15u | 8.51 mV (29 samples resolved) | 86.65 | 368 / 325 ps |
| SL and SR reset PMOS 0.3u/0.13u | 9.99 mV | 92.99 | 382 / 337 ps |
| tail 1.0u | 7.95 mV | 85.01 | 390 / 346 ps |
| cross NMOS 2u/0.3u | 7.83 mV | 90.48 | 372 / 326 ps |
| cross NMOS 3u/0.3u, four fingers | 7.08 mV | 97.32 | 380 / 336 ps |
| input pair 8u/0.2u | 10.87 mV | 83.55 | 375 / 331 ps |
| input pair 12.4u/0.13u, cross NMOS 2u/0.3u | 7.45 mV | 90.96 | 371 / 325 ps |

Every change that helped the offset by area or by a weaker tail cost energy
or delay. The cross PMOS are not the cheap lever they look like, because a
longer or wider PMOS slows the latch and adds to the dip of the losing
output. Cross NMOS of 2.1u/0.42u and 1.5u/0.6u were slower still (417 and
543 ps rising) and took 99.96 and 103.39 fJ, so their offset was not run.

The input pair at minimum length (12.4u/0.13u, 1.61 um2 as before) was then
drawn and run on the extracted core. The schematic and the extracted core do
not draw the same samples, because the extractor writes each finger as a
device of its own, and the kit's width and length mismatch (4 nm and 2 nm a
device) does not shrink with area. Sigmas therefore compare only within one
kind of netlist.

| extracted core | 46d30c4 | ec5c142 (input 12.4u/0.13u) | and cross NMOS 2u/0.3u |
| --- | --- | --- | --- |
| offset sigma, 30 samples | 10.24 mV | 6.04 mV | 4.85 mV |
| offset mean, 30 samples | 2.00 mV | 2.23 mV | 1.79 mV |
| sense_amp_energy_fj | 83.99 | 84.54 | 88.31 |
| read_energy_pj | 3.539 | 3.549 | not run |
| SAE to DOUT at ss_cold | 626 / 541 ps | 625 / 539 ps | 599 / 514 ps |
| history_shift_mv | | 0 | |

Offset comes from `signoff sim signoff/glowread.toml offset --corner tt -j 4`,
energy from the model bench and `signoff sim signoff/glowread.toml energy
--corner tt`, the shift from `signoff sim signoff/glowread.toml history
--corner tt`, and delay from the deck above on the extracted core. The
commit keeps the cross NMOS at 1.5u/0.3u, since 2u would take the amplifier
past 88 fJ. `make layout && signoff run signoff/core.toml` passes on
ec5c142. Read energy was already over the 3.5 pJ row on 46d30c4 and rises
by 10 fJ.

## Cross-coupled NMOS at 2u

The 30-sample sigma of the 1.5u/0.3u cross pair read 6.04 mV (`offset
--corner tt`, commit ec5c142), 7.58 mV (`signoff run
signoff/glowread.toml`, commit e90a83b) and 9.19 mV (`offset --corner tt`,
commit e5c2e84) on netlists that differed only outside the sense amplifier
(the timer and the offset bench's SAE edge), because each change reorders
the mismatch draws. That spread is what 30 samples give, and 9.19 mV is too
close to the 10 mV row. With the cross-coupled NMOS at 2u/0.3u the CI run of
commit 797c464 reads 7.56 mV, mean 1.02 mV.

The offset bench drives SAE from a kit buffer. With the 295 fF lump of the
other columns that the bias and timer benches use, SAE rose in 475 ps (10 to
90 %), far slower than in the circuit. The bench now loads SAE with 90 fF,
which gives about the 175 ps that the control block's driver gives the 16
columns at tt in the model bench's slice.

## With the NAND latch

The NAND latch (note on the NAND latch) moved the offset sigma on the
extracted core to 7.88 mV (mean 2.09 mV) on the working tree of commit
9261388 and to 8.47 mV (mean -0.04 mV) in the CI run of commit 1d541f2, whose
drawing differs only by one shield in the NMOS row's channel. The two sets of
30 offsets are uncorrelated (correlation -0.17), because the extractor writes
the devices of a redrawn amplifier in another order, so each sample draws
other mismatch. The difference is therefore within the spread of a 30-sample
sigma (about 13 %), and we take the drawing's sigma to be near 8.2 mV.

On the schematic core (`signoff sim signoff/glowread.toml offset --corner tt
--schematic -j 2` on copies of commit 1d541f2, run outside the repository):

| change from commit 1d541f2 | sigma, 30 samples |
| --- | --- |
| none | 7.33 mV |
| tail 1u | 6.92 mV |
| NAND input devices 0.6u | 7.31 mV |

The NAND's size does not matter to the offset; the tail does, but a 1u tail
costs about 90 ps at ss_cold (note on the NAND latch), where the access row
has 0.25 ns to spare. The tail stays at 1.3u.
