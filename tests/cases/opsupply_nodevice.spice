* An RC extraction for eqtia/opsupply.py, written for the test, whose pieces of
* VDD and VSS hold no device's source or drain (only a bulk and a capacitor):
* the bench cannot find where the supply's current enters, and must fail.
.subckt core PD FB RIN RFB VEP VEN HG HGB EQ0 EQ1 EQ2 VBN VDD VSS
Rw0 VDD VDD__a 10
Rw1 VSS VSS__b 10
X0 n1 HG VDD n1 sg13_lv_pmos w=1u l=0.13u ng=1 ad=1p pd=1u as=1p ps=1u
X1 n1 HGB VSS VSS__b sg13_lv_nmos w=1u l=0.13u ng=1 ad=1p pd=1u as=1p ps=1u
Cw0 VDD__a VSS 1f
.ends core
