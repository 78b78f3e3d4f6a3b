# Split too large from the fixed part of the sense delay

The first whole-circuit split run gave 186 mV at tt with 785 ps from the
wordline to SAE. A timing run of the bias bench split that time into 44 ps of
RWL lagging the wordline, about 350 ps of ramp, 194 ps from the ramp crossing
to DONE and 130 ps from DONE to SAE. Only the ramp part tracks the cells, and
at fs_hot the fixed part grows with the gate delays, so the margin to 240 mV
was too small.

Fix: REN became a static level (not WE and not STBY) set up before the clock,
and the RWL driver takes WLEN as its enable with REN in place of the predecoded
lines, so RWL and the wordlines pass through the same gates. The SAE driver was
enlarged (1.5u/3u and 5u/10u), and the comparator tail went from four to six
mirror units. The split at tt is now 136 mV with 655 ps from the wordline to
SAE.

Runs: `signoff sim signoff/glowread.toml split --corner tt` and the bias bench
at tt with the timer's inner nodes saved (a copy of its deck, outside the
repository), schematic.
