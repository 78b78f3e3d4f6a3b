# Bias start-up with the drawn core

With the extracted core in place of the schematic one, the bias lead fell far
below zero. RBL of the drawn core carries about 18 fF of wiring (the schematic
estimate was 4 fF), and at the start of a read the replica current alone has
to pull it from VDD down past the diode's knee. BIASEN itself rose slowly
through its two 2 um series PMOS into about 40 fF of drawn wiring, and RBL
only began to fall some 250 ps after the clock edge at tt.

Each row is `signoff sim signoff/glowread.toml bias --corner C` on a copy of
the design with that step, extracted core.

| step | lead at tt | lead at ff_hot |
| --- | --- | --- |
| drawn core, WLEN delay of eight inverters | -162.7 ps | -182.5 ps |
| four more inverters of 0.2 um length | -7.6 ps | -62.2 ps |
| the same, 0.25 um length | | -13.3 ps |
| 0.2 um inverters and a 15 fF capacitor emptied between reads and switched onto RBL by BIASEN | -218.9 ps | -291.4 ps |
| the same with 11 fF | -90.9 ps | -234.9 ps |
| the same with 15 fF and BIASEN pulled up by two 4 um PMOS | 80.4 ps | -180.7 ps |
| no capacitor, BIASEN pulled up by two 4 um PMOS, 0.2 um inverters | 95.9 ps | 0.2 ps |
| BIASEN as above, an RC stage (rppd 0.5u/24u, MIM 3.6u square) in place of the 0.2 um inverters | 258.8 ps | 116.0 ps |

The switched capacitor did drop RBL at once, but it was switched by BIASEN
and so shared its charge late and slowly. RBL undershot its settled value by
about 20 mV at tt and 40 mV at ff_hot, the NMOS mirror gate overshot with it,
and both then crept back over a nanosecond, so the lead got worse. We took it
out.

The fast BIASEN edge is what moved the lead most. The last step keeps it and
replaces the slow inverters by an RC stage, because ff_hot needs the extra
delay most and ss_cold least. An inverter delay grows about twofold from
ff_hot to ss_cold, while the RC delay hardly moves (the RC run gave 529.1 ps
of lead at ss_cold). The resistor was then shortened to 18 um, since the 24 um
stage gave more lead than the design needs. With 18 um the lead at ff_hot is
67.8 ps (`signoff sim signoff/glowread.toml bias --corner ff_hot`).

## Park released by BIASEN and a shorter WLEN delay

RBL used to be parked by resetb, which rises one NOR gate after RST falls,
later than BIASEN. The four replica cells were then switched on against the
park for a moment, and the start of the bias depended on a race between two
branches of the clock. The park PMOS now takes BIASEN on its gate, so it lets
go on the very edge that turns the cells on. That alone took the lead at
ff_hot from 36.7 to 57.8 ps (`signoff sim signoff/glowread.toml bias --corner
ff_hot`).

The lead gained was spent on the WLEN delay. The figures below come from a
copy of the bias deck with the control nets and the timer's inner nodes saved,
run with ngspice on the extracted core of each step (outside the repository).

| step | lead at ff_hot | clock to WLEN, ff_hot | clock to WLEN, ss_cold |
| --- | --- | --- | --- |
| before (seven inverters and an RC stage, BIASEN pull-up 4u) | 37 ps | 539 ps | 1180 ps |
| RBL parked by BIASEN | 58 ps | 555 ps | |
| BIASEN pull-up 8u | 100 ps | 570 ps | |
| six inverters removed, resistor 36 um | 133 ps | 603 ps | 1235 ps |
| the RC stage's driver 1.2u/2.4u | 92 ps | 561 ps | 1131 ps |
| inverter after the RC stage 0.5u/3u | 46 ps | 517 ps | 1082 ps |
| RC stage fed from the first clock stage, resistor 40 um | 13 ps | 491 ps | 1005 ps |
| the same with 44 um, SAE driver enlarged (kept) | 45 ps | 522 ps | 1068 ps |

The 4u BIASEN pull-up gave a 190 ps edge at ff_hot into about 40 fF of drawn
wiring, and RBL did not start to fall before BIASEN was well up. At 8u the
bias starts about 40 ps sooner at every corner.

**The RC stage was not corner-free.** With the inverters removed, clock to
WLEN still slowed by a factor of 2.05 from ff_hot to ss_cold. The RC stage
itself slows by only 1.2 times, but the inverter after it switched 263 ps after
its input crossed VDD/2 at ss_cold, against 54 ps at ff_hot, because at 1.08 V
and -40 C its PMOS turns on only well below mid-rail and the input falls
slowly there. A wide PMOS (3u against 0.5u) moves its switching point up, and
the stage now switches before mid-rail at ff_hot. Feeding the RC stage from
the first clock stage saves two more gates. The ratio stays near two, because
the bias needs most of its time at ff_hot, where the gates are fastest, so
clock to WLEN is 1.07 ns at ss_cold against the 0.9 ns aimed for.

With the kept design, `signoff sim signoff/glowread.toml bias --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot` gives these leads.

| corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
| --- | --- | --- | --- | --- | --- |
| lead | 163.0 ps | 297.3 ps | 44.9 ps | 173.6 ps | 68.3 ps |

The NMOS mirror gate still settles last. It is parked at VSS and has to rise
by about 0.6 V on two cell currents once RBL has fallen, and it then creeps
by some 20 mV as RBL settles, so a faster mirror gate is what would shorten
the delay further.
