eqtia power bench: the start-up, the logic's reset and the supply current, dark
* The whole IP on transistors with its calibration logic (d_cosim). VDD ramps
* from 0 to its corner value in 200 ns; IBIAS is on from the start; the
* photodiode is dark; CAL stays low throughout.
* Two phases, so that each figure times what it names:
*  0-1.2 us: no clock. The logic has not reset: its outputs are unknown and
*    the bridges hold them at VDD/2 (spice/sar.spice), a static state, so the
*    analog blocks start up on their own, with nothing stepping them.
*  from 1.2 us: CLK (50 MHz, through 100 ohm, 100 ps edges). With CAL low the
*    logic resets within six falling edges: IDAC code 100000, half bit 0, and
*    the comparator's clock stopped (the logic gates it off under reset), so
*    the comparator is never clocked in this run.
* settle_ns: from the end of the ramp to the last instant at which a
*   self-biased node lies more than 5 mV from its final value: the bias lines
*   VBN, VBD and VBG, the main and replica TIA outputs, the CTLE outputs (final:
*   their mean over 1.9-2.0 us, searched over the whole run), and OUTP, OUTN
*   (final: their mean over 1.1-1.2 us, searched up to 1.2 us, before the
*   logic's first step).
* logic_settle_ns: from CLK's start to the last instant at which OUTP or OUTN
*   lies more than 5 mV from its final value, or a DAC pin (D0-D5, DH) more than
*   a tenth of VDD from its final level (finals: means over 1.9-2.0 us): the
*   reset (CAL filter and synchroniser) and the IDAC's step to the reset code.
* idd_ma: mean supply current over 1.8-2.0 us, from this transient (reset
*   code, comparator idle).
.include "../spice/eqtia.spice"
.include "photodiode.spice"
.include "harness.spice"
vdd VDD 0 pwl(0 0 200n {vdd})
xpd PD 0 light photodiode
vlight light 0 0
vclk clks 0 pulse(0 {vdd} 1.2u 100p 100p 9.9n 20n)
rclk clks CLK 100
xcal CAL logic_in level=0
xhg  HG  logic_in level=0
xeq2 EQ2 logic_in level=1
xeq1 EQ1 logic_in level=0
xeq0 EQ0 logic_in level=0
xdut VDD 0 PD OUTP OUTN HG EQ2 EQ1 EQ0 CAL DONE CLK IBIAS eqtia

.control
save v(xdut.xafe.vbn) v(xdut.xafe.vbd) v(xdut.xafe.vbg) v(xdut.xafe.xcore.vt) v(xdut.xafe.xcore.vr)
save v(xdut.xafe.vep) v(xdut.xafe.ven) v(outp) v(outn) v(vdd) i(vdd)
save v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.dh)
tran 0.1n 2u 0 0.5n
* Each final value is set to 1e9 V before its measure, so a measure that
* failed marks its node as never settled.
* self-biased nodes that the DAC code does not move
let off = 0 * time
foreach node xdut.xafe.vbn xdut.xafe.vbd xdut.xafe.vbg xdut.xafe.xcore.vt xdut.xafe.xcore.vr xdut.xafe.vep xdut.xafe.ven
  let fin = 1e9
  meas tran fin avg v($node) from=1.9u to=2u
  let off = off + (abs(v($node) - fin) gt 5m)
end
* the outputs, before the logic's first step
let early = time lt 1.2u
foreach node outp outn
  let fin = 1e9
  meas tran fin avg v($node) from=1.1u to=1.2u
  let off = off + early * (abs(v($node) - fin) gt 5m)
end
let tlast = vecmax((off gt 0) * time)
let settle_ns = (tlast - 200n) * 1e9
if settle_ns < 0
  let settle_ns = 0
end
echo settle_ns = $&settle_ns
* the logic's reset, seen at the DAC pins and the outputs
let late = time ge 1.2u
let lag = 0 * time
meas tran fvdd avg v(vdd) from=1.9u to=2u
foreach node outp outn
  let fin = 1e9
  meas tran fin avg v($node) from=1.9u to=2u
  let lag = lag + late * (abs(v($node) - fin) gt 5m)
end
foreach node xdut.d0 xdut.d1 xdut.d2 xdut.d3 xdut.d4 xdut.d5 xdut.dh
  let fin = 1e9
  meas tran fin avg v($node) from=1.9u to=2u
  let lag = lag + late * (abs(v($node) - fin) gt 0.1 * fvdd)
end
let tlag = vecmax((lag gt 0) * time)
let logic_settle_ns = (tlag - 1.2u) * 1e9
echo logic_settle_ns = $&logic_settle_ns
meas tran iavg avg i(vdd) from=1.8u to=2u
let idd_ma = -iavg * 1e3
echo idd_ma = $&idd_ma
meas tran f_vbn avg v(xdut.xafe.vbn) from=1.9u to=2u
meas tran f_op avg v(outp) from=1.9u to=2u
echo vbn_final_v = $&f_vbn
echo vout_cm_v = $&f_op
.endc
.end
