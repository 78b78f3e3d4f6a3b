* StrongARM sense amplifier with NOR SR latch and output buffer
.subckt sense_amp BL BLB SAE DOUT VDD VSS

* tail, wide for a quick decision at ss_cold, where the latch's time after SAE
* is a large part of the access time (note on access time)
xtail cs SAE VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* input pair, 1.65 um2 each, just above the 1.6 um2 that the offset budget
* asks of it. Short and wide for a low overdrive and high gain over the cross
* pair, and one instance a side so each draws its own mismatch. Four fingers
* put the small inner diffusions on SL and SR and cut the source diffusion on
* the tail node, which swings on every read.
xinl sl BL cs VSS sg13_lv_nmos w=11u l=0.15u ng=4
xinr sr BLB cs VSS sg13_lv_nmos w=11u l=0.15u ng=4

* cross-coupled pair. A threshold error on an NMOS here reaches the input
* almost whole, so those are large, while the PMOS weigh far less. Four
* fingers on the NMOS shrink their source diffusion on SL and SR.
xnl outl outr sl VSS sg13_lv_nmos w=3u l=0.5u ng=4
xnr outr outl sr VSS sg13_lv_nmos w=3u l=0.5u ng=4
xpl outl outr VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1
xpr outr outl VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1

* Outputs reset while SAE is low. sl and sr have no reset devices: the
* cross-coupled NMOS pull them up to a threshold below VDD during the reset,
* which takes less charge a read.
xrstl outl SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xrstr outr SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* output inverters, equal loads on outl and outr whatever the latch holds; the
* low trip point keeps both low while the outputs pass mid-rail together, and
* the PMOS are wide for the read path
xbufln setl outl VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xbuflp setl outl VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xbufrn resr outr VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xbufrp resr outr VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1

* NOR SR latch: outl falling (BL above BLB) sets q. Only qb falling is on the
* read path; the latch otherwise just holds DOUT while SAE is low.
xqbn1 qb setl VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xqbn2 qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xqbp1 qbm setl VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xqbp2 qb q qbm VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xqn1 q resr VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xqn2 q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xqp1 qm resr VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xqp2 q qb qm VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* output driver, DOUT follows q, for an output pin: a gate load and 10 to 15 fF
* of wire. resr also drives DOUT low directly and cuts its pull-up, so a falling
* DOUT does not wait for the latch, and xoutn only holds DOUT low.
xoutn DOUT qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xoutn2 DOUT resr VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xoutp dp qb VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
xoutp2 DOUT resr dp VDD sg13_lv_pmos w=3u l=0.13u ng=2

.ends sense_amp
