* bitline precharge and equalizer
.subckt precharge BL BLB PREB VDD

* restores a bitline written to 0 (80 fF) well inside the 5 ns low phase, and
* no wider, since PREB carries 48 of these gates
xpull BL PREB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
xpullb BLB PREB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1

* equalizer
xeq BL PREB BLB VDD sg13_lv_pmos w=0.2u l=0.13u ng=1

.ends precharge
