# Slow comparator and DONE latch

In the first timer the comparator had minimum-width input devices and a single
tail unit, and the DONE latch set through a stack of minimum devices. The time
from the ramp crossing to DONE came out several hundred picoseconds, which adds
split that does not track the cells.

Fix: the comparator inputs went to 1 um, the tail to four mirror units, and the
set stack of the DONE latch to 1 um devices.

Seen in plain ngspice runs of the timer block before the benches were under
signoff; those runs were not kept. The comparator has since changed again
(see the note on the timer repair).
