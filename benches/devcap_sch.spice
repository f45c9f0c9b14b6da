* The devcap cell as a schematic netlist: the TIA inverter's transistors
* (xschem/tia.sch MN and MP, sizes as there), each on nets of its own, as
* layout/devcap.tcl draws them; bulk pins apart from the sources: BN is the
* p-substrate, BP is MP's n-well.
.subckt devcap DN GN SN BN DP GP SP BP
* MN: 96 um in 16 fingers of 6 um, l 0.13: the inverter's NMOS
XMN DN GN SN BN sg13_lv_nmos w=96e-6 l=0.13u ng=16 m=1
* MP: 192 um in 32 fingers of 6 um, l 0.13: the inverter's PMOS
XMP DP GP SP BP sg13_lv_pmos w=192e-6 l=0.13u ng=32 m=1
.ends
