* StrongARM sense amplifier with NAND SR latch and output driver
.subckt sense_amp BL BLB SAE DOUT VDD VSS

* tail. Wider than the offset would like, because the access time at ss,
* 1.08 V, 125 C with slow passives needs it: 2u against 1.3u takes about
* 60 ps off SAE to DOUT there and adds about a tenth to the offset sigma.
xtail cs SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* input pair, 1.61 um2 each for the offset budget, one instance a side so each
* draws its own mismatch. The bitlines sit near VDD, so the pair is in triode
* once the cross NMOS conduct. Wide and at minimum length keeps its share of the
* decision against the cross NMOS: at the same area 4u/0.4u and 8u/0.2u gave a
* larger offset. Its channel charge, drawn from VDD on every reset, is the
* largest part of the amplifier's energy. Four fingers put the small inner
* diffusions on SL and SR.
xinl sl BL cs VSS sg13_lv_nmos w=12.4u l=0.13u ng=4
xinr sr BLB cs VSS sg13_lv_nmos w=12.4u l=0.13u ng=4

* cross-coupled pair. A threshold error on an NMOS reaches the input at about
* 0.8 of its size, so these set most of the offset. At 1.5u the 30-sample
* sigma read 6.0 to 9.2 mV as other parts of the netlist changed the draws,
* too close to the 10 mV row. Their gates are the largest load on outl and outr.
xnl outl outr sl VSS sg13_lv_nmos w=2u l=0.3u ng=2
xnr outr outl sr VSS sg13_lv_nmos w=2u l=0.3u ng=2

* The cross PMOS restore the winning output, which dips during the decision
* and gates the stack that pulls qb down, so DOUT's rising edge waits on them.
xpl outl outr VDD VDD sg13_lv_pmos w=0.6u l=0.15u ng=1
xpr outr outl VDD VDD sg13_lv_pmos w=0.6u l=0.15u ng=1

* outputs reset while SAE is low
xrstl outl SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xrstr outr SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* SL and SR equalized while SAE is low. A write leaves the node under its low
* bitline floating, and the precharge then lifts it far above the other, so
* without this the next read leans toward the written data. Resets of SL and
* SR to VDD would do the same for about 13 fJ more a read in each amplifier,
* since the cross NMOS only pull them to a threshold below VDD, and more with
* the wire that they need in the drawing. The equalizer also takes out
* the difference that the cross NMOS thresholds leave between reads.
xeqs sl SAE sr VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* NAND SR latch straight on outl and outr: outl falling (BL above BLB) sets q.
* The input devices sit at the foot of each stack, so that the load on outl
* and outr is the same whatever the latch holds. DOUT rises three stages after
* outl falls, so the input PMOS and the stacks are sized for that edge at ss,
* 1.08 V, 125 C with slow passives, the slowest point of the range.
xsn1 sq outl VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xsn2 q qb sq VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xsp1 q outl VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
xsp2 q qb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xrn1 rq outr VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xrn2 qb q rq VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xrp1 qb outr VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
xrp2 qb q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* output driver, for an output pin: a gate load and 10 to 15 fF of wire
xoutn DOUT qb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xoutp DOUT qb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

.ends sense_amp
