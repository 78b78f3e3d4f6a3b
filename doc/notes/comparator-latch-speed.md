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

## Output on the other side of the mirror

The comparator's output co falls at the crossing, and an inverter turns it
round for the DONE latch. To save that inverter we moved the mirror's diode to
the rising ramp's side, so that co rises at the crossing, parked co at VSS by
an NMOS on RST, and fed co straight into the latch. In a copy of the bias deck
on the extracted core at tt, the crossing to DONE went from 270 to 405 ps. The
mirror's pull-up starts from zero at the crossing, while the old output
already moved toward the inverter's high switching point before the ramps
crossed, so the old arrangement stays.

At tt the crossing to DONE divides into about 100 ps for co to reach mid-rail,
70 ps for the inverter, and 50 ps each for the set NAND and the DONE driver.
The ramps cross near 0.82 V, where the rising ramp's source has only 0.38 V
left and its slope has dropped to about 0.85 mV/ps, so the differential input
moves slowly through the comparator's linear range.
