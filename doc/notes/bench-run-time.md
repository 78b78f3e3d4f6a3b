# Run time of the benches

The top-level benches (rw, split, energy, standby) simulate the whole macro,
about 2100 PSP transistors, so almost all of CI's time goes into them. In a
transient run of the whole top level nearly all of the time is spent
evaluating the transistor models: a copy of the split deck at tt (commit
44d8eb0) spent 245 s of its 296 s of analysis loading the matrix, for 16634
Newton iterations at 5892 timepoints. The cost of a run therefore follows its iteration count, and
the solver and factorisation hardly matter once KLU is on.

With gear and a 20 ps maximum step, three quarters of the accepted steps sat at
that maximum, so the step limit and not the accuracy set most of the
timepoints. Larger steps under gear brought many rejected steps and more
iterations a step. The trapezoidal rule reaches the same answers with larger
steps, and is what the split, energy, rw and standby benches now use (the
standby bench since the cuts described last in this note).

CI must stay within 160 CPU-minutes and 35 minutes of wall time on 8 cores.

## Choosing the method on the split deck

Each row below is a copy of the deck that `signoff sim signoff/glowread.toml
split --corner tt` writes, with the method, reltol and maximum step changed,
run with plain ngspice 45 (one thread, `rusage all`) outside the repository on
this 8-core machine. These runs were made on the circuit of commit 44d8eb0,
before the sense timer was rebuilt. Other simulations shared the machine, so
the CPU time per iteration varied from 18 to 22 ms, and the iteration count is
the steadier figure. The changes are the largest over the four reads against
the first row.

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
under the trapezoidal rule, DONE to the wordline's close by 39 ps. A setting
is kept for a deck only where its figures at tt stay within 1 mV and 5 ps of
gear at 20 ps.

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
later `.option` wins. A small RC and diode deck with two `.option` lines ran
exactly as with the later line alone, whichever came first, and the split deck
run through signoff with `.option klu method=trap` gave the split of its copy
above (139.37 to 139.50 mV). The top-level decks therefore set the method for
themselves, and the global gear stays for the block benches.

## Effect on the current circuit

The "before" figures come from copies of the deck that signoff wrote for the
"after" run, with the deck's own lines set back to `.option klu` and a 20 ps
maximum step, run with `ngspice -b` under `/usr/bin/time`. For rw the copy is
the single deck of the whole sequence (benches/rw.sp of commit 44d8eb0) on the
header and netlist of the rw run. The "after" figures come from
`signoff sim signoff/glowread.toml BENCH --corner tt --out build/h_BENCH`,
also timed with `/usr/bin/time`. Everything is schematic, at the circuit of
this note's commit, and other simulations shared the machine (up to eleven
ngspice runs on the 8 cores), so the CPU times are somewhat high.

| bench | change | before (gear, 20 ps) | after (trap, 200 ps) | largest change of a figure |
| --- | --- | --- | --- | --- |
| split | trap, steps up to 200 ps | 189.47 to 190.49 mV, wordline to SAE 873.5 to 875.2 ps, DONE to close 276.3 to 276.5 ps, 6.0 CPU-min | 189.54 to 191.14 mV, wordline to SAE 873.9 to 878.1 ps, DONE to close 275.4 to 275.7 ps, 4.0 CPU-min | 0.65 mV, 2.9 ps, 0.9 ps |
| energy | trap, steps up to 200 ps | 3.4603 pJ, last DOUT edge 2.1868 to 2.1870 ns, 5.9 CPU-min | 3.4700 pJ, last DOUT edge 2.1854 to 2.1867 ns, 4.1 CPU-min | 0.010 pJ (0.3 %), 1.6 ps |
| rw | trap, steps up to 200 ps, two decks side by side | errors 0, access 2.2201 ns, 40.6 min wall, 40.5 CPU-min | errors 0, access 2.2150 ns, 13.8 min wall, 24.9 CPU-min | 5.1 ps |

The changes are the largest over the reads (33 in rw) against the "before"
run. On the circuit of commit 44d8eb0 the same change took the signoff run of
split from 5.2 to 3.2 CPU-minutes, and energy took 6.2 CPU-minutes and rw 39.9
before it.

rw's access time moved by 5.1 ps, at cycle 17, the first read after the 16
writes. Its other reads moved by 4.5 ps at most. Since 5.1 ps is just over the
limit above, we ran the first 186 ns of rw_checkerboard (through cycle 17) with
four settings. These are copies of rw_checkerboard.sp as the rw run above wrote
it, with the method, the maximum step and the stop time changed, run with
`ngspice -b`:

| method | max step | access of cycle 17 | CPU (s) |
| --- | --- | --- | --- |
| gear | 5 ps | 2.2102 ns | 1387 |
| gear | 20 ps | 2.2201 ns | 573 |
| trap | 20 ps | 2.2164 ns | 495 |
| trap | 200 ps | 2.2150 ns | 286 |

The shortened runs give exactly the access of the whole runs at 20 ps (gear)
and 200 ps (trap). Gear at 20 ps is itself 9.9 ps away from gear at 5 ps on
this read, and the trapezoidal rule at 200 ps is closer to it (4.8 ps), so rw
keeps the trapezoidal rule as well.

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
state the first half leaves behind: every cell holds the checkerboard and DOUT
holds row 0's 0x5555. The first half keeps the one turn from a read to a
write, and the second half checks that DOUT holds 0x5555 from its first cycle,
through standby and the inverse writes, as the whole sequence did. Every read
keeps its data and the DOUT before it, so the same 33 reads are timed and each
flips all 16 outputs. errors is the sum over both halves and access_ns the
slowest timed read of either. A timed read without an edge rejects the bench,
and so does an ngspice run that exits non-zero or logs an error. What the cut
gives up is the continuity of the analog nodes between cycle 38 and 39, which
RST and the precharge reset at every falling clock edge anyway.

In the run above rw_checkerboard took 829 s and rw_inverse 757 s.

## Tolerances of the rw decks on the extracted core

At commit abd09ce, with the extracted core, rw is still the largest part of
CI. We looked for looser simulator settings for its two decks and would have
kept one only if it cut rw's CPU time at tt by at least 35 %, left errors at 0
and moved access_ns by no more than 5 ps against the current setting, at tt and
at ss_cold. None did, so the decks keep the trapezoidal rule with reltol 1e-4
(from signoff's options) and steps of up to 200 ps.

The reference runs are `signoff sim signoff/glowread.toml rw --corner tt` and
`--corner ss_cold` under `/usr/bin/time -v`:

| corner | errors | access_ns | slowest read | CPU (user and system) | wall |
| --- | --- | --- | --- | --- | --- |
| tt | 0 | 2.7836 | cycle 17 | 1176 s | 10.3 min |
| ss_cold | 0 | 4.2770 | cycle 17 | 1140 s | 10.1 min |

Cycle 17 is the first read after the 16 writes. At tt it is 31 ps slower than
any later read (2.7524 ns at most), and it is also the read that moves most
with the tolerances.

For the search we ran copies of rw_checkerboard.sp as the tt reference run
wrote it, with the `.option` line and the maximum step changed, stopped at
186 ns (just after the read of cycle 17) and with `rusage all` added, using
`ngspice -b` under `/usr/bin/time`. The change is that of cycle 17's access
against the whole reference run, which the unchanged copy reproduces exactly.
Other simulations shared the machine, so the CPU time per iteration varied
from 14.5 to 17.9 ms, and the iteration count is the steadier figure.

| options after `klu method=trap` | max step | timepoints (rejected) | iterations | CPU (s) | cycle 17 access | change |
| --- | --- | --- | --- | --- | --- | --- |
| none (current) | 200 ps | 4522 (1059) | 17455 | 254 | 2.7836 ns | |
| itl4=20 | 200 ps | 4522 (1059) | 17455 | 269 | 2.7836 ns | 0 |
| none | 1 ns | 4254 (1110) | 16733 | 253 | 2.7806 ns | -3.0 ps |
| reltol=1e-3 trtol=0.7 abstol=1e-11 | 200 ps | 4514 (1049) | 16302 | 246 | 2.7833 ns | -0.2 ps |
| chgtol=2e-14 | 200 ps | 3507 (736) | 13836 | 223 | 2.7829 ns | -0.7 ps |
| chgtol=3e-14 | 200 ps | 3187 (646) | 12644 | 216 | 2.7980 ns | +14.4 ps |
| chgtol=4e-14 | 200 ps | 2731 (439) | 11115 | 199 | 2.8100 ns | +26.4 ps |
| reltol=1e-3 trtol=0.7 abstol=1e-11 chgtol=2e-14 | 1 ns | 3170 (750) | 12123 | 209 | 2.7911 ns | +7.5 ps |
| reltol=1e-3 trtol=0.7 abstol=1e-11 chgtol=1e-13 | 200 ps | 2120 (273) | 8844 | 151 | 2.8694 ns | +85.9 ps |
| abstol=1e-10 vntol=1e-4 chgtol=1e-13 | 200 ps | 2120 (273) | 8841 | 159 | 2.8695 ns | +85.9 ps |
| reltol=1e-3 | 200 ps | 2012 (227) | 8434 | 145 | 2.9623 ns | +178.7 ps |

The timepoints are set by the truncation-error test, not by the step limit or
by Newton's method. With itl4=20 the run is exactly the same, so no step was
cut for want of convergence, and a 1 ns limit saves only 4 % of the
iterations. ngspice scales the test's terms by trtol times reltol, trtol times
abstol and trtol times reltol times chgtol, so reltol 1e-3 with trtol 0.7 and
abstol 1e-11 keeps the test of the current setting and only loosens Newton's
convergence test. That saves 7 % of the iterations. What does save iterations
is the charge floor (chgtol, 1e-14 C by default), and the reads move with it.
The two rows with a tenfold floor take exactly the same timepoints although
their abstol terms differ by a factor of 100, so the floor alone sets the steps
there. Only 2e-14 C stayed within 5 ps at cycle 17, for 21 % fewer iterations.

We then ran the whole bench with `.option klu method=trap chgtol=2e-14` in
benches/rw.py, using the same signoff commands (the change was not kept):

| corner | errors | access_ns | change of access_ns | largest change of a read | CPU | wall |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | 2.7829 | -0.7 ps | +13.5 ps (rw_inverse, cycle 20) | 1045 s (-11 %) | 9.2 min |
| ss_cold | 0 | 4.3338 | +56.8 ps | +56.8 ps (rw_checkerboard, cycle 17) | 1129 s (-1 %) | 10.4 min |

Neither corner logged a step failure. At ss_cold every read became 29 to 57 ps
slower, and neither corner saved the fifth that the shortened runs promised,
so the charge floor stays at its default. Note that the access time at ss_cold
moves by tens of picoseconds with this tolerance, which matters when its
margin against the 4 ns limit is read.

## Step of the offset search

The offset bench (benches/offset.py) simulates only the core. An earlier check
on the schematic core found the same offsets for six seeds with steps of up to
10 ps. We repeated it on the extracted core with
`signoff sim signoff/glowread.toml offset --corner tt --samples 6 -j 1`, once
with the bench's `.tran 2p 6n` and once with `.tran 10p 6n`:

| sample | offset, 2 ps steps | offset, 10 ps steps |
| --- | --- | --- |
| 1 | -7.252 mV | -7.568 mV |
| 2 | 4.771 mV | 4.771 mV |
| 3 | -12.631 mV | -12.947 mV |
| 4 | -17.061 mV | -17.377 mV |
| 5 | -13.896 mV | -13.896 mV |
| 6 | -24.021 mV | -24.654 mV |

The six samples took 276 s of CPU with 2 ps steps and 93 s with 10 ps. In four
samples one decision close to the offset came out the other way, and the
result moved by one or two of the last bisection steps (0.32 to 0.63 mV).
Since the offsets differ, the search keeps 2 ps steps.

## CI time

`.ci/run` prints the wall and CPU time of the whole run as its last line, also
when a step fails, in the form `CI time: wall W min, CPU C min, N cores`.
The CPU time is that of every child the script waited for, so the ngspice runs
under signoff are in it.

## CI estimate at commit abd09ce

Each bench was run alone at tt with `/usr/bin/time -v signoff sim
signoff/glowread.toml BENCH --corner tt` (the timer with `--samples 30 -j 1`,
the offset with `--samples 30 -j 3`), the core configuration with
`signoff sim signoff/core.toml read --corner tt` and, whole, with
`signoff run signoff/core.toml`. CI's figure for a bench is its tt figure times
the runs that `signoff run` makes of it. This takes every corner to cost what
tt costs, which held for rw (1140 s at ss_cold against 1176 s at tt). Each
`signoff sim` extracts the core again, so the figures are a little high for a
whole run, which extracts it once. Other simulations shared the machine.

| bench | CPU at tt | wall at tt | runs in CI | CI CPU |
| --- | --- | --- | --- | --- |
| rw | 1176 s | 10.3 min | 5 corners | 98.0 min |
| offset | 1360 s (30 samples) | 7.7 min (3 cores) | 30 samples at tt | 22.7 min |
| bias | 117 s | 1.9 min | 5 corners, then 5 more with the planted fault | 19.5 min |
| split | 170 s | 2.8 min | 5 corners | 14.2 min |
| energy | 181 s | 3.0 min | tt | 3.0 min |
| standby | 182 s | 3.0 min | ff_hot | 3.0 min |
| timer | 143 s (nominal and 30 samples) | 2.5 min | 30 samples at tt, nominal at 5 corners | 2.7 min |
| snm | 1.8 s (both temperatures) | 2 s | 5 corners | 0.1 min |
| read (core.toml) | 20.6 s | 21 s | 3 corners, within the whole core run | |
| whole core run | 88 s | 40 s | once | 1.5 min |
| glowread checks other than benches | | | once | 1.5 min |
| generated files, pytest, layout, layout rules | 15 s | 19 s | once | 0.3 min |

The glowread checks other than benches (lock, extraction, LVS and DRC of the
core) were not run on their own and are taken to cost what the whole core run
costs. The estimate comes to 166.5 CPU-minutes, above the 160 allowed. On 8
otherwise idle cores the glowread run cannot finish in less than its CPU time
over 8, about 21 minutes, and its longest single run is an rw half of about
10 minutes, so CI should take about 23 minutes of wall time with the steps
before it.

The estimate is 6.5 CPU-minutes over the limit. Of the settings above, only
the doubled charge floor for rw came close to that (131 s a corner at tt), and
it was not kept because it moved every read at ss_cold by 29 to 57 ps. The
offset search with 10 ps steps would save about 15 CPU-minutes, but it changes
the offsets.

At commit c44b24c (DOUT straight from the latch's reset input) the same
commands gave 1159 s for rw at tt (errors 0, access_ns 2.4775) and 169 s for
split, within 2 % of the figures above, so the estimate stands.

## Offset and bias decks

The offset search fires SAE once from a settled state, so the 2 ns it waited
before SAE did nothing for the answer. SAE now rises at 0.5 ns and the latch
is still read 3.9 ns later, which cuts each decision from 6 to 4.5 ns of
simulated time. Ten mismatch samples (the headers of samples 1 to 10 of the
CI run of commit c44b24c, run again with benches/offset.py on the same
extracted netlist) gave exactly the same offsets with SAE at 0.5 ns and the
latch read 2.9 ns later. That shorter read was not kept, because `make
crossings` at ss 1.08 V 125 C then found three samples whose latch had not
resolved 2.9 ns after SAE, with inputs within 4 mV of their offset.

The same crossings run found a sample at ff 1.08 V 125 C whose offset lay
below the search range of -40 to 41 mV, since the drawn core's mean offset is
now near -18 mV at tt. The range is -60 to 61 mV, in 8 steps of bisection as
before, so the offsets are resolved to 0.47 mV instead of 0.32 mV.

The bias bench keeps gear, but with steps of up to 5 ps instead of 2 ps.
Copies of the bias deck of the CI run of c44b24c gave these leads.

| corner | lead, 2 ps steps | lead, 5 ps steps | CPU, 2 ps | CPU, 5 ps |
| --- | --- | --- | --- | --- |
| tt | 158.1 ps | 159.7 ps | 112 s | 49 s |
| ff_hot | 35.2 ps | 37.6 ps | | 50 s |

The ff_hot figure with 2 ps steps is from `signoff sim signoff/glowread.toml
bias --corner ff_hot` on the same circuit. Steps of 10 ps gave 43.5 ps at
ff_hot and were not kept. The planted WLEN fault reruns bias at every corner,
so both the row and the fault gain.

## Is ss_cold's access time converged?

Doubling the charge floor of the truncation-error test moved every rw read at
ss_cold by 29 to 57 ps, so the figure was checked against a much finer
setting. Copies of the rw_checkerboard deck of the CI run of commit c44b24c at
ss_cold, stopped after 195 ns, were run with plain ngspice with the bench's
setting (trapezoidal rule, steps up to 200 ps) and with gear and steps of at
most 5 ps.

| read | trapezoidal, 200 ps | gear, 5 ps |
| --- | --- | --- |
| cycle 17 | 3.7563 ns | 3.7566 ns |
| cycle 18 | 3.7419 ns | 3.7223 ns |

The bench's setting is within 20 ps of the finer one and errs on the slow
side. The finer run took 1472 CPU-seconds against 294.

## Offset decisions and the model bench

Each offset decision now ends at a `stop when` breakpoint once either latch
output is below 0.1 V, where the latch can no longer turn, and runs to 4.5 ns
only when it has not decided. `/usr/bin/time signoff sim
signoff/glowread.toml offset --corner tt` gave the same 8.15 mV over the 30
samples (the drawn core of that time) in 9.4 CPU-minutes against 19.0 before.

The model bench (note on the model bench) costs about 48 CPU-seconds a corner,
and the planted ramp-capacitor fault reruns it at every corner. Its reads stop
at the same kind of breakpoint on column 15's latch, with 7 ns as the limit,
so that the slower timer of the fault still fires inside the run at ss_cold.

CPU time grows when other simulations share the machine: the CI run of commit
ca5e3e1, with up to six other ngspice runs beside it, printed 166.1
CPU-minutes, and the same work alone prints 146.2 (CI run of commit
a5a41c9).

## Cuts for the CI budget

The CI runs of commits 797c464 and 6a3811e took 149.8 and 165.5 CPU-minutes
for the same work, against the 160 allowed, so the benches needed a cut of
about 20 CPU-minutes. We kept a change only if, at tt and at ss_cold, every
figure that its bench prints moved by no more than 1 mV, 5 ps or 0.3 % (read
energy and standby current), errors stayed at 0, and every offset sample kept
its offset. No read, corner, sample, saved node or check was dropped, and the
circuit is that of commit f231c73.

The "before" runs used a copy of commit f231c73 (`git archive`, then `make
build layout`) and the "after" runs the changed benches, both with
`/usr/bin/time -v signoff sim signoff/glowread.toml BENCH --corner CORNER
--out build/ct_NAME`, the offset and timer benches with `--samples 30 -j 1`
and the core read with signoff/core.toml. CPU is user plus system time. Other
simulations shared the machine throughout, two or three of these runs and up
to seven others at a time, so CPU times vary by several percent between runs
of the same work. The plain ngspice copies below had `rusage all` added and
give iteration counts as well.

### Kept changes

| bench | change | tt, before and after | ss_cold, before and after | CPU at tt, before and after |
| --- | --- | --- | --- | --- |
| bias | trapezoidal rule with steps of up to 20 ps, was gear at 5 ps | lead 271.9 and 272.1 ps, every printed lead and delay within 1.3 ps, crossings within 1 mV | lead 383.3 and 383.1 ps, every lead and delay within 1.1 ps, crossings within 1 mV | 50.5 and 18.0 s |
| offset | SAE at 0.1 ns, was 0.5 ns, 3 ps steps, was 2 ps, and all decisions of a sample in one ngspice process | the 30 offsets identical, sigma 7.562 mV | the 30 offsets identical, sigma 5.729 mV | 463.4 and 210.3 s, 30 samples |
| timer | STBY falls at 0.1 ns, was 2.5 ns, the clock still 2.5 ns later, and the run ends at DONE | nominal and 30 samples identical (RWL to DONE 589.21 ps, sigma 20.35 ps) | nominal and 25 samples identical, the other 5 fail before and after | 572.4 and 321.2 s, 31 runs |
| rw | noopiter, and `.ic` on q alone in rw_checkerboard | errors 0, all 33 reads identical, access_ns 2.4521 | errors 0, cycle 17 of rw_checkerboard 0.2 ps slower, the other reads identical, access_ns 3.7375 | 1202.3 and 1150.4 s |
| split | noopiter, `.ic` on q alone, the run ends at 90 ns, was 95 ns | every printed figure identical | every printed figure identical | 171.5 and 145.6 s |
| energy | noopiter and `.ic` on q alone | 5.0001 and 4.9993 pJ (-0.015 %), DOUT edges identical | 3.9879 pJ both, DOUT edges identical | 181.5 and 155.6 s |
| standby | trapezoidal rule with steps of up to 200 ps, was gear at 20 ps, noopiter and `.ic` on q alone | 0.48906 and 0.48978 uA (+0.15 %) | 0.38356 and 0.38401 uA (+0.12 %) | 186.6 and 60.9 s |
| core read | trapezoidal rule with steps of up to 10 ps, was gear at 2 ps | DONE 943.08 and 943.31 ps, split 15.33 and 15.35 mV | DONE 1478.0 and 1478.1 ps, split 9.966 and 9.960 mV | 18.0 and 6.0 s |

At ff_hot, the only corner where CI runs the standby bench, the current went
from 8.38135 to 8.38053 uA (-0.01 %) and the run from 184.9 to 56.4
CPU-seconds. The bias lead at ff_hot went from 188.7 to 190.1 ps, and no
printed lead moved by more than 2.2 ps. With the planted WLEN fault the bias
bench still fails, with a lead of -122.4 ps at tt. The ss_cold runs took 52.4
and 17.1 s (bias), 551.0 and 277.4 s (offset), 545.3 and 348.2 s (timer),
1267.1 and 1116.0 s (rw), 176.1 and 143.5 s (split), 183.1 and 158.3 s
(energy), 173.1 and 60.0 s (standby) and 19.0 and 6.0 s (core read).

### Bias

The leads are taken from the settling of the mirror gates, and with gear at
5 ps every step sat at that maximum. Plain copies of the deck of the tt and
ss_cold runs above gave:

| corner | method and maximum step | timepoints (rejected) | iterations | CPU | lead | largest change of a printed figure |
| --- | --- | --- | --- | --- | --- | --- |
| tt | gear, 5 ps (before) | 10459 (12) | 24758 | 48.6 s | 271.9 ps | |
| tt | trapezoidal, 5 ps | 10450 (0) | 24379 | 46.9 s | 271.8 ps | 0.3 ps |
| tt | trapezoidal, 20 ps (kept) | 2736 (103) | 7440 | 16.4 s | 272.1 ps | 1.3 ps |
| tt | trapezoidal, 50 ps | 1584 (210) | 4897 | 11.9 s | 272.8 ps | 3.8 ps |
| tt | trapezoidal, 200 ps | 1062 (262) | 3854 | 9.9 s | 272.6 ps | 2.8 ps and 3 mV of crossing |
| ss_cold | trapezoidal, 20 ps (kept) | 2751 (59) | 7349 | 16.3 s | 383.1 ps | 1.1 ps |
| ss_cold | trapezoidal, 50 ps | 1504 (194) | 4705 | 11.1 s | 381.9 ps | 5.0 ps |

Steps of 50 ps moved a lead at ss_cold by the whole 5 ps allowed, so the
bench keeps 20 ps.

### Offset search

A decision used to be its own ngspice run. Plain copies of the fifth decision
of sample 1, taken from the tt runs in the second table, show where its time
went:

| deck | timepoints | iterations | CPU |
| --- | --- | --- | --- |
| SAE at 0.5 ns, 2 ps steps (before) | 651 | 1706 | 1.52 s |
| SAE at 0.1 ns, 2 ps steps | 451 | 1306 | 1.21 s |
| SAE at 0.1 ns, 3 ps steps | 305 | 884 | 0.98 s |

The operating point is settled, so nothing happens before SAE, and the read
still comes 4 ns after it. Of the last decision's 0.98 s, reading and
expanding the netlist took about 0.6 s. The bench therefore starts one
ngspice in pipe mode for a sample (glowread.offset.PipedNgspice), and each decision
alters the two input sources and runs the transient again on the circuit
already loaded. It clears the old plots first, so that a run that fails
cannot hand back the previous decision's outputs. Run one after another, the
30 samples gave:

| run | tt, CPU | tt, offsets | ss_cold, CPU | ss_cold, offsets |
| --- | --- | --- | --- | --- |
| before | 463.4 s | | 551.0 s | |
| SAE at 0.1 ns | 392.9 s | identical | | |
| and 3 ps steps | 308.2 s | identical | 373.1 s | identical |
| and 4 ps steps | 268.8 s | sample 27 one step up (1.682 to 2.154 mV) | | |
| and 5 ps steps | 246.9 s | sample 27 one step up | | |
| 3 ps steps and one process a sample (kept) | 210.3 s | identical | 277.4 s | identical |

### Timer

The timer deck waited 2.5 ns in standby before STBY fell, and over that time
every saved voltage stayed within 0.4 nV and every saved current within 1 pA,
so STBY now falls at 0.1 ns. The clock still rises 2.5 ns after STBY, and the
run stops once DONE is above 1 V, since the post script reads nothing after
DONE's edge. Plain copies of the tt deck:

| deck | timepoints | iterations | CPU | figures |
| --- | --- | --- | --- | --- |
| before, gear at 2 ps | 4520 | 10371 | 18.1 s | RWL to DONE 589.21 ps, ramps 9.13 and 28.90 fF, k 1.1203 |
| STBY at 0.1 ns, stop at DONE (kept) | 2094 | 5247 | 9.8 s | identical |
| trapezoidal, 10 ps | 927 | 2356 | 5.0 s | ramps 8.90 and 28.20 fF, k 1.0981 |
| trapezoidal, 20 ps | 502 | 1502 | 3.6 s | ramps 8.51 and 26.95 fF, k 1.1020 |

The ramp capacitances are charge over swing, and coarser steps lose 2.5 to
7 % of the charge, so the timer keeps gear at 2 ps.

Samples 7, 11, 18, 28 and 29 of the timer at ss_cold stop in their operating
point ("Transient op failed, timestep too small") with and without the change.
CI runs the timer's samples at tt only, so it does not see them.

### Operating point of the top-level decks

Every top-level deck set both nodes of each of the 256 cells and 16 sense
latches with `.ic`. ngspice holds an `.ic` node by clearing its row of the
matrix at every iteration of the operating point, and it looks up that row
for each of the 8800 equations, so an iteration took about 80 ms against
14 ms in the transient. In every deck we looked at, the plain Newton solve
gives up after 100 iterations, and gmin stepping then finds the operating
point. Copies of rw_checkerboard from the tt run above, stopped at 0.2 ns:

| initial conditions | options | iterations of the operating point | CPU |
| --- | --- | --- | --- |
| q and qb (before) | | 341 | 32.8 s |
| q and qb | noopiter | 240 | 24.8 s |
| q alone | | 332 | 20.4 s |
| q alone | noopiter (kept) | 231 | 16.2 s |
| q alone | source stepping, no gmin stepping | 190 | 14.2 s |
| `.nodeset` on q and qb | | 347 | 17.5 s, cells at 0.517 V |

noopiter only skips the 100 iterations that fail, and it left every figure
of rw, split and energy at both corners exactly as it was. With `.ic` on q
alone, each cell's and latch's own gate drives qb, and the operating point
moves by less than a microvolt. Source stepping was not kept, since it takes
another path to the operating point than the gmin stepping these decks have
always used, and nodesets leave the cells metastable. With q alone, the first
read of rw_inverse at ss_cold came out 9.7 ps faster (3.7375 to 3.7278 ns)
while every other rw read moved by 0.2 ps at most. A copy of rw_inverse at
ss_cold stopped at 186 ns gave 3.7375 ns with both nodes set and noopiter, and
3.7278 ns with q alone, so rw_inverse keeps both nodes (BOTH_NODES in
glowread/stimulus.py).

### Not kept

A maximum step of 1 ns in the rw decks, on copies at ss_cold stopped at 186
ns, moved the first read after the writes by 8.2 ps in rw_checkerboard and
1.6 ps in rw_inverse, for 2.8 % fewer iterations.

### Estimate for CI

We took the saving of each bench at tt and multiplied it by the runs that
`signoff run` makes of it. For standby the saving is that of the ff_hot run,
and for rw that of the operating point copies above (8.0 s a half for
noopiter and 8.6 s more for q alone in rw_checkerboard), since whole rw runs
differ by more than that with the load of the machine.

| bench | saving a run | runs in CI | CI saving |
| --- | --- | --- | --- |
| bias | 32.5 s | 10 (5 corners and 5 with the planted fault) | 5.4 min |
| timer | 8.1 s | 35 (nominal at 5 corners, 30 samples at tt) | 4.7 min |
| offset | 253.1 s | 30 samples at tt | 4.2 min |
| split | 25.9 s | 5 | 2.2 min |
| standby | 128.5 s | ff_hot | 2.1 min |
| rw | 24.6 s | 5 | 2.1 min |
| core read | 12.0 s | 3 | 0.6 min |
| energy | 25.9 s | tt | 0.4 min |
| total | | | 21.7 min |

The timer took 572 CPU-seconds for its nominal run and 30 samples at tt, far
more than the 143 s of the estimate at commit abd09ce, so it had been about
11 CPU-minutes of CI. With the rw saving measured on whole runs (51.9 s at tt)
instead, the total would be 24.0 minutes.

## CI time with the NAND latch

The NAND latch (note on the NAND latch) takes six devices out of each of the
16 sense amplifiers, about 90 of the whole circuit's transistors. The CI runs
of commits 1d541f2 and 31b975d, the same design and the same rows, took 27.5
and 25.7 minutes of wall time and 147.0 and 142.3 CPU-minutes on 8 cores,
with other simulations sharing the machine in both. The CI runs of commits
797c464 and 6a3811e, the NOR latch, took 149.8 and 165.5 CPU-minutes, so
the count varies by about a tenth from run to run. With the cuts of the
section above, the CI run of commit a60bb4c, alone on the machine, took 16.5
minutes and 122.2 CPU-minutes. Against the CI run of commit 31b975d its
bias leads moved by at most 1.5 ps (ff_hot), one offset sample by a
bisection step (sigma 8.468 to 8.486 mV), the read energy from 4.7141 to
4.7154 pJ and the standby current from 8.3498 to 8.3492 uA; every other row
kept its figure.
