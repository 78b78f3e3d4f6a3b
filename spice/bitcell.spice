* 6T cell under logic rules
.subckt bitcell BL BLB WL VDD VSS

* access, long and narrow: 20 uA read current at tt, cell ratio near 14
xaccess BL WL q VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xaccessb BLB WL qb VSS sg13_lv_nmos w=0.15u l=0.9u ng=1

* pull-down
xdown q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xdownb qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* pull-up, long so the access device can overwrite it at sf and -40 C
xup q qb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
xupb qb q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1

.ends bitcell
