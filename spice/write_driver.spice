* write driver
.subckt write_driver DIN WEN BL BLB VDD VSS

* data inverter
xinvn dinb DIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xinvp dinb DIN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1

* pull-down stacks: DIN = 0 pulls BL, DIN = 1 pulls BLB
xenable mid WEN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdata BL dinb mid VSS sg13_lv_nmos w=1u l=0.13u ng=1
xenableb midb WEN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdatab BLB DIN midb VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends write_driver
