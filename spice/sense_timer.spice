* replica-biased differential sense timer
.subckt sense_timer BIASEN RWL RST STBY DONE VDD VSS

* local reset, held by RST or STBY
xrnor1 resetb RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xrnor2 resetb STBY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xrnor3 rmid RST VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnor4 resetb STBY rmid VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* replica read path, four cells on RBL switched by BIASEN
xrep1 rbl BIASEN VDD VSS replica_cell
xrep2 rbl BIASEN VDD VSS replica_cell
xrep3 rbl BIASEN VDD VSS replica_cell
xrep4 rbl BIASEN VDD VSS replica_cell

* PMOS diode, four units for four cells. The rising ramp's source weighs most
* in the crossing time, so these units are larger than minimum for matching,
* but 1.2u/0.2u units loaded RBL until the bias lead at ff_hot fell to 9 ps.
* At 1u/0.16u it is 76 ps.
xdiode1 rbl rbl VDD VDD sg13_lv_pmos w=1u l=0.16u ng=1
xdiode2 rbl rbl VDD VDD sg13_lv_pmos w=1u l=0.16u ng=1
xdiode3 rbl rbl VDD VDD sg13_lv_pmos w=1u l=0.16u ng=1
xdiode4 rbl rbl VDD VDD sg13_lv_pmos w=1u l=0.16u ng=1

* RBL parked at VDD while BIASEN is low, so every read starts the same. The
* park lets go on the same edge that turns the replica cells on.
xrblrst rbl BIASEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* rising ramp source, one unit: the 4:1 mirror gives one cell current
xsrcup up rbl VDD VDD sg13_lv_pmos w=1u l=0.16u ng=1

* NMOS mirror feed, one unit into one diode unit, so the falling ramp's sink
* carries one cell current. A second pair drew about 37 fJ a read more, and
* the kick below makes up for the slower NG.
xfeed1 ng rbl VDD VDD sg13_lv_pmos w=1u l=0.16u ng=1
xndiode1 ng ng VSS VSS sg13_lv_nmos w=0.4u l=0.3u ng=1

* NG parked at VSS while BIASEN is low. Released by BIASEN itself rather than
* RST, which comes two gates later, so NG starts to rise with RBL.
xbiasinvn biasenb BIASEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xbiasinvp biasenb BIASEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xngrst ng biasenb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* NG kick. NG would rise from VSS on the feed current alone, the slowest
* step of the bias start-up at every corner. Once the park lets go, kick
* rises and puts about half of NG's settled voltage on it through the
* capacitor. The inverter trips low, so the park is off before kick rises.
* A larger step overshoots, and NG then settles slowly from above.
xkickn kick biasenb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xkickp kick biasenb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xckick ng kick cap_cmim w=1.6u l=1.6u

* falling ramp sink, one unit. The falling ramp sets about a quarter of the
* crossing time, so the NMOS units stay small to keep NG fast.
xsinkdn dn ng VSS VSS sg13_lv_nmos w=0.4u l=0.3u ng=1

* ramp release by RWL
* wide pull-down, because the rising ramp waits for rwlb to fall
xrwlinvn rwlb RWL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwlinvp rwlb RWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xuprst up rwlb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xdnrst dn RWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* Ramp capacitors. With the comparator's gates and the devices' junctions the
* schematic ramps hold at least 8 and 24 fF at every corner, and the drawn
* core's wiring adds about 4.4 fF to the rising one. At 1.2u the rising ramp
* held 7.97 fF at ff_hot, so it is 1.3u. The falling ramp is the larger, so
* the ramps cross near 0.7 VDD.
xcup up VSS cap_cmim w=1.3u l=1.3u
xcdn dn VSS cap_cmim w=4.6u l=4.6u

* comparator, NMOS pair at the top end of the ramps, 0.4 um2 each for matching
xina co up cs VSS sg13_lv_nmos w=2u l=0.2u ng=1
xinb db dn cs VSS sg13_lv_nmos w=2u l=0.2u ng=1
* Tail switched by RWL rather than mirrored from NG, so NG carries only the
* mirror and settles sooner. The comparator only needs to be fast. It is cut
* by hold as soon as DONE is set, rather than when RWL falls, to save its
* current for the wordline's close.
xtail cs RWL tail VSS sg13_lv_nmos w=1u l=0.3u ng=1
xtailoff tail hold VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xloadb db db VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
xloada co db VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1

* comparator output parked at "not crossed"
xcorst co resetb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* From the crossing to SAE the bitlines go on falling, so this path adds to
* both split and access time. The devices on the edges that lead to DONE
* rising are the wide ones.
xcinvn cmp co VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcinvp cmp co VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* DONE latch, armed only while RWL is high
xsetn1 setb cmp smid VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xsetn2 smid RWL VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xsetp1 setb cmp VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsetp2 setb RWL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

xdonen1 DONE setb dmid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xdonen2 dmid hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* DONE drives about 15 fF of drawn wire to the control block
xdonep1 DONE setb VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
xdonep2 DONE hold VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

xholdn1 hold DONE hmid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xholdn2 hmid resetb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xholdp1 hold DONE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xholdp2 hold resetb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

.ends sense_timer
