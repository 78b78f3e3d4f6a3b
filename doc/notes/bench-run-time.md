# Top-level benches too slow to finish

The first split run at tt, with a 2 ps maximum step and the default sparse
solver, had not finished after signoff's 30 minutes. At that pace rw would
take over two hours a corner.

Fix: the top-level decks use KLU and a 20 ps maximum step, and the adaptive
step still shortens around every edge. With 20 ps steps the split deck ran in
9.1 minutes, and with KLU added in 4.8 minutes, with the same splits to
0.01 mV. The 2 ps run never finished, so there is no figure to compare it
with. rw now
takes 34 minutes at tt and has 90 minutes in its bench entry.

Runs: copies of the split deck written by `signoff sim` at tt, run with plain
ngspice outside the repository, schematic.
