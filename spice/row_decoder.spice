* row decoder with the replica wordline driver

* wordline driver: NAND3 and an inverter for 32 access gates and 10 fF of wire.
* The enable sits next to the output because it arrives last. The enable PMOS
* and the output NMOS are wide so the wordline closes soon after DONE. The
* enable NMOS is narrower than the rest of the stack because WLEN drives 17 of
* them, and the wordlines and RWL rise through the same gates whatever its size.
.subckt wordline_driver EN P1 P2 WL VDD VSS
xn1 db EN m1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xn2 m1 P1 m2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xn3 m2 P2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xp1 db EN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xp2 db P1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xp3 db P2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xin WL db VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xip WL db VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends wordline_driver

* predecoder gate: NAND2 and an inverter for four driver inputs
.subckt predecode_gate A B P VDD VSS
xn1 pb A m VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xn2 m B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xp1 pb A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xp2 pb B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xin P pb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xip P pb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends predecode_gate

.subckt row_decoder A0 A1 A2 A3 WLEN REN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VSS

* address inverters
xa0n a0b A0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xa0p a0b A0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xa1n a1b A1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xa1p a1b A1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xa2n a2b A2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xa2p a2b A2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xa3n a3b A3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xa3p a3b A3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* predecoder A1 A0
xpa0 a1b a0b pa0 VDD VSS predecode_gate
xpa1 a1b A0 pa1 VDD VSS predecode_gate
xpa2 A1 a0b pa2 VDD VSS predecode_gate
xpa3 A1 A0 pa3 VDD VSS predecode_gate

* predecoder A3 A2
xpb0 a3b a2b pb0 VDD VSS predecode_gate
xpb1 a3b A2 pb1 VDD VSS predecode_gate
xpb2 A3 a2b pb2 VDD VSS predecode_gate
xpb3 A3 A2 pb3 VDD VSS predecode_gate

* wordline drivers
xwl0 WLEN pa0 pb0 WL0 VDD VSS wordline_driver
xwl1 WLEN pa1 pb0 WL1 VDD VSS wordline_driver
xwl2 WLEN pa2 pb0 WL2 VDD VSS wordline_driver
xwl3 WLEN pa3 pb0 WL3 VDD VSS wordline_driver
xwl4 WLEN pa0 pb1 WL4 VDD VSS wordline_driver
xwl5 WLEN pa1 pb1 WL5 VDD VSS wordline_driver
xwl6 WLEN pa2 pb1 WL6 VDD VSS wordline_driver
xwl7 WLEN pa3 pb1 WL7 VDD VSS wordline_driver
xwl8 WLEN pa0 pb2 WL8 VDD VSS wordline_driver
xwl9 WLEN pa1 pb2 WL9 VDD VSS wordline_driver
xwl10 WLEN pa2 pb2 WL10 VDD VSS wordline_driver
xwl11 WLEN pa3 pb2 WL11 VDD VSS wordline_driver
xwl12 WLEN pa0 pb3 WL12 VDD VSS wordline_driver
xwl13 WLEN pa1 pb3 WL13 VDD VSS wordline_driver
xwl14 WLEN pa2 pb3 WL14 VDD VSS wordline_driver
xwl15 WLEN pa3 pb3 WL15 VDD VSS wordline_driver

* replica wordline: the same driver on WLEN, with REN in place of the predecoded lines
xrwl WLEN REN VDD RWL VDD VSS wordline_driver

* dummy row: 32 access gates, half with channel at VSS and half at VDD as the
* cells on a wordline hold them, without a read current
xdummy0l VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy0h VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy1l VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy1h VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy2l VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy2h VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy3l VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy3h VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy4l VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy4h VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy5l VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy5h VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy6l VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy6h VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy7l VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy7h VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy8l VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy8h VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy9l VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy9h VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy10l VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy10h VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy11l VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy11h VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy12l VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy12h VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy13l VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy13h VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy14l VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy14h VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy15l VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdummy15h VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=0.9u ng=1

* RWL wire, as a wordline's
xcrwl RWL VSS cparasitic c=10f

.ends row_decoder
