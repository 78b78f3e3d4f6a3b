Design review
=============

The design went through a review before any circuit was drawn (findings R1 to
R12, and case S1 on the ramp capacitance), through a second review of the
built schematic circuit (findings R13 to R18), and through a third review of
the circuit with its core drawn (findings R19 to R25). Findings R26 and R27
came up while those were mended, and R28 and R29 later, with their runs named
in the row. This table records how the circuit answers each
finding and which run covers it. A run that does not exist yet is marked as
not run. Rows R1 to R18 take their figures from the CI run of commit a5a41c9,
rows R19 to R27 from the CI run of commit a60bb4c (``make test``; extracted
core in the whole-circuit, bias and offset benches, schematic timer in the
timer bench, all five corners) and from ``make crossings`` on the same
design, unless a row says otherwise. Unmet rows are listed in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 36 20

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - The replica bias starts from rest at each read and settles after the
       bitlines have started to fall, adding split that depends on the idle
       time.
     - serious
     - BIASEN is a NOR of the first clock stage with the slow enables, pulled
       up by two 4 um PMOS, and WLEN comes from the clock delayed by eight
       inverters and an RC stage. RST parks RBL at VDD, and the NMOS mirror
       gate is held at VSS while BIASEN is low. The lead of the settled
       mirror gates over RWL, the smallest after idle times of 0, 10 and
       30 ns, is 158.7 ps at tt and 36.7 (ff_hot) to 386.7 (ss_cold) ps over the
       corners.
     - bias bench, bias_startup row at every corner; split bench
   * - R2
     - Equal ramps cross at mid-rail, where the comparator has no gate drive
       at 1.08 V and -40 C.
     - serious
     - The falling ramp's capacitor is the larger (4.6 um against 1.2 um
       square), so the ramps cross near 0.7 VDD (0.89 V at tt in the
       timer bench), and the comparator uses an NMOS pair at that end.
     - timer bench at every corner (cross_v); crossings run (timer bench at
       ss 1.08 V 125 C and the other crossings)
   * - R3
     - A comparator output left at "crossed" sets DONE at the next clock edge.
     - serious
     - RST (and STBY) pull the comparator output to "not crossed", and the
       DONE latch can only set while RWL is high.
     - rw bench (reads after reads and writes after reads); bias bench (three
       reads in a row)
   * - R4
     - The replica current is not a cell's read current, because RBL sits
       well below VDD.
     - serious
     - The ratio k of ramp current to one cell's read current is measured at
       each corner by the timer bench (0.95 at tt for the rising ramp). The
       model bench measures the ramps' source and sink currents on the
       extracted core at each corner and carries them into the model's
       split, which agrees with its own transistor read of column 15 within
       6.1 to 9.2 % over the five corners.
     - timer bench (k_ratio, k_sink_ratio); model bench, model_split at every
       corner
   * - R5
     - The split was budgeted at DONE, not at the SAE crossing.
     - serious
     - The split bench takes column 15's split at its SAE crossing and prints
       the wordline-to-SAE time of each read: 208.5 to 214.6 mV at tt, 193.3 (fs_hot)
       to 218.0 mV (ff_hot) over the corners.
     - split bench, split_min and split_max at every corner
   * - R6
     - The offset budget counted threshold mismatch only.
     - minor
     - Input devices of 11u/0.15u (1.65 um2) in four fingers, each side its
       own instance, and cross-coupled NMOS of 3u/0.5u. The 30-sample
       mismatch run on the extracted core, with the bitlines floating
       through the decision as in the column, gives a sigma of 5.68 mV
       at tt and a mean of 2.06 mV. The cross-coupled NMOS carry more of
       the offset than the input pair, and the drawn sense amplifier is
       mirror-symmetric, since the earlier drawing's lopsided wiring added
       a systematic offset of about -21 mV and widened the spread (the note
       on offset sources). Without
       resets on sl and sr, the offset could depend on the previous
       decision; the history bench fires twice 6 ns apart and finds a shift
       of 0.63 mV, one step of its search, between the two previous
       decisions (row offset_history, at most 2 mV).
     - offset bench, 30 samples at tt, extracted core; history bench at tt
   * - R7
     - Reads that change no output let a dead sense amplifier pass.
     - serious
     - The rw sequence starts from known cells and latches, reads row 0
       three times after standby with data opposite to the held DOUT, and the
       access measurement rejects a read with no edge to time.
     - rw bench; pytest cases in tests/test_rw.py
   * - R8
     - The DC operating point leaves cells and latches at mid-rail.
     - serious
     - Every top-level deck starts with CLK low and STBY high, with .ic on
       each cell and each sense-amplifier latch opposite to the first data it
       will see (column 15's latch under its extracted net names).
     - rw, split, energy and standby benches
   * - R9
     - The weakest cell is never combined with the largest offset.
     - serious
     - The model combines, at each point of supply and temperature of each
       process corner, the offset's sigma and mean from the tt run (carried
       through gm/I of the input pair), the timer's sigma, the access
       device's threshold sigma from the kit's mismatch coefficient and a
       noise estimate into a per-bit and per-frame failure probability. The
       worst frame figure is 10^-139.7, at sf, 1.32 V and 125 C.
     - model bench at every corner (p_frame_worst_log10)
   * - R10
     - A planted mirror fault is caught by no row.
     - serious
     - Three planted faults stand: WLEN taken from the undelayed clock
       (caught by bias_startup), the second half of the left input device
       drawn on BLB (caught by lvs of the core), and the rising ramp's
       capacitor drawn four times its area, which moves the model's split at
       tt from 225.4 to 272.7 mV and is caught by
       slice_split_max, the split of the model bench's transistor slice.
     - faults of both configurations
   * - R11
     - RWL is lighter than a real wordline and leads it.
     - minor
     - RWL is driven by a 17th wordline driver on WLEN with the same gates,
       enabled by the static level REN in place of the predecoded lines, and
       carries a row's 32 access gates and the same 10 fF of wire.
     - split bench (wordline-to-SAE time), bias bench
   * - R12
     - Crossings outside the five corners are not run.
     - serious
     - ``make crossings`` runs snm, timer, offset, bias and split once at
       ss 1.08 V 125 C, ff 1.32 V -40 C, ff 1.08 V 125 C, and ss and ff
       transistors with wiring at bcs and wcs, and writes
       crossings/results.md; rw runs at ss 1.08 V 125 C as well (R25). The
       run on commit 1d541f2 meets bias (lead at least 61.2 ps), split
       (98.07 to 133.86 mV on every column) and read_snm at all five
       crossings, and offset_sigma at four (7.70 to 9.21 mV). At ff 1.08 V
       125 C the offset sigma is 10.60 mV, over its 10 mV row (9.98 mV with
       the NOR latch on commit 5f74ccc; a 30-sample sigma is known to about
       13 %), and the timer sigma at ss 1.08 V 125 C, 41.05 ps, is over the
       30 ps of the project's row. Neither is mended. An earlier run on commit e800872
       had found the offset sigma over its row at ff 1.08 V 125 C
       (11.73 mV), before the offset bench's bitlines floated and the sense
       amplifier was drawn symmetric.
     - crossings run (the crossings keys in signoff/pending)
   * - S1
     - A ramp capacitance of about 2 fF is smaller than its own node's
       parasitics, so the drawn timer would run late.
     - serious
     - Each bitline carries a MIM capacitor, now 9u square (C_BL near
       165 fF, R21), and the ramp capacitors are 1.3 and 4.6 um squares. The
       timer bench measures the charge that each ramp's source delivers over
       its swing on the schematic timer: at least 8.37 and 27.78 fF over the
       corners in the CI run of commit 1d541f2, against the project's own
       rows of 8 and 24 fF. The drawn core adds about 4.4 fF of wiring to
       the rising ramp (note on the ramp wiring).
     - timer bench, ramp_up_cap and ramp_dn_cap at every corner
   * - R13
     - The timer's inner nets carry no wire load. With 4 fF on ng and on rbl
       the bias lead at ff_hot falls below zero.
     - serious
     - The schematic carried wire estimates on rbl, ng, up, dn, the
       comparator output and DONE until the core was drawn; the comparator
       tail is switched by RWL, off the NMOS mirror gate. With the extracted
       core the lead first fell to -162.7 ps at tt and -182.5 ps at ff_hot,
       since the drawn RBL carries about 17 fF. Fixes: mirror units on shared
       gates, replica pairs under the PMOS mirror, a sharp BIASEN edge and an
       RC stage in the WLEN delay (the note on the bias start-up with the
       drawn core).
     - bias bench at every corner with the extracted core
   * - R14
     - The mirror is 2:1, not the specification's 4:1.
     - serious
     - Four diode units and one source unit a ramp, so each ramp carries one
       cell current; the falling ramp's sink is fed through a 2:2 NMOS
       mirror from two feed units. k is 0.95 at tt. The bias is switched
       off by DONE, the event that closes the wordline, which is how we read
       the specification's "turns off once the wordline closes". The split's
       spread over the corners, max over min, is 1.13.
     - timer bench (k, ramp rows); split bench (split rows)
   * - R15
     - Timer mismatch is in no run.
     - moderate
     - Mirror units of 1u/0.16u (PMOS) and 0.4u/0.3u (NMOS). The timer
       bench's 30-sample mismatch run at tt gives a sigma of RWL to DONE of
       18.50 ps, kept as the project's row timer_sigma (at most
       30 ps). The model adds it to sigma_split.
     - timer bench, 30 samples at tt
   * - R16
     - The energy bench passes with dead sense amplifiers.
     - serious
     - The post script glowread/energy.py fails the bench unless all 16
       outputs flip to the right data on each of the four integrated reads.
     - energy bench; pytest cases in tests/test_energy.py
   * - R17
     - CI needs more than 160 CPU-minutes.
     - serious
     - Trapezoidal rule with steps of up to 200 ps in the top-level decks,
       rw as two decks run side by side, operating points that skip the
       plain Newton solve and set one node of each cell outside
       rw_inverse, offset decisions that end once the latch has turned and
       share one ngspice process a sample, the bias bench with steps of up
       to 20 ps, and timer runs from STBY's fall to DONE (the note on bench
       run time). The model bench and its planted fault add about 8
       CPU-minutes. The CI log's last line prints wall and CPU time:
       20.6 minutes and 146.2 CPU-minutes on 8 cores for commit a5a41c9,
       within the 35 minutes and 160 CPU-minutes allowed. With the wired
       columns, the window rows and the kick, commit 797c464 took 22.6
       minutes and 149.8 CPU-minutes and commit 6a3811e, the same work,
       23.2 minutes and 165.5 CPU-minutes, over the budget. The NAND latch
       (R27) took six devices out of each sense amplifier, and commit
       31b975d took 25.7 minutes and 142.3 CPU-minutes with other
       simulations sharing the machine. With the bench cuts after it,
       commit a60bb4c took 16.5 minutes and 122.2 CPU-minutes alone.
     - the CI log
   * - R18
     - The wordline stays open long after DONE.
     - minor
     - A wider DONE inverter, WLEN pull-down, wordline driver enable, DONE
       driver and DONE NAND. The split bench prints DONE to the wordline's
       close: 283.1 ps at tt, at most 442.5 (ss_cold) ps over the corners.
     - split bench at every corner
   * - R19
     - The split rows judge column 15 alone, and the schematic columns,
       which lacked the drawn column's bitline wiring, read 256.2 to
       264.3 mV at tt.
     - serious
     - The split bench saves all 32 bitlines, takes each column's split at
       its SAE crossing and prints the smallest and largest with the column
       and read of each. Each schematic bitline carries 17.1 fF, the C_BL
       difference between the extracted and the schematic core in the model
       bench (note on the split of every column). Every column reads 118.96
       to 121.43 mV at tt and 103.02 (ss_cold) to 126.02 mV (ff_hot) over
       the corners. Between the columns of one read the split differs by at
       most 1.25 mV at tt and 5.42 mV at ff_hot.
     - split bench at every corner, all 16 columns; crossings
   * - R20
     - The read energy misses its row: 4.148 pJ against 3.5 pJ.
     - serious
     - A leaner StrongARM (cross NMOS 2u/0.3u, cross PMOS 0.3u/0.15u, tail
       1.3u, input pair 12.4u/0.13u of the same area), SAE lowered by the
       clock (R24) and one NMOS feed unit took the read to 3.465 pJ with
       wire-free schematic columns. Once those columns carried the drawn
       amplifier's wiring (R26) the read took 5.000 pJ. A NAND latch straight
       on outl and outr (R27) and the cross-coupled NMOS drawn next to the
       axis brought it to 4.715 pJ, and the row stays open: with no wiring
       at all on the schematic columns the read would take about 3.4 pJ, and
       the input pair's channel charge, fixed by the offset budget's
       1.6 um2 a device, is its largest share (note on read energy). The
       offset sigma is 8.49 mV over 30 samples, mean -0.02 mV; the 6 mV
       stretch row is given up for the binding rows. The model bench's
       amplifier takes 144.6 fJ a read with its wiring.
     - energy bench at tt; offset bench; rw at ss_cold; model bench
   * - R21
     - The split sits near 210 mV, far above what the read needs, and the
       long wordline pulse costs time and charge.
     - serious
     - The ramp capacitors' pins now join the NMOS row's channel on the
       ramps' own spines, and the rising ramp's source sits at the end of
       the PMOS mirror, next to the comparator. That took t_w at tt from
       1116.5 to 1019.3 ps and at ss 1.08 V 125 C from 1990.6 to 1796.6 ps
       (note on the ramp wiring). The bitline capacitors went to 9u on a side (C_BL
       near 165 fF) to put the split near 120 mV at tt. The slice holds the
       design window in three rows of its own: at least 80 and at most 200 mV
       at every corner, and 105 to 135 mV at tt. Over all 16 columns, the
       five corners and the crossings the split runs from 98.07 mV (ss
       1.08 V 125 C) to 133.86 mV (ff 1.32 V -40 C), a spread of 1.37,
       printed in crossings/results.md.
     - split bench at every corner and crossing; model bench
       (slice_split_low, slice_split_high, slice_split_typical)
   * - R22
     - The timer bench released the ramps 350 ps after BIASEN, a bias state
       the circuit never has.
     - moderate
     - The timer bench runs the timer behind the control block and the row
       decoder, so RWL follows BIASEN as in the circuit. timer_sigma is
       20.35 ps at tt.
     - timer bench, timer_sigma at tt; crossings
   * - R23
     - RBL's park was released late, on the path that sets the bias lead.
     - moderate
     - RBL is parked by BIASEN, as NG is. The NMOS mirror gate then set the
       lead at every corner, and at ss 1.08 V 125 C the lead was -103.8 ps.
       A kick (an inverter on biasenb into a 1.6u MIM capacitor on NG)
       lifts NG once the park lets go, and the WLEN delay's resistor went
       from 44 to 40 um with the lead gained (note on the bias start-up
       when hot). The lead is 272.0 ps at tt and 106.0 (fs_hot) to 383.1 ps
       (ss_cold) over the corners.
     - bias bench at every corner and crossing; rw at ss_cold
   * - R24
     - SAE fell slowly, so the precharge and the resets fought the tails.
     - moderate
     - The SAE driver's first stage is a NAND of DONE and the buffered clock
       with a 2u PMOS on the clock, so SAE falls with the clock's fall
       rather than after DONE resets (note on read energy).
     - energy bench at tt
   * - R25
     - The access time was judged at the five corners only, and at ss
       1.08 V 125 C it was 4.015 to 4.108 ns.
     - serious
     - ``make crossings`` runs rw at ss 1.08 V 125 C with its own row
       access_time_ss_hot (at most 3.7 ns). The shorter ramp wiring and the
       WLEN delay bought back about 0.24 ns there; the drawn column's SAE
       wiring on every column (R26) cost about 0.18 ns again, and the run
       on commit 1d541f2 reads 3.910 ns there, within the specification's
       4 ns but over the project's 3.7 ns (listed in signoff/pending).
       ss_cold reads 3.75 ns against the 4 ns row.
     - rw at ss 1.08 V 125 C in the crossings run; rw at every corner
   * - R26
     - The fifteen schematic columns carried none of the wiring that the
       drawn column shows beyond the bitlines: 13.5 fF on each of outl and
       outr, 6.5 to 10.3 fF on the amplifier's other inner nets, and 13.4,
       5.9 and 5.4 fF on SAE, PREB and DOUT between the core's ports and the
       amplifier. Read energy and access time were judged on wire-free
       amplifiers.
     - serious
     - Each schematic column now takes the generated sense_amp_wired, the
       sense amplifier with the drawn amplifier's inner wiring, and the SAE,
       PREB and DOUT wires; the model bench's slice and the bias and timer
       benches lump the other columns' SAE and PREB with it. The read energy
       rose from 3.465 to 5.000 pJ. The drawing with the NAND latch (R27)
       puts 8.9 fF on outl and outr, 6.6 to 10.8 fF on the other inner nets
       and 12.25, 3.95 and 5.77 fF on SAE, PREB and DOUT, and the read takes
       4.715 pJ (note on read energy).
     - energy bench at tt; rw at every corner; model bench
   * - R27
     - The NAND latch that replaced the output inverters, the NOR latch and
       the four-device driver missed the access row at its first sizes:
       4.1506 ns at ss_cold, because DOUT rises three stages after outl
       falls and the losing output gates the stack that pulls qb down.
     - serious
     - NAND input PMOS of 1.2u, stacks of 1u and a 1u/2u driver on qb, with
       the tail at 1.3u and the SAE driver as before. ss_cold reads 3.75 ns
       (0.25 ns to spare, listed as access_margin in signoff/pending). The
       device that outl or outr gates sits at the foot of its stack, so the
       latch's state does not change the load on the StrongARM's outputs;
       the history bench's shift is 1.27 mV (note on the NAND latch).
     - rw at every corner; history bench at tt
   * - R28
     - A read right after a write of the opposite data read wrong on
       mismatch samples at ff_hot.
     - serious
     - SL and SR equalized while SAE is low (note on reads right after a write).
     - write_read bench, 8 samples at ff_hot; history bench
   * - R29
     - Access 4.0611 ns at ss 1.08 V 125 C with slow passives (rw, commit
       b73554d).
     - serious
     - Faster path from SAE to DOUT (note on the access time with slow
       passives).
     - rw at ss_hot_slow_wires in make crossings
