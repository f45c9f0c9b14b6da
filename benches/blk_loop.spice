blk_loop: the block bench of the offset loop (IDAC, comparator, logic) on a stand-in post-amp
* OUTP/OUTN: rppd loads of ~400 ohm from VDD (w 2 um l 2.55 um), each pulled by
* a bench current source of 0.75 mA, 100 fF each. An output offset vout is set
* by unequal currents (0.75 mA -+ vout/800 ohm); a bench source vcmp in series
* with the comparator's INP stands in for the comparator's own offset
* (INP = OUTP + vcmp with SWP=0, OUTP - vcmp with SWP=1). VBN and VBD from diode-connected NMOS of the defined unit
* sizes (w 1 um l 1 um at 10 uA; w 1 um l 4 um at 0.95 uA) fed by bench current
* sources whose parallel resistance scales as IBIAS's 1 MOhm at 100 uA (10 MOhm
* at 10 uA, 100 MOhm at 0.95 uA: under 1% of the current), with 100 fF.
* CLK 50 MHz and CAL through 100 ohm, 100 ps edges.
* Four calibrations in one transient, 700 ns apart; in each, CAL is low for
* 200 ns (10 cycles, the logic resets at code 100000), the offsets step to the
* case's values 20 ns after CAL falls, CAL rises at 205 ns, and the residual is
* averaged over 580-680 ns, after DONE, with the comparator's clock stopped.
*   case z     : vout 0,       vcmp 0
*   case o10   : vout +10 mV,  vcmp 0
*   case o10c3 : vout +10 mV,  vcmp +3 mV
*   case m15cm3: vout -15 mV,  vcmp -3 mV
* Printed per case: vos_raw_mv (at code 100000), cal_code (D5..D0), cal_half
* (DH), done_ns (CAL rise to DONE rise), vos_res_mv (differential output after
* DONE).

vdd vdd 0 {vdd}
vss vss 0 0

* post-amp stand-in
xrlp vdd outp vss rppd w=2e-6 l=2.55e-6 m=1 b=0
xrln vdd outn vss rppd w=2e-6 l=2.55e-6 m=1 b=0
cop outp 0 100f
con outn 0 100f
* vout/800 ohm per side: 12.5 uA for 10 mV, 18.75 uA for 15 mV
iop outp 0 pwl(0 0.75m 720n 0.75m 721n 0.7375m 2100n 0.7375m 2101n 0.76875m)
ion outn 0 pwl(0 0.75m 720n 0.75m 721n 0.7625m 2100n 0.7625m 2101n 0.73125m)

* comparator offset stand-in: vcmp referred to the preamp's gates, after the
* chopper, so at the pin it flips sign with SWP (a fixed source at the pin would
* be a signal the chopper carries through, not an offset it cancels)
vcs cs 0 pwl(0 0 1420n 0 1421n 3m 2100n 3m 2101n -3m)
bcmp inpc outp v = v(cs) * (1 - 2*u(v(swp) - 0.5*v(vdd)))

* bias units
ibn vdd vbn 10u
rbn vdd vbn 10meg
cbn vbn 0 100f
xmbn vbn vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
ibd vdd vbd 0.95u
rbd vdd vbd 100meg
cbd vbd 0 100f
xmbd vbd vbd vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1

* clock (rises at 10 ns + k 20 ns) and CAL (falls at 700 ns k, rises 205 ns later)
vck cks 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rck cks clk 100
vcal cals 0 pwl(0 0 205n 0 205.1n {vdd} 700n {vdd} 700.1n 0 905n 0 905.1n {vdd}
+ 1400n {vdd} 1400.1n 0 1605n 0 1605.1n {vdd} 2100n {vdd} 2100.1n 0 2305n 0 2305.1n {vdd})
rcal cals cal 100

* range preset held in the fast range (dumped into VDD)
xidac d0 d1 d2 d3 d4 d5 dh db0 db1 db2 db3 db4 db5 dbh vss vdd outp outn vbd vdd vss idac
xcomp inpc outn cclk swp q vbn vdd vss comp
xsar clk cal q d0 d1 d2 d3 d4 d5 dh db0 db1 db2 db3 db4 db5 dbh done swp cclk vdd vss sarlogic
* DONE pin load: the IP pin's next stage
xldone doneo done vdd vss sg13g2_buf_1

.include $ROOT/spice/sar.spice

.save v(vdd) v(outp) v(outn) v(done) v(cal) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(dh) i(vdd)
.tran 100p 2800n

.control
run
let vm = 0.5*v(vdd)[1]
let vo = v(outp) - v(outn)
let code = (v(d0) gt vm) + 2*(v(d1) gt vm) + 4*(v(d2) gt vm) + 8*(v(d3) gt vm) + 16*(v(d4) gt vm) + 32*(v(d5) gt vm)
let kk = 0
foreach nm z o10 o10c3 m15cm3
  let t0 = kk*700n
  let kk = kk + 1
  let ta = t0 + 150n
  let tb = t0 + 200n
  meas tran raw_$nm avg vo from=$&ta to=$&tb
  let fig = 1e3*raw_$nm
  echo vos_raw_mv_$nm = $&fig
  let tc = t0 + 205n
  let tx = t0 + 700n
  meas tran tdone_$nm when v(done)=$&vm rise=1 from=$&tc to=$&tx
  let fig = 1e9*(tdone_$nm - tc)
  echo done_ns_$nm = $&fig
  let ta = t0 + 580n
  let tb = t0 + 680n
  meas tran res_$nm avg vo from=$&ta to=$&tb
  let fig = 1e3*res_$nm
  echo vos_res_mv_$nm = $&fig
  meas tran code_$nm find code at=$&tb
  let fig = code_$nm
  echo cal_code_$nm = $&fig
  meas tran half_$nm find v(dh) at=$&tb
  let fig = half_$nm gt vm
  echo cal_half_$nm = $&fig
end
.endc
.end
