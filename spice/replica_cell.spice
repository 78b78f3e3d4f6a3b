* replica read cell
.subckt replica_cell RBL RWL VDD VSS

* the bitcell's six devices, QB tied high so the cell always reads 0 onto RBL
xaccess RBL RWL q VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xaccessb VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=0.9u ng=1
xdown q VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xdownb VDD q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xup q VDD VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
xupb VDD q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1

.ends replica_cell
