eqtia offset_light bench: the calibration under mean light in one range, one sample
* The whole IP on transistors with its calibration logic (d_cosim); each run
* is one mismatch sample. The product calibrates under 10 uA of mean light in
* either range: the light node sits at 10 V (10 uA) from the operating point, so
* the photodiode's diffusion ladder starts at its mean-light state.
* high_gain: the range (0 fast, 1 high gain), a parameter that the rows sweep.
* CLK 50 MHz (through 100 ohm, 100 ps edges) from 10 ns. CAL low until 200 ns
* (the logic resets, IDAC at 100000), then high.
* vos_raw_mv: mean V(OUTP) - V(OUTN) over 150-200 ns, at the reset code.
* vos_cal_mv: the same over 530-580 ns, after DONE (due by 600 ns).
* done_ns: when DONE rose; cal_code: the code held (D5..D0); cal_half: the
* half bit (DH); code_margin: the code's distance from the nearer end of the
* range (0 or 63).
.param high_gain=0
.include "../spice/eqtia.spice"
.include "photodiode.spice"
.include "harness.spice"
vdd VDD 0 {vdd}
xpd PD 0 light photodiode
vlight light 0 10
vclk clks 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clks CLK 100
vcal cals 0 pwl(0 0 200n 0 200.1n {vdd})
rcal cals CAL 100
xhg  HG  logic_in level={high_gain}
xeq2 EQ2 logic_in level=1
xeq1 EQ1 logic_in level=0
xeq0 EQ0 logic_in level=0
xdut VDD 0 PD OUTP OUTN HG EQ2 EQ1 EQ0 CAL DONE CLK IBIAS eqtia

.control
save v(outp) v(outn) v(done) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5)
save v(xdut.dh)
tran 0.1n 580n 0 0.2n
let vd = v(outp) - v(outn)
meas tran vraw avg vd from=150n to=200n
meas tran vcal avg vd from=530n to=580n
let vos_raw_mv = vraw * 1e3
let vos_cal_mv = vcal * 1e3
echo vos_raw_mv = $&vos_raw_mv
echo vos_cal_mv = $&vos_cal_mv
meas tran tdone when v(done)=0.6 rise=1
let done_ns = tdone * 1e9
echo done_ns = $&done_ns
let code = 0
let k = 0
foreach node xdut.d0 xdut.d1 xdut.d2 xdut.d3 xdut.d4 xdut.d5
  meas tran bit find v($node) at=570n
  let code = code + (bit gt 0.6) * 2^k
  let k = k + 1
end
echo cal_code = $&code
meas tran hbit find v(xdut.dh) at=570n
let cal_half = hbit gt 0.6
echo cal_half = $&cal_half
let code_margin = code
if 63 - code < code
  let code_margin = 63 - code
end
echo code_margin = $&code_margin
.endc
.end
