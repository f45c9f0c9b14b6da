* Stand-in for eqtia/opsupply.py's known-answer test, written for the test:
* an eqtia_afe with the real one's pins, whose core (opsupply_rc.spice or
* opsupply_c.spice) is the one instance xcore, and devices that are ideal
* currents, so the answer is Ohm's law.
* OUTP: 1k from VDD, 1k to VSS: 0.6 V. OUTN: 1k from VDD, 1.1k to VSS: 0.628571 V.
* vos_mid_mv = -28.5714. Supply current: 3 mA through the core, 0.6 mA and
* 0.571429 mA through the dividers: idd_ma = 4.171429.
* IBIAS takes the harness's 100 uA into 5 kOhm (0.5 V, not from VDD). Every other
* pin reaches VSS through 1 MOhm (no current from VDD: the bench holds them
* at 0 V or at VDD through 100 ohm; those drivers' own sources are not VDD's).
.subckt eqtia_afe PD FB RIN RFB OUTP OUTN HG EQ2 EQ1 EQ0 D0 D1 D2 D3 D4 D5 DH
+ DB0 DB1 DB2 DB3 DB4 DB5 DBH CCLK SWP Q IBIAS VDD VSS
xcore PD FB RIN RFB vep ven HG hgb EQ0 EQ1 EQ2 vbn VDD VSS core
rp1 VDD OUTP 1k
rp2 OUTP VSS 1k
rn1 VDD OUTN 1k
rn2 OUTN VSS 1.1k
rpd PD VSS 1meg
rrin RIN VSS 1meg
rhgb hgb VSS 1meg
rvep vep VSS 1meg
rven ven VSS 1meg
rvbn vbn VSS 1meg
rib IBIAS VSS 5k
rq Q VSS 1meg
.ends eqtia_afe

* A PMOS: w x 1 mA/um from its source into its drain; an NMOS: from its drain
* into its source. Gate and bulk carry nothing.
.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1 ad=0 pd=0 as=0 ps=0
i1 s d {w*1e3}
rg g s 1e12
rb b s 1e12
.ends sg13_lv_pmos
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1 ad=0 pd=0 as=0 ps=0
i1 d s {w*1e3}
rg g s 1e12
rb b s 1e12
.ends sg13_lv_nmos
