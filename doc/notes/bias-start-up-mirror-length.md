# Slow replica bias start-up with long mirror devices

The first sense timer had its PMOS diode and mirror devices at L = 0.2 um. The
mirror gate node then carried so much gate capacitance that RBL and the NMOS
mirror gate had not settled when RWL released the ramps, and the bias lead was
negative.

Fix: the diode, mirror and feed devices went to L = 0.13 um, in four parallel
units each, so that the node settles within the decoder delay. The mirror's
matching is then set by its area across the four units, not by the length.

Seen in plain ngspice runs of the timer block before the benches were under
signoff; those runs were not kept. The units have since grown to 1u/0.16u for
matching, with a longer WLEN delay (see the note on the timer repair).
