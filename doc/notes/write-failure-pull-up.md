# Write failure with a minimum-length cell pull-up

The first bitcell had its pull-up PMOS at 0.15u/0.13u. A write of 0 into a cell
holding 1 did not flip the cell at sf and -40 C, because the access device
(0.15u/0.9u, kept long and narrow for a low read current) could not pull the
storage node below the inverter trip point against that PMOS.

Fix: the pull-ups were lengthened to 0.15u/0.5u. The cell still holds its data,
since the pull-up only has to beat leakage, and the access device now overwrites
it at every corner that was run at the time.

Seen in plain ngspice runs of the cell before the benches were under
signoff; those runs were not kept.
