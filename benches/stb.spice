eqtia stb: TIA loop phase margins, main and replica, both ranges
* Whole analog front end on transistors, EQ code 4, photodiode as 300 fF.
* Each TIA loop is opened where core brings its feedback return out: FB to
* PD for the main TIA, RFB to RIN for the replica. Tian's two-injection
* method: a 0 V source in series (run 1, voltage injection) and a current
* into the input side (run 2, current injection); with
*   Tv = -V(return)/V(input) from run 1 and Ti = -I(vs)/(1 + I(vs)) from run 2,
*   T = (Tv Ti - 1)/(Tv + Ti + 2),
* which holds for a loop that is not unilateral. PM = 180 + phase(T) where
* |T| first falls through 1.
.include "../spice/eqtia.spice"
.include "harness.spice"
.include "afe_pins.spice"
.param hgv=0 eqc=4
.param mv=0 mi=0 rv=0 ri=0
vdd VDD 0 {vdd}
xdut PD FB rin rfb OUTP OUTN HG EQ2 EQ1 EQ0 d0 d1 d2 d3 d4 d5 dh
+ db0 db1 db2 db3 db4 db5 dbh cclk swp q IBIAS VDD 0 eqtia_afe
cpd PD 0 300f
vsm FB PD dc 0 ac {mv}
ism 0 PD dc 0 ac {mi}
vsr rfb rin dc 0 ac {rv}
isr 0 rin dc 0 ac {ri}

.control
* ---- main TIA, fast range ----
alterparam mv=1
reset
ac dec 40 1e5 100e9
let tv = -v(fb)/v(pd)
alterparam mv=0
alterparam mi=1
reset
ac dec 40 1e5 100e9
let ti = -i(vsm)/(1 + i(vsm))
let tdb = db((ac1.tv*ti - 1)/(ac1.tv + ti + 2))
let tph = 180/pi*cph((ac1.tv*ti - 1)/(ac1.tv + ti + 2))
meas ac fu_fast when tdb=0 fall=1
meas ac ph_fast find tph at=fu_fast
let pm_fast_deg = 180 + ph_fast
echo pm_fast_deg = $&pm_fast_deg
let t0 = tdb[0]
echo loop_fast_db = $&t0
* ---- main TIA, high-gain range ----
alterparam mi=0
alterparam hgv=1
alterparam mv=1
reset
ac dec 40 1e5 100e9
let tvh = -v(fb)/v(pd)
alterparam mv=0
alterparam mi=1
reset
ac dec 40 1e5 100e9
let tih = -i(vsm)/(1 + i(vsm))
let tdbh = db((ac3.tvh*tih - 1)/(ac3.tvh + tih + 2))
let tphh = 180/pi*cph((ac3.tvh*tih - 1)/(ac3.tvh + tih + 2))
meas ac fu_high when tdbh=0 fall=1
meas ac ph_high find tphh at=fu_high
let pm_high_deg = 180 + ph_high
echo pm_high_deg = $&pm_high_deg
let t0h = tdbh[0]
echo loop_high_db = $&t0h
* ---- replica TIA, high-gain range, then fast ----
alterparam mi=0
alterparam rv=1
reset
ac dec 40 1e5 100e9
let tvrh = -v(rfb)/v(rin)
alterparam rv=0
alterparam ri=1
reset
ac dec 40 1e5 100e9
let tirh = -i(vsr)/(1 + i(vsr))
let tdbrh = db((ac5.tvrh*tirh - 1)/(ac5.tvrh + tirh + 2))
let tphrh = 180/pi*cph((ac5.tvrh*tirh - 1)/(ac5.tvrh + tirh + 2))
meas ac fu_rep_high when tdbrh=0 fall=1
meas ac ph_rep_high find tphrh at=fu_rep_high
let pm_rep_high = 180 + ph_rep_high
alterparam ri=0
alterparam hgv=0
alterparam rv=1
reset
ac dec 40 1e5 100e9
let tvrf = -v(rfb)/v(rin)
alterparam rv=0
alterparam ri=1
reset
ac dec 40 1e5 100e9
let tirf = -i(vsr)/(1 + i(vsr))
let tdbrf = db((ac7.tvrf*tirf - 1)/(ac7.tvrf + tirf + 2))
let tphrf = 180/pi*cph((ac7.tvrf*tirf - 1)/(ac7.tvrf + tirf + 2))
meas ac fu_rep_fast when tdbrf=0 fall=1
meas ac ph_rep_fast find tphrf at=fu_rep_fast
let pm_rep_fast = 180 + ph_rep_fast
echo pm_replica_fast_deg = $&pm_rep_fast
let pm_rep_high = ac6.pm_rep_high
echo pm_replica_high_deg = $&pm_rep_high
let pm_replica_deg = pm_rep_fast
if pm_rep_high < pm_rep_fast
  let pm_replica_deg = pm_rep_high
end
echo pm_replica_deg = $&pm_replica_deg
.endc
.end
