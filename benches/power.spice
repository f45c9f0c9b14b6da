eqtia power: start-up from a supply ramp, and supply current, dark
* The whole IP on transistors with its calibration logic (d_cosim). VDD ramps
* from 0 to its corner value in 200 ns; IBIAS is on from the start; CLK (50
* MHz, through 100 ohm, 100 ps edges) starts at 300 ns; CAL stays low, so the
* logic holds its reset code 100000 and the comparator is clocked (its most
* active state). The photodiode is dark.
* settle_ns: from the end of the ramp to the last instant at which any watched
* node (bias lines VBN, VBD and VBG, CTLE outputs, OUTP, OUTN) lies more than 5 mV
* from its final value (its mean over the last 100 ns of a 2 us run).
* idd_ma: mean supply current over the last 200 ns, from this transient.
.include "../spice/eqtia.spice"
.include "photodiode.spice"
.include "harness.spice"
vdd VDD 0 pwl(0 0 200n {vdd})
xpd PD 0 light photodiode
vlight light 0 0
vclk clks 0 pulse(0 {vdd} 300n 100p 100p 9.9n 20n)
rclk clks CLK 100
xcal CAL logic_in level=0
xhg  HG  logic_in level=0
xeq2 EQ2 logic_in level=1
xeq1 EQ1 logic_in level=0
xeq0 EQ0 logic_in level=0
xdut VDD 0 PD OUTP OUTN HG EQ2 EQ1 EQ0 CAL DONE CLK IBIAS eqtia

.control
save v(xdut.xafe.vbn) v(xdut.xafe.vbd) v(xdut.xafe.vbg) v(xdut.xafe.vep) v(xdut.xafe.ven) v(outp) v(outn) i(vdd)
tran 0.1n 2u 0 0.5n
meas tran f_vbn avg v(xdut.xafe.vbn) from=1.9u to=2u
meas tran f_vbd avg v(xdut.xafe.vbd) from=1.9u to=2u
meas tran f_vbg avg v(xdut.xafe.vbg) from=1.9u to=2u
meas tran f_vep avg v(xdut.xafe.vep) from=1.9u to=2u
meas tran f_ven avg v(xdut.xafe.ven) from=1.9u to=2u
meas tran f_op avg v(outp) from=1.9u to=2u
meas tran f_on avg v(outn) from=1.9u to=2u
let off = (abs(v(xdut.xafe.vbn) - f_vbn) gt 5m) + (abs(v(xdut.xafe.vbd) - f_vbd) gt 5m)
let off = off + (abs(v(xdut.xafe.vbg) - f_vbg) gt 5m)
let off = off + (abs(v(xdut.xafe.vep) - f_vep) gt 5m) + (abs(v(xdut.xafe.ven) - f_ven) gt 5m)
let off = off + (abs(v(outp) - f_op) gt 5m) + (abs(v(outn) - f_on) gt 5m)
let tlast = vecmax((off gt 0) * time)
let settle_ns = (tlast - 200n) * 1e9
if settle_ns < 0
  let settle_ns = 0
end
echo settle_ns = $&settle_ns
meas tran iavg avg i(vdd) from=1.8u to=2u
let idd_ma = -iavg * 1e3
echo idd_ma = $&idd_ma
echo vbn_final_v = $&f_vbn
echo vout_cm_v = $&f_op
.endc
.end
