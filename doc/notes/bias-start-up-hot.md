# Bias start-up when hot

After RBL was parked by BIASEN and the WLEN delay was shortened, the bias
bench at the ss 1.08 V 125 C crossing gave a lead of -103.8 ps (`signoff sim
crossings/crossings.toml bias --corner ss_hot`, commit 553c3de). RBL settled
257 ps ahead of RWL there, so the NMOS mirror gate NG was the late one, as it
is at every corner (57.5 ps at ff_hot, 311.2 ps at ss_cold on the same
commit).

NG is parked at VSS and has to rise to about 0.58 V on the feed current
alone, two cell currents into some 13 fF of gates and drawn wire. Hot and at
1.08 V the cell current is the lowest of the whole range (9.8 uA a cell in
the model bench at that crossing), and the RC stage of the WLEN delay does
not stretch with it, so the slew eats the lead.

The fix is a kick. An inverter on biasenb, which trips low so that the park
device is off first, drives a MIM capacitor into NG once the park lets go.
The step puts NG near its settled value, and the feed current only trims it.
A larger kick overshoots at the cold corners, and NG then settles slowly from
above.

| kick capacitor | tt | ff_hot | ss_cold | sf_cold | fs_hot | ss 1.08 V 125 C |
| --- | --- | --- | --- | --- | --- | --- |
| none (commit 553c3de) | | 57.5 | 311.2 | | | -103.8 |
| 2.2u square | 123.6 | 207.9 | 181.7 | | | 165.4 |
| 2.2u, biasenb inverter NMOS 0.8u | 245.7 | 96.9 | 385.2 | | | -37.7 |
| 1.9u square (commit 4bc5048) | 287.2 | 165.6 | 427.5 | 279.2 | 276.9 | 60.2 |
| 1.9u, one feed unit into one NMOS diode | 116.6 | 42.2 | 237.3 | 293.1 | -60.5 | 167.7 |
| 1.6u, one feed unit into one NMOS diode (commit 62a06a7) | 314.4 | 220.0 | 446.9 | 289.7 | 143.7 | 111.5 |

Figures are lead_ps in ps from `signoff sim signoff/glowread.toml bias
--corner C` (and the crossings configuration for ss 1.08 V 125 C), extracted
core. The second and third rows ran on the working tree between commits
553c3de and 4bc5048, with the rising ramp's source already moved, and the
fifth between commits 5b5549f and 62a06a7. A faster biasenb fired the kick before the feed current had started,
and at 125 C the kicked charge leaked away through the NMOS diodes before it
was used, so the inverter stays at 0.3u.

With the NMOS mirror down to one feed unit and one diode unit (to save bias
current), NG carries less capacitance, and the 1.9u kick overshot: NG rose
18 mV past its settled value at fs_hot and took 600 ps to come back, since a
single diode unit discharges it slowly. The 1.6u kick leaves every corner
with 111 ps or more.

The lead gained went into the WLEN delay: its poly resistor went from 44 to
40 um (commit 68ec695), which leaves 61.8 ps at ss 1.08 V 125 C, 105.7
ps at fs_hot and 96.6 ps with ss devices and fast wiring (the
ss_fast_wires crossing), the three smallest.
