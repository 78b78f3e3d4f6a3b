# RBL held too low by a narrow PMOS diode

With 0.5 um PMOS diode units the four replica cells pulled RBL down to about
0.43 V. The replica access devices then left saturation, so the replica current
no longer matched a cell reading a bitline near VDD, and the ramp sources lost
their headroom.

Fix: the diode units were widened to 0.7 um.

Seen in plain ngspice runs of the timer block before the benches were under
signoff; those runs were not kept. The units are now 1u/0.16u (see the note
on the timer repair).
