# Replica bias settling after RWL

BIASEN was first made as a NAND4 of the buffered clock, not STBY, not DONE and
not WE, followed by an inverter. The NMOS mirror gate then settled 3 ps after
RWL crossed VDD/2 at tt, a negative lead.

First fix: the slow-changing terms (STBY, DONE, WE) are combined ahead of the
clock edge, and BIASEN is a NOR of that result with the first clock stage, two
gate delays ahead of WLEN. The lead at tt became 55 ps.

The lead fell to -43 ps again when RWL was matched to the wordlines (it had
lagged them by two gates, see the note on the split) and the ramps and the
comparator tail gained mirror units on the NMOS mirror gate. Second fix: WLEN
now comes from the clock delayed by four small inverters, which the access
time can spare. The lead at tt went from -43 to 81.5 ps.

Run: `signoff sim signoff/glowread.toml bias --corner tt`, schematic, after
each step.
