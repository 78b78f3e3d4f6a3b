# Offset search deciding on DOUT within 1.9 ns

The first offset bench fired SAE at 2 ns, read DOUT at 3.9 ns, and called a
run that had not brought the StrongARM outputs 0.8 VDD apart a failure. Near
the offset, where the last bisection steps sit within a few tenths of a
millivolt of it, the latch takes longer than that to resolve, so samples
failed with both outputs already far apart (for example 1.01 V and 0.06 V).
DOUT was also the wrong thing to read: while neither output has crossed its
inverter's trip point, the SR latch holds its initial state, which biases the
decision towards that state.

Fix: the bench decides on which StrongARM output fell, reads it 3.9 ns after
SAE (SAE stays high until the falling clock edge in a read, about as long), and
calls a run unresolved only when the outputs are less than 0.1 VDD apart. The
search range is -40 to +41 mV, so no step lands on exactly zero, where a run
without mismatch has no answer. The bench had given no figure before the
change.

Runs: `signoff sim signoff/glowread.toml offset --corner tt`, 30 samples and
without mismatch, schematic.
