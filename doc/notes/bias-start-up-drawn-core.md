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
