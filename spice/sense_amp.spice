* StrongARM sense amplifier with NOR SR latch and output buffer
.subckt sense_amp BL BLB SAE DOUT VDD VSS

* tail. Wider than the input pair's share of the offset would like, because
* the drawn core's latch wiring needs the time at ss_cold.
xtail cs SAE VSS VSS sg13_lv_nmos w=1.3u l=0.13u ng=1

* input pair, 1.61 um2 each for the offset budget, one instance a side so each
* draws its own mismatch. The bitlines sit near VDD, so the pair is in triode
* once the cross NMOS conduct. Wide and at minimum length keeps its share of the
* decision against the cross NMOS: at the same area 4u/0.4u and 8u/0.2u gave a
* larger offset, and 12.4u/0.13u a smaller one than 11.6u/0.14u.
* Four fingers put the small inner diffusions on SL and SR.
xinl sl BL cs VSS sg13_lv_nmos w=12.4u l=0.13u ng=4
xinr sr BLB cs VSS sg13_lv_nmos w=12.4u l=0.13u ng=4

* cross-coupled pair. A threshold error on an NMOS reaches the input at about
* 0.8 of its size, so these set most of the offset. At 1.5u the 30-sample
* sigma read 6.0 to 9.2 mV as other parts of the netlist changed the draws,
* too close to the 10 mV row. Their gates are the largest load on outl and outr.
xnl outl outr sl VSS sg13_lv_nmos w=2u l=0.3u ng=2
xnr outr outl sr VSS sg13_lv_nmos w=2u l=0.3u ng=2
xpl outl outr VDD VDD sg13_lv_pmos w=0.3u l=0.15u ng=1
xpr outr outl VDD VDD sg13_lv_pmos w=0.3u l=0.15u ng=1

* Outputs reset while SAE is low. SL and SR have no reset devices: the cross
* NMOS pull them up to a threshold below VDD, which takes less charge a read
* and leaves the cross NMOS a smaller share of the offset than resets to VDD.
xrstl outl SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xrstr outr SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* output inverters, equal loads on outl and outr whatever the latch holds. The
* losing output dips to about 0.7 V at 60 mV of split, so the trip point can
* sit above mid-rail, and the PMOS drive the latch wiring of the drawn core.
xbufln setl outl VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xbuflp setl outl VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
xbufrn resr outr VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xbufrp resr outr VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1

* NOR SR latch: outl falling (BL above BLB) sets q. Only qb falling is on the
* read path; the latch otherwise just holds DOUT while SAE is low.
xqbn1 qb setl VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xqbn2 qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xqbp1 qbm setl VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xqbp2 qb q qbm VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xqn1 q resr VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xqn2 q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xqp1 qm resr VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xqp2 q qb qm VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* output driver, DOUT follows q, for an output pin: a gate load and 10 to 15 fF
* of wire. resr also drives DOUT low directly and cuts its pull-up, so a falling
* DOUT does not wait for the latch, and xoutn only holds DOUT low. resr swings
* on half the reads, so the stacked PMOS are only as wide as column 15's rising
* edge at ss_cold needs.
xoutn DOUT qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xoutn2 DOUT resr VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xoutp dp qb VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
xoutp2 DOUT resr dp VDD sg13_lv_pmos w=1.5u l=0.13u ng=1

.ends sense_amp
