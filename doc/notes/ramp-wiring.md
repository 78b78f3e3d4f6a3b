# Ramp wiring in the drawn timer

The split and the access time both wait for the ramps to cross, and the
rising ramp's node weighs most in that time. Its schematic capacitance is
held at 8 fF or more by the ramp_up_cap row, so only the drawn wire can go.
With C_up and C_dn the two ramp nodes, the crossing time goes as
C_up C_dn / (C_up + C_dn), and with about 14 and 34 fF a femtofarad on the
rising ramp counts about five times as much as one on the falling ramp.

| step | up wire | ramp, tt | ramp, ss 1.08 V 125 C | t_w, tt | t_w, ss 1.08 V 125 C |
| --- | --- | --- | --- | --- | --- |
| ramp capacitors on a channel of their own above the NMOS row (commit 46d30c4) | | 708.0 ps | 1336.1 ps | 1116.5 ps | 1990.6 ps |
| capacitor pins in the NMOS row's channel, each on its ramp's spine (commit 26dca67) | 5.63 fF | 670.3 ps | 1271.4 ps | 1077.9 ps | 1916.6 ps |
| rising ramp's source at the end of the PMOS mirror, next to the comparator (commit 4bc5048) | 4.44 fF | 616.0 ps | 1162.8 ps | 1019.3 ps | 1796.6 ps |

Ramp and t_w come from the model bench (`signoff sim signoff/glowread.toml
model --corner tt`, and the crossings configuration at ss_hot), extracted
core. The wire figures are the parasitic capacitance on the rising ramp's
node in the core's extraction (build/signoff/core after `signoff run
signoff/core.toml`). The first two rows were run with 9.2u bitline
capacitors, the last with the same and the NG kick not yet in.

Moving the rising ramp's source away from the centre of the PMOS mirror
leaves the diodes and the feed units on a common centroid, and the source is
a single unit either way.

Packing the falling ramp's tracks below the NMOS mirror gate's, so that the
two ramps no longer ran on neighbouring tracks, halved their coupling (0.81
to 0.42 fF) but moved the tt ramp from 670.3 to 672.5 ps, so it was not
kept.

## The rising ramp's capacitor at ff_hot

The shorter wiring and the single-unit NMOS mirror left the rising ramp's
capacitance on the schematic timer at 7.97 fF at ff_hot, under the 8 fF
ramp_up_cap row (`signoff run signoff/glowread.toml`, commit e90a83b). The
capacitor went from 1.2u to 1.3u on a side, drawn on the rising ramp's spine
as before, and the row reads 8.37 fF at ff_hot (CI run of commit 797c464).
