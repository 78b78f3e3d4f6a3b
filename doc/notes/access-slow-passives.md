# Access time at ss, 1.08 V, 125 C with slow passives

The slowest point of the specified range is slow transistors at 1.08 V and
125 C with res, cap and hbt at wcs, the passives that the project pairs with
slow transistors at ss_cold. The crossings run now has that point as
ss_hot_slow_wires, where rw runs and the specification's 4 ns access row is
judged. On commit b73554d, `signoff sim crossings/crossings.toml rw --corner
ss_hot_slow_wires` read every bit right but gave 4.0611 ns.

## Cause

The slow passives lengthen three parts of the read path at once: the WLEN
delay (a poly resistor and a MIM capacitor), the ramps' MIM capacitors and
the wire from SAE to DOUT. The WLEN delay cannot give back its share, since
the bias lead at ss 1.08 V 125 C with typical passives is only 61.2 ps
(crossings on commit 1d541f2), and the ramps set the split. What is left is
the path after SAE, and the slowest bit there is a rising DOUT, three stages
after outl falls: q rises through the NAND's input PMOS, qb falls through a
stack gated by q and by the winning output, which dips during the decision
and recovers through the 0.3u cross PMOS, and DOUT rises.

A copy of the split deck at ss_hot_slow_wires with the control, timer and
sense amplifier nodes saved (the cells that signoff wrote for the model bench
there, run with plain ngspice outside the repository) gave these times from
the rising clock edge for the read of row 0 with the SL and SR equalizer in:
RWL at 1286 ps, DONE at 2906 ps, SAE at 3145 ps, outl of column 0 falling
at 3564 ps, q at 3757 ps, qb at 3974 ps and DOUT0 at 4108 ps, so 0.54 ns of
the read lies in the latch and driver.

## Changes

Each step was screened on that deck, with the widths changed in both the
schematic columns and the extracted core, then on a deck of our own with one
wired schematic amplifier (bitlines through 2 um rppd, SAE from an
sg13g2_buf_4) for its energy a read with 100 mV of input at tt and the offset
sigma of 30 mismatch samples at tt.

| change | slowest DOUT, split deck | amplifier energy at tt | offset sigma, wired schematic |
| --- | --- | --- | --- |
| none (equalizer in) | 4108 ps | 158.3 fJ | 7.97 mV |
| tail 1.3u to 2u | 4024 ps | 160.9 fJ | 8.82 mV |
| tail 2.6u and NAND input PMOS 1.6u | 3980 ps | | 9.39 mV (tail alone) |
| the same, stacks 1.5u | 3923 ps | | |
| the same, cross PMOS 0.6u | 3906 ps | | |
| tail 2u, input PMOS 1.6u, stacks 1.5u, cross PMOS 0.6u | 3941 ps | | |
| tail 2u, input PMOS 1.6u, cross PMOS 0.9u | 3982 ps | 165.1 fJ | 9.06 mV |

The tail sets most of the offset's rise and the stacks most of the energy's.
The four changes with a 2.6u tail, drawn and extracted, read 3.9132 ns in rw
at ss_hot_slow_wires but took the offset sigma from 6.40 to 8.82 mV
(`signoff sim signoff/glowread.toml offset --corner tt --samples 30`) and the
read to 5.198 pJ, over a tenth above the 4.715 pJ that the read energy row
records as missed, so that set was left out. A wider SAE
driver (16u to 24u, first stage 4u to 6u) brought SAE 17 ps later, since its
first stage then loads saeb more.

The design keeps the tail at 2u, the NAND input PMOS at 1.6u, the NAND
stacks at 1.5u and the cross PMOS at 0.6u.

## Result

`signoff sim crossings/crossings.toml rw --corner ss_hot_slow_wires` on this
design reads every bit right at 3.9518 ns. At tt, `signoff sim
signoff/glowread.toml BENCH --corner tt` gives a read energy of 5.148 pJ
against 4.935 pJ with the equalizer alone, an offset sigma of 8.15 mV over
30 samples against 6.40 mV, and a history shift of 1.90 mV, unchanged. The
read energy stays within a tenth of the 4.715 pJ that its row records as
missed, and the offset within the 8.49 mV that its stretch row records.

The CI run of commit f6cdbc7 gives the same read energy, offset and history
shift, and `make crossings` on that commit the same 3.9518 ns.
