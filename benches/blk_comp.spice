blk_comp: the block bench of the comparator (offset, decision delay, current, kickback)
* The comparator at an input CM of VDD-0.3 V, driven through 400 ohm with 100 fF
* per input (the post-amp's outputs), clocked at 50 MHz through 100 ohm with
* 100 ps edges, Q loaded by the logic's input buffer. VBN from the unit NMOS
* diode (w 1 um l 1 um) fed 10 uA from a bench source with 10 MOhm || 100 fF
* (IBIAS's 1 MOhm at 100 uA, scaled to the current).
* Input: 0-0.6 us a +-2 mV square that changes sign at each falling clock edge
* (decision delay); 0.6-4.6 us a ramp -8 to +8 mV with SWP=0 (trip of Q up);
* 4.7-8.7 us the same ramp with SWP=1 (trip of Q down). Ramp step per clock
* 0.08 mV: that is the offset's resolution.

vdd vdd 0 {vdd}
vss vss 0 0

* bias: 10 uA into the VBN unit diode
ibn vdd vbn 10u
rbn vdd vbn 10meg
cbn vbn 0 100f
xmb vbn vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1

* inputs: CM VDD-0.3 V, differential vd, 400 ohm and 100 fF each
vcm cm 0 {vdd-0.3}
vvd vd 0 pwl(0 2m 20n 2m 20.1n -2m 40n -2m 40.1n 2m 60n 2m 60.1n -2m 80n -2m 80.1n 2m 
+ 100n 2m 100.1n -2m 120n -2m 120.1n 2m 140n 2m 140.1n -2m 160n -2m 160.1n 2m 180n 2m 
+ 180.1n -2m 200n -2m 200.1n 2m 220n 2m 220.1n -2m 240n -2m 240.1n 2m 260n 2m 260.1n -2m 
+ 280n -2m 280.1n 2m 300n 2m 300.1n -2m 320n -2m 320.1n 2m 340n 2m 340.1n -2m 360n -2m 
+ 360.1n 2m 380n 2m 380.1n -2m 400n -2m 400.1n 2m 420n 2m 420.1n -2m 440n -2m 440.1n 2m 
+ 460n 2m 460.1n -2m 480n -2m 480.1n 2m 500n 2m 500.1n -2m 520n -2m 520.1n 2m 540n 2m 
+ 540.1n -2m 560n -2m 560.1n 2m 580n 2m 580.1n -2m 600n -8m 4.6u 8m 4.7u -8m 8.7u 8m)
einp sp cm vd 0 0.5
einn sn cm vd 0 -0.5
rsp sp inp 400
rsn sn inn 400
cinp inp 0 100f
cinn inn 0 100f

* clock 50 MHz, rises at 10 ns + k 20 ns; SWP rises at 4.65 us (clock low)
vck cks 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rck cks clk 100
vsw sws 0 pwl(0 0 4.65u 0 4.6501u {vdd})
rsw sws swp 100

xdut inp inn clk swp q vbn vdd vss comp
* next stage: the logic's input buffer
xload qo q vdd vss sg13g2_buf_1

.save v(vdd) v(inp) v(inn) v(sp) v(sn) v(clk) v(q) v(vd) i(vdd) v(swp)
.tran 50p 8.7u

.control
run
let vm = 0.5*v(vdd)[1]
* decision delay at +-2 mV: CLK rise to the Q edge, the rises at 210 and 230 ns
meas tran tq_r trig v(clk) val=$&vm td=209n rise=1 targ v(q) val=$&vm td=209n cross=1
meas tran tq_f trig v(clk) val=$&vm td=229n rise=1 targ v(q) val=$&vm td=229n cross=1
let comp_tclkq_ps = 1e12*(tq_r + tq_f)/2
echo comp_tclkq_ps = $&comp_tclkq_ps
* offset, SWP=0: Q rises once during the first ramp
meas tran t_trip when v(q)=$&vm rise=1 from=0.62u to=4.6u
meas tran vtrip find v(vd) at=t_trip
let comp_vos_mv = 1e3*vtrip
echo comp_vos_mv = $&comp_vos_mv
* offset, SWP=1: Q falls once during the second ramp
meas tran t_trips when v(q)=$&vm fall=1 from=4.72u to=8.7u
meas tran vtrips find v(vd) at=t_trips
let comp_vos_swp_mv = 1e3*vtrips
echo comp_vos_swp_mv = $&comp_vos_swp_mv
let comp_vos_chop_mv = (comp_vos_mv + comp_vos_swp_mv)/2
echo comp_vos_chop_mv = $&comp_vos_chop_mv
* supply current over 100 clock periods of the first ramp
meas tran iavg avg i(vdd) from=1u to=3u
let comp_idd_ua = -1e6*iavg
echo comp_idd_ua = $&comp_idd_ua
* kickback: input pin minus its source, over 50 clock periods of the first ramp
let kp = v(inp) - v(sp)
let kd = v(inp) - v(inn) - v(sp) + v(sn)
meas tran kpmax max kp from=1u to=2u
meas tran kpmin min kp from=1u to=2u
meas tran kdmax max kd from=1u to=2u
meas tran kdmin min kd from=1u to=2u
let comp_kick_mv = 1e3*max(abs(kpmax), abs(kpmin))
let comp_kick_diff_mv = 1e3*max(abs(kdmax), abs(kdmin))
echo comp_kick_mv = $&comp_kick_mv
echo comp_kick_diff_mv = $&comp_kick_diff_mv
.endc
.end
