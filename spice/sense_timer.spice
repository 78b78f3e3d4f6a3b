* replica-biased differential sense timer
.subckt sense_timer BIASEN RWL RST STBY DONE VDD VSS

* local reset, held by RST or STBY
xrnor1 resetb RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xrnor2 resetb STBY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xrnor3 rmid RST VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnor4 resetb STBY rmid VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrinvn reset resetb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xrinvp reset resetb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* replica read path, four cells on RBL switched by BIASEN
xrep1 rbl BIASEN VDD VSS replica_cell
xrep2 rbl BIASEN VDD VSS replica_cell
xrep3 rbl BIASEN VDD VSS replica_cell
xrep4 rbl BIASEN VDD VSS replica_cell

* PMOS diode, four units for four cells; short units keep RBL light so the
* bias settles within the decoder delay
xdiode1 rbl rbl VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
xdiode2 rbl rbl VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
xdiode3 rbl rbl VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
xdiode4 rbl rbl VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1

* RBL parked at VDD between reads, so every read starts the same
xrblrst rbl resetb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* rising ramp source, two units for twice a cell's current, so the ramp
* capacitors are large against their own wiring and device parasitics
xsrcup1 up rbl VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
xsrcup2 up rbl VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1

* NMOS mirror feed, four units so NG settles during the decoder delay
xfeed1 ng rbl VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
xfeed2 ng rbl VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
xfeed3 ng rbl VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
xfeed4 ng rbl VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
xndiode1 ng ng VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xndiode2 ng ng VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xndiode3 ng ng VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xndiode4 ng ng VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* NG parked at VSS between reads
xngrst ng reset VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* falling ramp sink, two units
xsinkdn1 dn ng VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xsinkdn2 dn ng VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* ramp release by RWL
xrwlinvn rwlb RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xrwlinvp rwlb RWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xuprst up rwlb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xdnrst dn RWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* ramp capacitors, about 16 and 41 fF with their parasitics, so the ramps
* cross near 3/4 VDD
xcup up VSS cap_cmim w=2.6u l=2.6u
xcdn dn VSS cap_cmim w=4.9u l=4.9u

* comparator, NMOS pair at the top end of the ramps
xina co up cs VSS sg13_lv_nmos w=1u l=0.13u ng=1
xinb db dn cs VSS sg13_lv_nmos w=1u l=0.13u ng=1
* tail, six cell currents, to shorten the delay from the crossing to DONE
xtail1 cs ng VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xtail2 cs ng VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xtail3 cs ng VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xtail4 cs ng VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xtail5 cs ng VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xtail6 cs ng VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xloadb db db VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
xloada co db VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1

* comparator output parked at "not crossed"
xcorst co resetb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

xcinvn cmp co VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcinvp cmp co VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1

* DONE latch, armed only while RWL is high
xsetn1 setb cmp smid VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsetn2 smid RWL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsetp1 setb cmp VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsetp2 setb RWL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

xdonen1 DONE setb dmid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xdonen2 dmid hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xdonep1 DONE setb VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
xdonep2 DONE hold VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

xholdn1 hold DONE hmid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xholdn2 hmid resetb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xholdp1 hold DONE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xholdp2 hold resetb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

.ends sense_timer
