glowread read static noise margin
* One half of the bitcell in read: its inverter, with the access device from the output
* to a bitline held at VDD and the wordline at VDD. The devices are the bitcell's, which
* tests/test_cells.py compares. The two halves are equal without mismatch, so one
* transfer curve and its mirror make the butterfly.
vdd vdd 0 {vdd}
vin in 0 0
xdown out in 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xup out in vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
xaccess vdd vdd out 0 sg13_lv_nmos w=0.15u l=0.9u ng=1
.dc vin 0 {vdd} 2m
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata snm.txt v(out)
.endc
.end
