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
