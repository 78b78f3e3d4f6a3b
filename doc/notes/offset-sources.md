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
