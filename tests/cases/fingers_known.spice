* Known answer for layout/fingers.py, written for the test: three fingers of
* one NMOS (the middle one turned round), a PMOS of another length on the same
* nets, two shorted dummies, a wire capacitor and an rppd that stay as they are.
.subckt blk A B G VDD VSS
X0 A G B VSS sg13_lv_nmos ad=1.14p pd=6.38u as=1.9p ps=10.38u w=6u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=1.14p pd=6.38u
+ as=0.76p ps=4.38u w=6u l=0.13u pre_layout=0
X3 A G B VDD sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.5u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=4u l=2u pre_layout=0
X5 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=5u as=2p ps=10u w=4u l=2u pre_layout=0
Cw0 A VSS 1.5e-15
X6 A B VSS rppd l=3.67u w=1u
.ends blk
