* A garbled extraction for eqtia/opsupply.py, written for the test: X1 has lost
* its gate and bulk, so its model stands where its source should.
.subckt core PD FB RIN RFB VEP VEN HG HGB EQ0 EQ1 EQ2 VBN VDD VSS
Rw0 VDD VDD__a 10
X0 n1 HG VDD__a VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=1p pd=1u as=1p ps=1u
X1 n1 VDD__a sg13_lv_pmos w=2u l=0.13u ng=1 ad=1p pd=1u as=1p ps=1u
.ends core
