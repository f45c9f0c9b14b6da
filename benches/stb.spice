eqtia stb bench: the loop phase margins of the main and replica TIAs in both ranges
* Whole analog front end on transistors, EQ code 4, photodiode as 300 fF.
* Each TIA loop is opened where core brings its feedback return out: FB to
* PD for the main TIA, RFB to RIN for the replica; a loop probe (loop_probe,
* below) sits in each opening. Tian's two-injection method: run 1 drives the
* probe's 0 V series source (voltage injection), run 2 its current into the
* input side (current injection); with
*   Tv = -V(return)/V(input) from run 1 and Ti = -I(vinj)/(1 + I(vinj)) from run 2,
*   T = (Tv Ti - 1)/(Tv + Ti + 2),
* which holds for a loop that is not unilateral. PM = 180 + phase(T) where
* |T| first falls through 1.
.include "../spice/eqtia.spice"
.include "harness.spice"
.include "afe_pins.spice"
.param high_gain=0 eq_code=4
* each probe's two injections, switched on one at a time by the runs below
.param main_voltage_injection=0 main_current_injection=0
.param replica_voltage_injection=0 replica_current_injection=0

* A loop opening with Tian's two injections: a 0 V source in series from the
* input side to the return (AC voltage_injection V) and an AC current of
* current_injection A into the input side. Both are 0 V / 0 A at DC, so the
* loop is closed at its operating point.
.subckt loop_probe input return voltage_injection=0 current_injection=0
vinj return input dc 0 ac {voltage_injection}
iinj 0 input dc 0 ac {current_injection}
.ends loop_probe

vdd VDD 0 {vdd}
xdut PD FB rin rfb OUTP OUTN HG EQ2 EQ1 EQ0 d0 d1 d2 d3 d4 d5 dh
+ db0 db1 db2 db3 db4 db5 dbh cclk swp q IBIAS VDD 0 eqtia_afe
cpd PD 0 300f
xmain PD FB loop_probe voltage_injection={main_voltage_injection}
+ current_injection={main_current_injection}
xreplica rin rfb loop_probe voltage_injection={replica_voltage_injection}
+ current_injection={replica_current_injection}

.control
* Each loop: run 1 (voltage injection) gives Tv, run 2 (current injection)
* gives Ti in its own plot; T combines run 1's Tv with run 2's Ti.
* ---- main TIA, fast range: runs 1 and 2 in plots ac1, ac2 ----
alterparam main_voltage_injection=1
reset
ac dec 40 1e5 100e9
let tv = -v(fb)/v(pd)
alterparam main_voltage_injection=0
alterparam main_current_injection=1
reset
ac dec 40 1e5 100e9
let ti = -i(v.xmain.vinj)/(1 + i(v.xmain.vinj))
let tdb = db((ac1.tv*ti - 1)/(ac1.tv + ti + 2))
let tph = 180/pi*cph((ac1.tv*ti - 1)/(ac1.tv + ti + 2))
meas ac fu_fast when tdb=0 fall=1
meas ac ph_fast find tph at=fu_fast
let pm_fast_deg = 180 + ph_fast
echo pm_fast_deg = $&pm_fast_deg
let t0 = tdb[0]
echo loop_fast_db = $&t0
alterparam main_current_injection=0
* ---- main TIA, high-gain range: ac3, ac4 ----
alterparam high_gain=1
alterparam main_voltage_injection=1
reset
ac dec 40 1e5 100e9
let tvh = -v(fb)/v(pd)
alterparam main_voltage_injection=0
alterparam main_current_injection=1
reset
ac dec 40 1e5 100e9
let tih = -i(v.xmain.vinj)/(1 + i(v.xmain.vinj))
let tdbh = db((ac3.tvh*tih - 1)/(ac3.tvh + tih + 2))
let tphh = 180/pi*cph((ac3.tvh*tih - 1)/(ac3.tvh + tih + 2))
meas ac fu_high when tdbh=0 fall=1
meas ac ph_high find tphh at=fu_high
let pm_high_deg = 180 + ph_high
echo pm_high_deg = $&pm_high_deg
let t0h = tdbh[0]
echo loop_high_db = $&t0h
alterparam main_current_injection=0
* ---- replica TIA, high-gain range: ac5, ac6 ----
alterparam replica_voltage_injection=1
reset
ac dec 40 1e5 100e9
let tvrh = -v(rfb)/v(rin)
alterparam replica_voltage_injection=0
alterparam replica_current_injection=1
reset
ac dec 40 1e5 100e9
let tirh = -i(v.xreplica.vinj)/(1 + i(v.xreplica.vinj))
let tdbrh = db((ac5.tvrh*tirh - 1)/(ac5.tvrh + tirh + 2))
let tphrh = 180/pi*cph((ac5.tvrh*tirh - 1)/(ac5.tvrh + tirh + 2))
meas ac fu_rep_high when tdbrh=0 fall=1
meas ac ph_rep_high find tphrh at=fu_rep_high
let pm_rep_high = 180 + ph_rep_high
alterparam replica_current_injection=0
* ---- replica TIA, fast range: ac7, ac8 ----
alterparam high_gain=0
alterparam replica_voltage_injection=1
reset
ac dec 40 1e5 100e9
let tvrf = -v(rfb)/v(rin)
alterparam replica_voltage_injection=0
alterparam replica_current_injection=1
reset
ac dec 40 1e5 100e9
let tirf = -i(v.xreplica.vinj)/(1 + i(v.xreplica.vinj))
let tdbrf = db((ac7.tvrf*tirf - 1)/(ac7.tvrf + tirf + 2))
let tphrf = 180/pi*cph((ac7.tvrf*tirf - 1)/(ac7.tvrf + tirf + 2))
meas ac fu_rep_fast when tdbrf=0 fall=1
meas ac ph_rep_fast find tphrf at=fu_rep_fast
let pm_rep_fast = 180 + ph_rep_fast
* ---- the replica's worse range ----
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
