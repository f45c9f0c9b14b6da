* Known answer for eqtia/opsupply.py, written for the test: the core of
* opsupply_rc.spice as a capacitance-only extraction writes it, each net one
* node: no pieces of VDD or VSS, no wire resistors.
.subckt core PD FB RIN RFB VEP VEN HG HGB EQ0 EQ1 EQ2 VBN VDD VSS
X0 n1 HG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=1p pd=1u as=1p ps=1u
X1 n1 HG VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=1p pd=1u as=1p ps=1u
X2 n1 HGB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1p pd=1u as=1p ps=1u
Cw0 VDD VSS 1f
Rn1 n1 VSS 1e9
.ends core
