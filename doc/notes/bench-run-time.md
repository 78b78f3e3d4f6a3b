# Run time of the benches

The top-level benches (rw, split, energy, standby) simulate the whole macro,
about 2100 PSP transistors, so almost all of CI's time goes into them. In a
transient run of the whole top level nearly all of the time is spent
evaluating the transistor models: a copy of the split deck at tt spent 245 s
of its 296 s of analysis loading the matrix, for 16634 Newton iterations at
5892 timepoints. The cost of a run therefore follows its iteration count, and
the solver and factorisation hardly matter once KLU is on.

With gear and a 20 ps maximum step, three quarters of the accepted steps sat at
that maximum, so the step limit and not the accuracy set most of the timepoints. Larger steps
under gear brought many rejected steps and more iterations a step. The
trapezoidal rule reaches the same answers with larger steps, and is what the
top-level benches now use.

## Split deck

Each row below is a copy of the deck that `signoff sim signoff/glowread.toml
split --corner tt` writes, with the method, reltol and maximum step changed,
run with plain ngspice 45 (one thread, `rusage all`) outside the repository on
this 8-core machine. Other simulations shared the machine, so the CPU time per
iteration varied from 18 to 22 ms, and the iteration count is the steadier
figure. The changes are the largest over the four reads against the first row.

| method, reltol | max step | timepoints (rejected) | iterations | CPU (s) | split (mV) | change of split, wordline to SAE, DONE to close | kept |
| --- | --- | --- | --- | --- | --- | --- | --- |
| gear, 1e-4 (before) | 20 ps | 5892 (500) | 16634 | 301 | 139.30 to 139.58 | | |
| gear, 1e-3 | 20 ps | 4911 (8) | 12554 | 246 | 140.28 to 140.55 | 0.98 mV, 4.1 ps, not saved | no, at the edge of 1 mV |
| gear, 1e-4 | 100 ps | 3172 (693) | 11388 | 235 | 138.47 to 138.87 | 0.85 mV, 3.3 ps, 0.4 ps | no |
| trap, 1e-4 | 20 ps | 5217 (177) | 13961 | 299 | 139.72 to 139.97 | 0.47 mV, 1.6 ps, 2.2 ps | no |
| trap, 1e-3 | 20 ps | 4902 (0) | 12470 | 277 | 139.98 to 140.27 | 0.75 mV, 2.7 ps, 2.8 ps | no |
| trap, 1e-4 | 100 ps | 2454 (471) | 8866 | 195 | 139.38 to 139.55 | 0.15 mV, 0.4 ps, 1.7 ps | no |
| trap, 1e-3 | 100 ps | 1291 (67) | 4922 | 130 | 138.47 to 140.85 | 1.27 mV, 1.1 ps, 38.9 ps | no, too far |
| trap, 1e-4 | 200 ps | 2112 (462) | 8076 | 189 | 139.37 to 139.50 | 0.08 mV, 0.6 ps, 1.8 ps | yes |
| trap, 1e-4 | 500 ps | 1943 (455) | 7601 | 186 | 139.34 to 139.50 | 0.08 mV, 0.6 ps, 1.8 ps | no, 6 % more for a longer step |

We kept the trapezoidal rule with reltol at 1e-4 and steps of up to 200 ps,
which halves the iterations. Looser reltol moves the split by about 1 mV and,
under the trapezoidal rule, DONE to the wordline's close by 39 ps.

The kit's models are known to stop with "timestep too small" at some corners,
which gear with reltol 1e-4 had cured, so the kept setting was also run on a
copy of the split deck with the ss_cold models, supply and temperature
(otherwise made as above). It finished without a step failure in 8536
iterations against 16228 for gear at 20 ps, and agreed with gear within
0.44 mV of split, 2.7 ps from wordline to SAE and 0.6 ps from DONE to the
wordline's close (703 ps).

## Where the options are set

signoff's `[spice] options` (gear, reltol 1e-4) go into the header at the top
of every run, and a deck's own `.option` line comes after them. In ngspice the
later `.option` wins: a small RC and diode deck with two `.option` lines ran exactly as
with the later line alone, whichever came first. The split deck run through
signoff with `.option klu method=trap` gave the split of the copy above
(139.37 to 139.50 mV), so the decks set the method for themselves and the
global gear stays for the block benches.

## Changes and their effect

Each "before" and "after" figure is from `signoff sim signoff/glowread.toml
BENCH --corner tt` on this machine, schematic, with other simulations running
beside it; CPU includes ngspice.

| bench | change | before | after |
| --- | --- | --- | --- |
| split | trap, steps up to 200 ps | 139.30 to 139.58 mV, 5.2 CPU-min | 139.37 to 139.50 mV, DONE to close 444.2 ps, 3.2 CPU-min |
| energy | trap, steps up to 200 ps | 3.2676 pJ, access 1.8107 ns, 6.2 CPU-min | ENERGY_AFTER |
| rw | trap, steps up to 200 ps, two decks side by side | errors 0, access 1.8158 ns, 40.0 min wall, 39.9 CPU-min | RW_AFTER |
| bias | steps up to 5 ps in place of 2 ps | lead 81.5 ps, k 1.822, ramps 15.59 and 40.52 fF, 2.7 CPU-min | BIAS_AFTER |
| offset | steps up to 10 ps in place of 2 ps | see below | |

The bias bench stays on gear. Its post script integrates the sampled ramp
currents, and coarser sampling lowers the ramp capacitances: a copy of the
deck with 20 ps steps gave 14.74 and 38.55 fF and a lead 3.7 ps longer, and
the trapezoidal rule with 10 ps steps gave 14.97 and 38.93 fF. With 5 ps steps
under gear the copy gave 15.47 and 40.19 fF, lead 82.5 ps and k 1.819, in
56 s of CPU (the signoff run with 2 ps steps took 160 s).

A decision deck of the offset bench at tt without mismatch ran 3014 timepoints
over 6 ns with 2 ps steps, in 7.2 s. With steps of up to 10 ps a decision takes 1.8 s, and the bisection gave
exactly the same offset for six mismatch seeds (3, 5, 11, 17, 23 and 29, from
-10.732 to 5.088 mV) as with 2 ps steps. With 20 ps steps two of those seeds
moved by one bisection step (0.32 mV). These runs used the decision deck of
benches/offset.py with the tt mismatch models, outside the repository.

## The rw bench as two decks

rw is a command bench (benches/rw.py) that writes two decks from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs them side by side, so its wall
time is that of the longer half. The sequence is cut at the first inverse
write:

| deck | cycles | content |
| --- | --- | --- |
| rw_checkerboard | 0 to 38 (395 ns) | standby, checkerboard written and read, standby with the clock stopped, row 0 read three times, row 0 written with its inverse |
| rw_inverse | standby, then 38 to 69 (335 ns) | the inverse written and read |

Both decks start with CLK low, STBY high and `.ic` on every cell and sense
latch opposite to the first data it sees. For rw_inverse that is exactly the
state the first half leaves behind: every cell holds the checkerboard and
DOUT holds row 0's 0x5555. The first half keeps the one turn from a read to a
write, and the second half checks that DOUT holds 0x5555 from its first cycle,
through standby and the inverse writes, as the whole sequence did. Every read
keeps its data and the DOUT before it, so the same 33 reads are timed and each
flips all 16 outputs. errors is the sum over both halves and access_ns the
slowest timed read of either; a timed read without an edge rejects the bench.
What the cut gives up is the continuity of the analog nodes between cycle 38
and 39, which RST and the precharge reset at every falling clock edge anyway.

## CI

`.ci/run` prints the wall and CPU time of the whole test command, children
included, as its last line before the exit (`CI time: wall 1234 s, CPU 5678 s`).
