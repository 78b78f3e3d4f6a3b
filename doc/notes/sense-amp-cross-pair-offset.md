# Sense-amplifier offset set by the cross-coupled NMOS

With input devices of 3u/0.6u and a 2u tail, the mismatch run gave an offset
sigma of 15.6 mV. A sensitivity run (a 10 mV gate offset put on one device at a
time, no mismatch) showed why. The input pair collapsed its drain nodes to
near ground before the outputs had separated, so its devices went into triode
and the cross-coupled NMOS, which then set the current, decided on their own: a
10 mV shift on one cross NMOS moved the offset by 23 mV.

Fix: the input devices went to 12u/0.15u (the same 1.8 um2, a lower overdrive)
and the tail to 0.5u, so the input pair stays in saturation while the outputs
fall and its gain over the cross pair rises. The same 10 mV on a cross NMOS now
moves the offset by 12 mV, and the mismatch run gives about 7 mV.

Runs: `signoff sim signoff/glowread.toml offset --corner tt` (30 samples,
schematic), and a sensitivity run of the offset search with a 10 mV source in
series with one gate at a time, no mismatch, outside the repository. The
final design (input pair in two fingers, cross PMOS 1u/0.3u) gives 7.07 mV.
