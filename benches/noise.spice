eqtia noise bench: the input-referred integrated noise of the fast range, dark
* Whole analog front end on transistors, EQ code 4, photodiode as its 300 fF.
* in_fast_ua = output noise (V rms, 1 kHz to 10 GHz) / |Z(100 MHz)|.
* The contribution list (one integrated figure per device) is written to
* noise_contrib.txt; the post script (eqtia.noiseshare) sums it by block and
* prints each block's share in uA rms. An estimate from .noise: ngspice has no
* periodic noise analysis, and the comparator is idle here.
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
ac lin 1 100e6 100e6
let zmag = mag(v(outp) - v(outn))
let z100_ohm = zmag
echo z100_ohm = $&z100_ohm
noise v(outp,outn) ilight dec 20 1k 10G 1
setplot noise2
let vn_out_uv = onoise_total * 1e6
echo vn_out_uv = $&vn_out_uv
let in_fast_ua = onoise_total / ac1.z100_ohm * 1e6
echo in_fast_ua = $&in_fast_ua
print all > noise_contrib.txt
echo z100_ohm = $&ac1.z100_ohm > noise_gain.txt
.endc
.end
