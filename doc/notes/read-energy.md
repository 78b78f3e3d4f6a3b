# Read energy over the limit

With the sense amplifier at 12u/0.15u inputs in one finger, 3u/0.5u cross NMOS
and 2u/0.5u cross PMOS, a read took 3.62 pJ at tt, over the 3.5 pJ row. Most
of it is the sense amplifiers, whose inner nodes all swing on every read, and
the 80 fF bitlines.

Fix: the input and cross NMOS devices were split into two fingers, which
halves their drain areas on the switching nodes, and the cross PMOS, whose
offset weight is small (0.15 of its threshold shift reaches the input), went
to 1u/0.3u. A read now takes 3.27 pJ, and the offset sigma stays at 7.07 mV.

Runs: `signoff sim signoff/glowread.toml energy --corner tt` and the offset
bench at tt (30 samples), schematic.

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

The sl and sr resets were the surprise. Without them the cross-coupled NMOS
pull sl and sr up to a threshold below VDD during the reset, so each read
takes less charge from them, and the coupling of the drawn outl and outr
wiring into sl and sr no longer shifts the offset by about -10 mV.
