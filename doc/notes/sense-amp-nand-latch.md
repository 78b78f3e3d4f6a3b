# NAND latch on the StrongARM outputs

The sense amplifier's output stage was two inverters on outl and outr, a NOR
latch behind them and a four-device output driver, 16 devices in all. It is
now a NAND SR latch driven straight from outl and outr, with one inverter on
qb for DOUT, 10 devices. Its nets (q, qb and the two stack nodes) replace
setl, resr, q, qb, qm, qbm and dp, so each schematic column carries less of
the drawn amplifier's wiring as well.

The first sense amplifier of this design also had a NAND latch, and lost it
because its loads on outl and outr depended on the data held (note on the
latch load). Here the device gated by outl or outr sits at the foot of its
NAND's stack, with its source on VSS. It sees the same channel whatever the
other device of the stack does, so the load does not follow the latch. The
history bench gives a shift of 1.27 mV after a previous 1 against a previous 0
(`signoff sim signoff/glowread.toml history --corner tt` on the working tree
of commit 9261388), inside the 2 mV of the offset_history row.

## Failure at the first sizes

With 0.6u devices in the NAND stacks, 0.6u input PMOS and a 0.8u/1.6u driver,
rw at ss_cold read 4.1506 ns, over the 4 ns access row
(`signoff sim signoff/glowread.toml rw --corner ss_cold`, extracted core, with
the tail at 1u and a smaller SAE driver that were tried at the same time).
DOUT rises three stages after outl falls (q rises, qb falls, DOUT rises), and
the losing output, still recovering, gates the stack that pulls qb down.

We screened sizes on copies of the energy deck at ss_cold (the deck that
`signoff sim signoff/glowread.toml energy --corner ss_cold` wrote on that
working tree, with the device widths changed in the schematic columns and in
the extracted core), run with plain ngspice outside the repository. The access
time is the last DOUT edge of the first read after the writes.

| change from the first sizes | access at ss_cold | read energy at ss_cold |
| --- | --- | --- |
| none | 4.144 ns | 3.589 pJ |
| tail 1.3u | 4.062 ns | 3.604 pJ |
| SAE driver as before (16u and 5u, first stage 4u and 2u) | 4.036 ns | 3.642 pJ |
| NAND input PMOS 1u, stacks 0.8u | 4.000 ns | 3.634 pJ |
| all three | 3.801 ns | 3.708 pJ |
| all three with input PMOS 1.2u, stacks 1u, driver 1u/2u | 3.741 ns | 3.759 pJ |
| the same with the wire on q and qb halved | 3.649 ns | 3.655 pJ |

Fix: the last sizes but one, which are in spice/sense_amp.spice with the tail
at 1.3u and the SAE driver as before. rw at ss_cold then reads 3.7627 ns
(same command, extracted core), against 3.74 ns with the NOR latch.

## Effect

| figure | NOR latch (CI run of commit 797c464) | NAND latch |
| --- | --- | --- |
| read energy at tt | 5.000 pJ | 4.7505 pJ |
| access at tt, energy bench waves | 2.45 ns | 2.4643 ns |
| rw access at ss_cold | 3.74 ns | 3.7627 ns |
| offset sigma, 30 samples at tt | 7.56 mV | 7.88 mV |
| sense amplifier's energy in the model slice | 158 fJ | 146.7 fJ |

The CI run of commit 1d541f2, with the drawing's last channel order, reads
4.714 pJ, 2.47 ns at tt, 3.75 ns at ss_cold and an offset sigma of 8.47 mV
(note on offset sources).

The NAND latch figures come from `signoff sim signoff/glowread.toml BENCH
--corner CORNER` (energy, rw, offset, model) on the working tree of commit
9261388, before the last change of its channel order, which moved the wires
by less than 0.7 fF.

The wire on q and qb (10.8 fF each) is now the largest of the latch. Halving it
would give about 90 ps at ss_cold (last row of the screen), which would pay for
a 1u tail, and that tail with the first NAND sizes gave an offset sigma of
5.68 mV (mean 2.82 mV, same command on that working tree). The channel router
of scripts/draw_core.py takes q and qb across the whole width twice, so that
needs a drawing of the latch by hand.
