# Sense-amplifier offset from the SR latch load

The first sense amplifier fed its StrongARM outputs straight into a NAND SR
latch. A NAND input whose series partner is on presents its full channel
capacitance, and one whose partner is off presents much less, so the two
StrongARM outputs carried different loads depending on the data held. The
offset bench found a systematic offset of more than 40 mV with no mismatch at
all.

Fix: each StrongARM output now drives one small inverter of its own, with a low
trip point so that both stay low while the outputs fall together, and the
inverters set and reset a NOR latch. The offset without mismatch is now below
0.2 mV.

Run: `signoff sim signoff/glowread.toml offset --corner tt --samples 0`,
schematic, before and after the fix.
