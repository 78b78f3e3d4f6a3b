* excerpt of an extracted core and a schematic sense timer, for the ramp meters
.subckt core BL BLB PREB SAE DOUT BIASEN RWL RST STBY DONE VDD VSS
X0 xtimer_rbl xtimer_rbl VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.16u pre_layout=0
X1 xtimer_dn xtimer_ng VSS VSS sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.3u pre_layout=0
X2 xtimer_ng xtimer_rbl VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.16u pre_layout=0
X3 VDD xtimer_rbl xtimer_up VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.16u pre_layout=0
X4 xtimer_ng xtimer_ng VSS VSS sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.3u pre_layout=0
X5 xtimer_up xtimer_rwlb VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X6 xtimer_dn VSS cap_cmim l=4.6u w=4.6u
X7 xsa_outl xsa_outr xsa_sl VSS sg13_lv_nmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.5u pre_layout=0
Cw0 xtimer_up VSS 2.5e-15
.ends core

* a device outside the core with the same terminals must be left alone
.subckt other A VDD VSS
X0 xtimer_up xtimer_rbl VDD VDD sg13_lv_pmos w=1u l=0.16u
X1 xtimer_dn xtimer_ng VSS VSS sg13_lv_nmos w=0.4u l=0.3u
.ends other
