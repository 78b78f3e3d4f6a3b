Design review
=============

The plan went through one design review before any circuit was drawn (findings
R1 to R12), and a second reading of the plan added one case (S1). This table
records how the circuit answers each of them and which run covers it. A run
that does not exist yet is marked as not run. Every figure here
comes from the CI run (``.ci/run`` on a clean clone of commit c9f07db,
schematic, all five corners, 2026-12-25); unmet rows are listed in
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
     - BIASEN is a NOR of the first clock stage with the slow enables, so it
       rises two gates ahead of WLEN, and WLEN comes from a clock delayed by
       four inverters. RST parks RBL at VDD and the NMOS mirror gate at VSS.
       Lead of the settled mirror gate over RWL at tt is 81.5 ps, equal within
       5 ps after idle times of 0, 10 and 30 ns, and 41 to 144.5 ps over the
       corners.
     - bias bench, bias_startup row at every corner; split bench
   * - R2
     - Equal ramps cross at mid-rail, where the comparator has no gate drive
       at 1.08 V and -40 C.
     - serious
     - Ramp capacitors of about 16 and 41 fF (parasitics included) with equal
       ramp currents make the ramps cross at 0.83 V at tt, and the comparator
       uses an NMOS pair at that end.
     - bias bench prints the crossing voltage per read; the timer block run at
       sf_cold and ss_cold is not run yet (crossings key in signoff/pending)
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
       each corner by the bias bench (1.82 at tt with two ramp units). The
       model that carries k into the split is not built yet.
     - bias bench (k_ratio); model bench not run yet (model key in
       signoff/pending)
   * - R5
     - The split was budgeted at DONE, not at the SAE crossing.
     - serious
     - The split bench takes column 15's split at its SAE crossing and prints
       the wordline-to-SAE time of each read: 139.3 to 139.6 mV and 654 to
       656 ps at tt, 127.5 to 144.2 mV over the corners.
     - split bench, split_min and split_max at every corner
   * - R6
     - The offset budget counted threshold mismatch only.
     - minor
     - Input devices of 12u/0.15u (1.8 um2) in two fingers, each its own
       instance, and cross-coupled devices sized from a sensitivity run. The
       30-sample mismatch run gives a sigma of 7.07 mV at tt, inside the
       10 mV row and above the 6 mV stretch row.
     - offset bench, 30 samples at tt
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
     - Every top-level bench starts with CLK low and STBY high, with .ic on
       each cell and each sense-amplifier latch opposite to the first data it
       will see.
     - rw, split, energy and standby benches
   * - R9
     - The weakest cell is never combined with the largest offset.
     - serious
     - The model that combines sigma_split and sigma_os per corner is not
       built yet.
     - model bench, not run yet (model key in signoff/pending)
   * - R10
     - A planted mirror fault is caught by no row.
     - serious
     - The planted faults are not written yet. The circuit fault that moves a
       model figure will be one that fails a split row, as the plan says.
     - not run yet (faults key in signoff/pending)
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
     - The crossings are listed in the plan and on the pending list.
     - not run yet (crossings key in signoff/pending)
   * - S1
     - A ramp capacitance of about 2 fF is smaller than its own node's
       parasitics, so the drawn timer would run late.
     - serious
     - Each bitline carries a 6u by 6u MIM capacitor (C_BL near 80 fF), each
       ramp has two mirror units, and the ramp capacitors are 2.6u and 4.9u
       squares. The bias bench measures the charge that each ramp's sources
       deliver over its swing: 15.6 and 40.5 fF at tt. Two rows of our own
       configuration (ramp_up_cap at least 8 fF, ramp_dn_cap at least 24 fF)
       keep the case.
     - bias bench, ramp_up_cap and ramp_dn_cap at every corner
