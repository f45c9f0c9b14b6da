* Known answer for eqtia/opsupply.py, written for the test: the core as Magic's
* RC extraction writes it, cut down. The pin VDD feeds the piece VDD__a through
* 10 ohm and VDD__b beyond it through 15 ohm; the pin VSS takes VSS__c through
* 5 ohm. With opsupply_afe.spice's stand-in devices (a PMOS draws w x 1 mA/um
* from its source into its drain, an NMOS from its drain into its source):
*   X0 1 mA out of VDD__a, X1 2 mA out of VDD__b, X2 3 mA into VSS__c;
*   VDD__a: 3 mA x 10 = 30 mV below VDD; VDD__b: 30 + 2 mA x 15 = 60 mV below;
*   VSS__c: 3 mA x 5 = 15 mV above VSS.
* VSS__d is a piece only under a bulk and VDD__e only under a wire capacitor:
* neither is a device's source or drain.
.subckt core PD FB RIN RFB VEP VEN HG HGB EQ0 EQ1 EQ2 VBN VDD VSS
Rw0 VDD VDD__a 10
Rw1 VDD__a VDD__b 15
Rw2 VSS__c VSS 5
Rw3 VSS VSS__d 2
Rw4 VDD VDD__e 2
X0 n1 HG VDD__a VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=1p pd=1u as=1p ps=1u
X1 n1 HG
+ VDD__b VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=1p pd=1u as=1p ps=1u
X2 n1 HGB VSS__c VSS__d sg13_lv_nmos w=3u l=0.13u ng=1 ad=1p pd=1u as=1p ps=1u
Cw0 VDD__e VSS 1f
Rn1 n1 VSS 1e9
.ends core
