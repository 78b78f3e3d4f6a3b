# RBL held too low by a narrow PMOS diode

With 0.5 um PMOS diode units the four replica cells pulled RBL down to about
0.43 V. The replica access devices then left saturation, so the replica current
no longer matched a cell reading a bitline near VDD, and the ramp sources lost
their headroom.

Fix: the diode units were widened to 0.7 um, which holds RBL near 0.52 V at tt.

Seen in plain ngspice runs of the timer block in the first session; those
runs were not kept. The 0.52 V is read from the bias bench at tt
(`signoff sim signoff/glowread.toml bias --corner tt`, schematic).
