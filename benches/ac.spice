eqtia ac bench: the differential transimpedance and bandwidth in both ranges
* Whole analog front end on transistors (bias, core, post-amp, IDAC at mid
* code, comparator idle), EQ code 4, the photodiode as its 300 fF junction
* capacitance, the photocurrent as an AC current out of PD (light pulls PD
* down). Z = (V(OUTP) - V(OUTN)) / I(light).
* Bandwidth: the reference is the largest |Z| at or below 100 MHz; bw is the
* first frequency, above that, where |Z| is 3 dB below it (a response already
* 3 dB down at 100 MHz reports a bandwidth below 100 MHz).
* |Z| in dBohm is written to ac_fast.txt and ac_high.txt for the datasheet's plot.
.include "../spice/eqtia.spice"
.include "harness.spice"
.include "afe_pins.spice"
.param high_gain=0 eq_code=4
vdd VDD 0 {vdd}
xdut PD PD rin rin OUTP OUTN HG EQ2 EQ1 EQ0 d0 d1 d2 d3 d4 d5 dh
+ db0 db1 db2 db3 db4 db5 dbh cclk swp q IBIAS VDD 0 eqtia_afe
cpd PD 0 300f
ilight PD 0 dc 0 ac 1

.control
ac dec 40 1k 20G
let zdb = db(v(outp) - v(outn))
meas ac zt_fast_dbohm find zdb at=100e6
meas ac zref_fast max zdb from=1e3 to=100e6
let zrel = zdb - zref_fast
meas ac bwf when zrel=-3 fall=1
let bw_fast_mhz = bwf / 1e6
echo bw_fast_mhz = $&bw_fast_mhz
set wr_singlescale
set wr_vecnames
wrdata ac_fast.txt zdb
alterparam high_gain=1
reset
ac dec 40 1k 20G
let zdbh = db(v(outp) - v(outn))
meas ac zt_high_dbohm find zdbh at=100e6
meas ac zref_high max zdbh from=1e3 to=100e6
let zrelh = zdbh - zref_high
meas ac bwh when zrelh=-3 fall=1
let bw_high_mhz = bwh / 1e6
echo bw_high_mhz = $&bw_high_mhz
wrdata ac_high.txt zdbh
.endc
.end
