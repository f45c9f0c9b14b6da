* The top level of eqtia, the two-range optical receiver front end, IHP SG13G2, 1.2 V.
* Top level, hand-written. Two levels:
*   eqtia_afe  the analog front end: bias, core (main TIA, replica TIA, CTLE),
*              post-amp, 6-bit IDAC with its half-unit bit (DH) and comparator,
*              with the range and trim pins entering through kit standard cells. FB and RFB are brought
*              out so that the stability bench can open each TIA loop.
*   eqtia      the IP: eqtia_afe with FB joined to PD and RFB to the replica
*              input, and the calibration logic (spice/sar.spice).
* Leaf cells (core, postamp, idac, comp, bias) are the xschem netlists that
* signoff supplies; kit cells (sg13g2_*) come from the kit.
* Wire loads between blocks are estimates for a 300 x 250 um core with the
* post-amp, IDAC and comparator beside it (kit cparasitic, follows the corner).

.include "sar.spice"

.subckt eqtia_afe PD FB RIN RFB OUTP OUTN HG EQ2 EQ1 EQ0 D0 D1 D2 D3 D4 D5 DH
+ DB0 DB1 DB2 DB3 DB4 DB5 DBH CCLK SWP Q IBIAS VDD VSS
* Range and trim: each pin through a kit buffer; HG also through an inverter
* for the transmission gate's other side. buf_2 drives the switch gates of one
* block (a few fF each) with edges well under 100 ps; hg_b and hgb_b also drive
* the IDAC's preset pair (8 um gates, about 10 fF each).
xbhg   hg_b  HG   VDD VSS sg13g2_buf_2
xihg   hgb_b hg_b VDD VSS sg13g2_inv_2
xbeq0  eq0_b EQ0  VDD VSS sg13g2_buf_2
xbeq1  eq1_b EQ1  VDD VSS sg13g2_buf_2
xbeq2  eq2_b EQ2  VDD VSS sg13g2_buf_2
* Bias: two constant-gm references; VBG feeds the CTLE and post-amp tails, VBN the
* comparator's tails, VBD the IDAC's unit sinks.
xbias  IBIAS vbn vbd vbg VDD VSS bias
* Core: main TIA on PD, replica TIA on its 300 fF dummy, CTLE between them.
xcore  PD FB RIN RFB vep ven hg_b hgb_b eq0_b eq1_b eq2_b vbg VDD VSS core
* Post-amp, loaded by the IDAC, the comparator and the pins (100 fF each from
* the bench).
xpa    vep ven OUTP OUTN vbg VDD VSS postamp
* IDAC: the range (hg_b, hgb_b) steers its preset onto OUTP in high gain and
* into VDD in the fast range.
xdac   D0 D1 D2 D3 D4 D5 DH DB0 DB1 DB2 DB3 DB4 DB5 DBH hg_b hgb_b OUTP OUTN vbd VDD VSS
+      idac
xcmp   OUTP OUTN CCLK SWP Q vbn VDD VSS comp
* Estimated wire loads: CTLE to post-amp 60 um, post-amp to IDAC and comparator
* 80 um, bias lines 300 um, VBG 200 um (about 0.1 fF/um on Metal3 to Metal4).
xwvep  vep  VSS cparasitic C=6f
xwven  ven  VSS cparasitic C=6f
xwop   OUTP VSS cparasitic C=8f
xwon   OUTN VSS cparasitic C=8f
xwvbn  vbn  VSS cparasitic C=30f
xwvbd  vbd  VSS cparasitic C=10f
xwvbg  vbg  VSS cparasitic C=20f
.ends eqtia_afe

.subckt eqtia VDD VSS PD OUTP OUTN HG EQ2 EQ1 EQ0 CAL DONE CLK IBIAS
xafe   PD PD rin rin OUTP OUTN HG EQ2 EQ1 EQ0 d0 d1 d2 d3 d4 d5 dh
+      db0 db1 db2 db3 db4 db5 dbh cclk swp q IBIAS VDD VSS eqtia_afe
xsar   CLK CAL q d0 d1 d2 d3 d4 d5 dh db0 db1 db2 db3 db4 db5 dbh DONE swp cclk VDD VSS sarlogic
.ends eqtia
