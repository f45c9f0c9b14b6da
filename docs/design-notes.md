# Design notes: failures met, with cause and fix

Each note is one failure met while building eqtia, what caused it and what was
done. Figures are from schematic runs (`signoff sim`, the corner named).

## Tools and benches
- **xschem found no project symbol.** Cause: with PDK set to another kit in the
  environment, the kit's xschemrc sources that kit's files and stops before the
  project's library path is added. Fix: xschem/xschemrc sets env(PDK) to
  ihp-sg13g2 before sourcing the kit's rc.
- **Command bench could not find the kit's buffer cells.** Cause: signoff's
  $SIGNOFF_NETLIST holds only the cells that the bench lists. Fix: the eye
  bench lists the kit cells it uses (sg13g2_buf_1/2, sg13g2_inv_1/2) in `cell`.
- **stb bench: a figure "not available".** Cause: a vector made in one ngspice
  plot is not seen from the next analysis' plot. Fix: name it by its plot
  (ac6.pm_rep_high).
- **noise bench: "indexing a scalar".** Cause: a one-point AC sweep gives a
  scalar. Fix: use the vector whole, referenced by its plot (ac1.z100_ohm).
- **Tian's formula with the wrong orientation.** Cause: the published forms
  assume another sign of the probe source. Fix: derived for this deck's
  orientation (Tv = -V(return)/V(input), Ti = -I/(1+I),
  T = (Tv Ti - 1)/(Tv + Ti + 2)) and checked on a two-pole loop of known gain
  to 1e-6 before use.

## Bench photodiode and measurements
- **Paper solution overflowed at 1 GHz.** Cause: cosh(q x 197 um) overflows.
  Fix: the reference solution is written with tanh and 1/cosh.
- **Eye test read 79.1% for 80.1%.** Cause: the test's dense time grid missed
  the PWL knots. Fix: the grid is anchored at T/64 steps on the knots.
- **bit_errors at the best-eye instant on a closed eye.** Cause: with two
  neighbouring flipped bits the largest (negative) eye sits one bit early,
  where 25 bits slice wrong. Kept as a listed expected miss (strict xfail);
  isolated flips count right.
- **Tail fit of a creep slower than 150 ns.** Cause: tau is bounded to
  3-150 ns, since a 50 ns window cannot tell a slower creep from y_f; a 300 ns
  creep reads -2.9% for -5%. Kept as a listed expected miss (strict xfail).

## Signal path
- **Range switch too weak at ss_cold.** A 40/80 um transmission gate with its
  PMOS well on VDD gave Ron ~750 ohm and +3.4 dB of fast-range gain. Cause:
  body effect at mid-rail leaves 0.05-0.1 V of overdrive. Fix: 200/400 um with
  the PMOS well on its source: 72 ohm at ss_cold, 14 ohm at tt (blk_core).
- **Bias did not start at ss_cold.** A start-up PMOS gated by VBN switched off
  before the loop took over (0.1 uA per unit at 1.5 us). Fix: a permanent
  ~2.5 uA sink of IBIAS on the PMOS gate node, so no zero-current state exists.
- **CTLE DC gain 0.28 and boost 3.2 instead of 0.2 and 5 (first cut).** Cause:
  the tails sat at VDS 0.23 V, about their VDsat, with 2 ro ~7 kOhm across Rs.
  First fix, at tt only: Rs 6.0 kOhm, Rc 440 ohm (superseded, below).
- **Post-amp gain 1.11 instead of 1.33.** Cause: 0.55 V of source-body voltage
  and moderate inversion cut gm. Fix: pair 400 um wide, Rdeg 354 ohm; the
  gm x Rdeg/2 >= 3 rule of DR1 is then missed (about 1.8).
- **High-gain Z(100 MHz) 13% below its low-frequency value.** Cause: the
  inverter's Miller Cgd and the off switch's capacitance through RF. Fix: RH
  4.25 -> 4.65 kOhm; the high-gain bandwidth stays near 200 MHz.
- **CTLE tails in triode at ss_cold and ss_hot** (tail VDS 0.13 V, margin
  -0.07 V at ss_cold): boost fell to 2.3 and Z(100 MHz) rose to 62.4 dBohm
  (blk_core). Cause: the pair's sources sit at the TIA's trip point less VGS,
  and tails built from the VBN unit (VDsat ~0.23 V) need ~0.3 V. Fix: 5 VBN
  units mirrored into a w 50 l 2 um diode that biases tails of W/L 375 (VDsat
  0.13 V at ss_cold), and a pair of w 600 l 0.5 (sources at 0.19 V at
  ss_cold): margin >= 0.06 V at ss_cold and ss_hot, boost 5.2-5.3.
  Attempts on the way: pair w 400 with tails W/L 190 left 0.027 V (ss_cold) and
  0.010 V (ss_hot), since VDsat has a floor near 4.5 kT/q at 100 C.
- **Tail ro cannot swamp Rs.** Cause: the kit's lv NMOS gives an ro of only
  2-4 V per unit of current at VDS 0.2-0.5 V, nearly independent of L. Fix:
  keep Rs || 2 ro (6.0 kOhm || ~5.5 kOhm) with the tails always saturated, so
  the DC gain moves under +-12% over the corners.
- **Fast-range bandwidth about 510 MHz after the headroom fix.** Cause: the
  CTLE's output pole (313 ohm x ~0.8 pF of pair drains and post-amp gates) and
  the post-amp's output pole. Fix: 0.6 pF across the CTLE's sources and 0.6 pF
  across Rdeg (peaking near 1 GHz): bw_fast 759-1240 MHz over the corners.
- **Z(100 MHz) up 0.55 dB from the peaking.** Fix: CTLE loads 313 ohm, Rc
  510 ohm.
- **PMOS widening to lift the TIA's trip point** (characterised, not adopted):
  doubling it raised VM at ss_cold by 18 mV only.

## Trim
- **The first trim picked its code from fit artefacts** (design review R3-1).
  It fitted y_f + A exp(-t/tau) over 10-60 ns after each edge of a 64-on/64-off
  square wave and divided A, referred back to the edge, by the edge height.
  At tt, code 0's two edges agreed within 1% of the step, yet one fit pinned
  tau at 3 ns (+170%) and the other at 150 ns (-18.5%); their mean was the
  smallest, so code 0 was kept (eye 67.0%), where code 4 gives 82.6%. Cause:
  a free final level over a 50 ns window cannot be told from a creep of 80 ns
  or more, and referring A to the edge multiplies it by e^(10 ns/tau), up to
  28x, which inverted the ranking; the 64 ns half period was shorter than the
  diffusion time constant. Fix (eqtia.trim): the final level is read on the
  waveform at the end of a half period long enough to settle; the residual
  against it is fitted from the window start with two exponentials (the
  equalizer's own decay and the diffusion creep) and read at the window
  start; a level that still drifts, a fit on a bound and edges that disagree
  raise an error.
- **A 300 ns half period did not settle.** The first runs of the new trim
  (scratch runs of the eye bench's trim deck at tt, ss_hot and ff_cold,
  schematic) left 1.5-1.8% of the edge still moving over the last 50 ns.
  Cause: besides the main diffusion time constant (about 83 ns at 27 C) the
  photodiode's current has a slower part, fitted at about 155 ns and 32% of
  the edge on 400 ns runs at tt. Fix: 500 ns half periods; to save run time
  the first measured edge is the half-height fall from the mean-light
  operating point, so two half periods (1 us) serve for two edges.
- **The window's start decides the pick.** With the level settled, every code
  leaves a creep of about -20% of the edge at 10 ns that decays over hundreds
  of ns, under a faster overshoot that grows with the code (b of 12% to 76%,
  tau_f 5-20 ns); the residual changes sign inside any window. The eye, by
  contrast, is flat within 0.5% over two or three codes near its best.
  Picks by window, against the best code of an eye estimated by superposing
  the measured step responses (scratch script, not kept; at tt it gave 83.3%
  at code 4 where the eye bench gave 82.6%): the residual at 10 ns picked
  codes 2-3 (two or more codes low at three corners), the mean over 10-60 ns
  picked 6-7 (two codes high at tt, ff_cold and ss_cold), the residual at
  20 ns picked 5, 4, 6, 3 at tt, ss_hot, ff_cold, ss_cold against best codes
  4-5, 5, 5, 3. Fix: the tail is the fitted residual at 20 ns, where the
  equalizer's own decay has mostly ended. The estimate leaves out the
  transistor eye's larger loss at high codes (at tt code 6: 80.1% measured,
  82.9% estimated), so `make eye-vs-code` is the record that counts.
- **The trim runs with CLK held low left the IDAC undefined** (the logic's
  outputs are unknown until its first reset, and the bridges drive them at
  VDD/2): the output sat 21 mV off. Fix: the trim runs clock the logic with
  CAL low, so it resets to 100000 by about 140 ns, and the light holds its
  mean until 200 ns, so the level before the first measured edge is read
  with the code in place.

- **The eye bench ran past its 40-minute limit in a CI run.** Cause: its
  trim runs grew from 257 ns to 1.2 us, and that CI run shared the machine
  with the eye-against-code record, at twice the cores' load: two trim runs
  took 15-20 minutes each, and signoff stopped the bench at 40 minutes with
  its trims half done. Fix: the bench's limit is 90 minutes; the records
  outside CI do not run beside CI.

- **The trim's code 3 codes from the eye's best at ss_hot and ff_cold**
  (`make eye-vs-code` on the extracted core with merged fingers; attempt 1).
  The superposition estimate above put the 20 ns pick within one code of the
  best at every corner; the transistor eyes are flatter still over codes 4-7
  at those two corners (within 1.16 points at ss_hot, 0.11 at ff_cold), so
  their best code is set by a tenth of a point while the tail moves 6-8% a
  code. Cause: PRBS7's longest run is 7 ns, so its eye barely sees the
  residual 20 ns after an edge; and the two corners pull opposite ways (ss_hot's
  best above the zero-tail code, ff_cold's three below it).
- **Attempt 2: the window's start moved.** eqtia.trim.code_tail with the
  window starting at 10 to 40 ns in 2.5 ns steps, on the trim waveforms of
  the eye-vs-code record (build/eye-vs-code; the waveforms do not depend on
  the window, so each pick is the one the bench would print; scratch script,
  not kept). Only 27.5 ns meets three corners: codes 7, 5, 6, 7 at tt,
  ss_cold, ss_hot, ff_cold against best codes 6, 4, 7, 4, ff_cold still 3
  codes off, and its top code leaves -8.94% (tail_trim's +-3% missed). ff_cold
  is met only from windows of 15 ns or less (code 5 at 15 ns), where tt,
  ss_cold and ss_hot pick 4, 2, 3 (two or more codes low at all three). At 30
  and 35 ns a fit at ss_hot stops the bench (edges disagree), and from
  37.5 ns fits at three corners do. Not
  adopted: no start meets the row, and every start after 20 ns leaves
  ff_cold's top code further from zero tail.
- **Attempt 3: other rules on the residual.** On the same waveforms, the
  measured residual r(t) (mean of the two edges, read every 0.5 ns) picked by
  four rules: its zero at one time (5-100 ns), the smallest |mean| over a
  window, the smallest peak |r| over a window, and the flattest r (smallest
  peak-to-peak) over a window, for windows from 2, 3, 5, 10, 15, 20 or 30 ns
  to 10-400 ns (scratch script, not kept). None meets all four corners. The
  zero of r(T) meets tt for T of 18.5 ns or more, ss_cold for 17-31 ns, ss_hot
  for 28 ns or more and ff_cold for 9-16.5 ns only: the fitted creep (c of
  -17% to -30%, tau_s 138-160 ns) barely moves with the code, which moves the
  equalizer's overshoot (b, tau_f), and at ff_cold the eye is set by short
  patterns (at codes 4-7 its worst ones and zeros follow runs of one to three
  bits of the other value), not by the tail. A finer eye search on the
  recorded eye waveforms (128 and 512 instants a bit, against the bench's 32)
  leaves the best codes as they are (tt 6, ss_cold 4 or 5, ss_hot 7, ff_cold
  4); it reads some eyes higher, by up to 1.63 points (ss_cold, code 3: 77.70%
  against 76.07%), so the bench's eye is a lower bound by that much (left as
  it is: it errs on the safe side). Open after three attempts
  (signoff/pending, trim_pick_vs_eye): out of reach for a pick on the residual
  tail with this one-zero equalizer. A trim that tracked the eye would need a
  second equalizer setting (the boost apart from the zero) or a pick on the
  eye itself, which the specification's procedure (step each code, fit the
  residual tail, pick a code) does not make. The eye at the trim's code is
  within 1.7 points of the best at every corner.
- **The trim runs took 7 minutes each on the extracted core.** Fix: the core's
  fingers merged (section "Extracted core"), the clock stopped low after 8
  cycles (the logic has reset; with CAL low the comparator's clock is gated
  off), and a 500 ps largest step: 50 s each at tt, with the tail at code 0
  -30.80% against -30.65% before (scratch runs of the same deck).

## Offset loop
- **Comparator hysteresis of about +-5 mV.** Cause: the StrongARM outputs drove
  the inputs of a NAND SR latch directly, a load that changes with the latch's
  state. Fix: an equal inverter on each latch output, then a NOR SR latch.
- **Preamp gain only 2.6.** Cause: a 4/0.5 um input pair had too little gm at
  40 uA. Fix: 8/0.3 um, gain 3.6 (blk_comp, tt).
- **IDAC carry error of -0.7 LSB at 31 -> 32.** Cause: equal 1 um steering
  switches left the unit sinks' drains between 0.48 and 0.69 V, and channel
  length modulation moved the unit current by 4%. Fix: switch width scaled
  with the bit (0.25 um a unit): +0.18 LSB left (blk_loop, tt).
- **LSB 1.24 mV instead of 0.72 in the loop bench.** Cause: the bench's 1 MOhm
  shunt across its 0.95 uA reference source added 0.84 uA. Fix: in the block
  benches the shunt scales with the reference current (the 1 MOhm || 100 fF
  rule is the IBIAS pin's).
- **A comparator offset modelled as a source in series with its input was not
  cancelled.** Cause: it sits before the chopper, so it is a signal, not an
  offset. Fix: the loop bench's stand-in flips its sign with SWP, as an offset
  at the preamp's gates does.
- **Logic reset took 7 cycles of CAL low.** Cause: two synchroniser flops plus
  four history flops plus one. Fix: reset on the present synchronised sample
  and three history bits.
- **xschem exited with code 10.** Cause: a wire-load capacitor's pin landed on a
  MOSFET pin of another net, shorting the two. Fix: each capacitor on a
  position of its own, no two pins of different nets on one point.
- **`echo name_$nm = $&name_$nm` failed in ngspice.** Cause: ngspice does not
  expand a vector name inside `$&`. Fix: copy into a vector first.

## Range switch and calibration
- **The high-gain range cannot carry 1 Gb/s.** A first range-switch run
  (calibrate in the fast range, switch HG, recalibrate, PRBS7 at 1 Gb/s in the
  high-gain range) gave an eye of -35% and 24 bit errors at tt: the range's
  bandwidth is 167-205 MHz over the corners (row 150 MHz). Fix: that run
  sends its PRBS7 at 250 Mb/s, which the range carries (eye 62.7%, no error,
  tt). The calibrated code moved from 28 (fast) to 16 (high gain) under the
  same 10 uA of mean light: 9 mV of offset that a held fast-range code would
  have left.

## Logic flow
- **A trailing comment in config.mk became part of a value.** Cause: make
  keeps the blanks before a `#` on an assignment line, so
  SYNTH_HDL_FRONTEND would not have matched "slang". Fix: comments on lines of
  their own (caught while writing, never run that way).
- **OpenSTA checks no clock gate on cclk = clk & cken.** Neither the gated-clock
  checks nor set_clock_gating_check gave a check, and set_data_check paired the
  wrong edges (-10.8 ns against the previous rising edge). Fix: flow/run.sh
  measures the gate's setup and hold margins from the final arrivals at each
  corner and counts them in worst_slack_ns (smallest: 0.20 ns of hold, fast).
- **report_worst_slack has no -corner here.** Fix: sta::worst_slack with
  -scene slow|fast.

## Gain over supply, temperature and passives (crossings)
Figures from `signoff sim benches/crossings.toml blk_core --corner X` (schematic)
unless said; the crossing corners are in benches/crossings.toml.
- **zt_fast 57.99-61.70 dBohm at the crossings (row 58.5-61.5).** The TIA
  follows the rppd corner (694 Ohm at bcs, ~845 at wcs), while the CTLE and
  post-amp gains followed supply and temperature (CTLE 0.906-1.033, post-amp
  1.272-1.417): the locked corners pair low supply with wcs, so the two
  cancelled there and added at the crossings. Cause: the pairs' tails came
  from a strong-inversion constant-gm unit, while the pairs sit in moderate
  inversion, where gm/Id falls with temperature; and the pairs' ro term
  I(RL + Rs)/VA. Fix: below; zt_fast 58.95-61.06 dBohm, zt_high 72.79-74.88
  over the four corners with supply and temperature at their ends
  (`signoff sim signoff/eqtia.toml ac --corner C --at vdd=1.08,1.32 --at temp=0,100`).
- **A gm-tracking bias alone barely moved the spread (3.7 -> 3.25 dB).** First
  cut of the VBG loop: K = 4 from slices of the CTLE pair; gm(MG1) x RG read
  1.14 (1.08 V, 100 C) to 1.39 (1.32 V, 0 C). Causes, each fixed in turn:
  MG2's drain sat 0.2 V above MG1's at high supply (DIBL makes K look larger):
  cascodes MGC1/MGC2 hold the two VDS equal; a fixed 2.5 uA start-up share of
  IBIAS on PG made I1/I2 fall with temperature: a start-up (MSP, MSN, MSU)
  that is off once VBG runs; K = 4 puts gm x R between ln 4 and 1 as the
  inversion level moves: K = 2 (0.69 against 0.59). Then gm x RG held within
  1% over 0-100 C, and the pair's 2/gms within 5%.
- **Stage gains still fell 4.5% from 0 to 100 C with gm tracked.** Cause: with
  gm held, the current rises with temperature (x1.39), and the pairs' ro falls
  with it (VA stays ~1.4 V in the CTLE, ~0.65 V in the post-amp at l 0.25),
  so the term I(RL + Rs)/VA in the gain's denominator grows. A longer pair
  (CTLE l 0.7, post-amp l 0.4) did not help: gm/Id fell and the pairs left the
  reference's current density. Fix: a triode PMOS (w 6.5 l 0.5, gate on VSS,
  ~2 kOhm at tt) across each post-amp load (RL 400 -> 500 Ohm): its Ron rises
  with temperature and falls with supply, so the post-amp gains back what
  both stages lose hot and at low supply. At tt, 0 against 100 C and 1.08
  against 1.32 V now agree within 0.1 dB.
- **The triode load follows process too.** It raises the post-amp's gain at
  ss and lowers it at ff (1.34 at ss_cold, 1.26 at ff_cold), so the spread
  now ends at the locked corners ss_cold (61.06) and ff_cold (58.95 at 1.32 V,
  27 C; 58.87 at 1.32 V, 100 C), where it adds to the TIA's rppd.
  Kept: 0.37 dB from the row's edge at worst.
- **Mirror chain moved the tails 5% per stage over supply.** Cause: l 1 PMOS
  mirrors and w 1 l 1 units with VDS far from their diode's. Fix: l 3 PMOS
  (MGP1-3, MBP1-2) and w 2 l 2 units on VBG (MNG, MBN, post-amp tails);
  MBN's copy still moves ~5% from 1.08 to 1.32 V.
- **Tried and dropped.** CTLE resistors x1.25 (more gm x R): boost fell to 4.8,
  since Rs sits across the tails' 2 ro, and the spread moved 0.1 dB. A
  narrower VBG reference (towards strong inversion, for a steeper current):
  current rose at high supply, spread worse.
- **zt_high 0.8 dB below centre.** Fix: RH 4.65 -> 5.08 kOhm, RF 1.0 k ->
  985 Ohm, Rdeg 354 -> 381 Ohm. Cost: bw_high at ss_hot 166.7 -> 154 MHz
  (152 MHz at ss, 1.32 V, 100 C; row 150).

## Core layout (layout/core.tcl)
Figures from `signoff sim signoff/core.toml ac --corner ss_hot` on the extracted
core (other blocks as schematics) unless said; schematic figures with `--schematic`.
- **High-gain range lost bandwidth to the range switch's own metal.** Cause:
  drawn with the generator's full-length contacts, MSN and MSP (120 fingers)
  put about 108 fF between OUT and SW, their drain and source columns facing
  each other along every finger; in the high-gain range SW hangs on RF from
  FB, so that capacitance sits across RH. At tt zt_high fell from 73.42 to 71.75
  dBohm and bw_high from 187 to 133 MHz (extracted against schematic); removing
  only those capacitors from the extracted netlist gave 73.37 dBohm and 182 MHz.
  Fix: switch contacts over 20% of each finger (SW_COV; the generator's least),
  Via1 at the finger's top, so drain and source metal face only where both
  contacts are: OUT-SW 25 fF, tt 72.98 dBohm and 166 MHz. The switch's Ron grows
  by the uncontacted silicided diffusion, a few ohms against the 1 kOhm leg;
  extraction (capacitance only) does not show it. Pair and tails got 40%
  (PAIR_COV, TAIL_COV): less load on SA, SB, VEP, VEN.
- **Input-output coupling of the inverter.** Cause: the OUT bar (Metal2) ran
  0.3 um above the MN and MP gate strips (PD): 6.6 fF of Miller capacitance,
  worth 3 MHz of high-gain bandwidth at ss_hot. Fix: bar raised by 1 um (OB):
  5.6 fF; the rest is the drain strips crossing the gate strips inside the
  devices.
- **Still open: bw_high at ss_hot, 146.9 MHz against 150** (schematic 166.8).
  What is left of OUT-SW (25 fF, +14 MHz if it were gone) is the contact
  region itself, which no contact coverage or finger split reduces further
  (facing length = coverage x total width, coverage >= 20%). The fix is in
  the circuit: a smaller range switch or its leg rearranged so that SW is not
  tied to the input through RF when the switch is off; the TIA is left as it
  is here.
- **Layout slips met on the way** (each reported by DRC or LVS, fixed in the
  script): Via1 drawn under `units microns` is silently missing (vias drawn in
  internal units); the OUTN, OUTP verticals stopped short of the loads' feet
  and the SB vertical had no via to the bank's SB line (LVS: VEP, VEN lacking
  an rppd end; SB split); an n-tap's well 0.54 um from MP's well (NW.b);
  TopVia1 pads 1.54 um wide (TM1.a, now 1.7 um); a Metal2 notch at the bias
  diode's gate; the switches' gate and drain Metal4 stubs 0.15 um apart.
- **MSP's source bar 0.2 um from its well tap over 40 um (M1.e).** Both Metal1
  lines are 0.4 um wide (the bar with its Via1 array, the tap strip with its
  contacts), and beside a line wider than 0.3 um over a run of more than 1 um
  the rule asks 0.22 um. Cause: the bar was placed for M1.b (0.18 um) alone,
  and the kit's KLayout deck, as `signoff run` runs it, checks M1.e as the
  separation of Metal1 from its own wide part, which reports a narrow line
  beside a wide one but no pair of two wide lines (tried in KLayout on two 0.4
  um lines 0.2 um apart: none), so the sign-off's DRC passed. Fix: the bar and
  its Via1 array 0.05 um higher, 0.25 um from the tap, in both TIAs. At tt
  zt_high stays 73.89 dBohm and bw_high goes from 236.3 to 236.6 MHz (`signoff
  sim signoff/core.toml ac --corner tt` on the extracted core, each layout). A
  KLayout space check of the words of M1.e and Mn.e (Metal2 to Metal5: 0.24 um
  beside a line wider than 0.39 um), run on build/layout/core.gds outside the
  project's checks, finds no pair left.

## Offset loop: centred calibration, mean-light range, start-up figure
- **Calibration ended up to 1 LSB low.** After DONE under mean light the
  output sat at -0.59 mV at tt; over 30 seeds the mean was -0.20 mV, 22 of 30
  negative. Cause: each search ends on the floor of its trip point, and the
  kept (c1 + c2 + 1) >> 1 drops the sum's last bit, so with a small
  comparator offset (c1 = c2) the kept code is the floor of the trip point.
  A numeric check of the SAR over trip points and comparator offsets
  (uniform, +-5.5 LSB; residual in LSB, mean / range) compared the ways out:
  the first cut -0.25 / -1..+0.5; a half-LSB step during the searches +0.25 /
  -0.5..+1; the same with the mean rounded half to even 0.00 / -1..+1; one
  more straight decision at the half code 0.00 / -1..+1 (it sees the
  comparator's offset uncancelled); a half-unit IDAC cell that keeps the
  whole sum c1 + c2 + 1 in half codes 0.00 / -0.5..+0.5, rms halved (0.20
  against 0.41). Fix: the last: the sum is t + (1 - f1 - f2)/2 (t the trip
  point, f1, f2 the two floors' fractions), so it lies within half a code of
  t whatever the comparator's offset, with no extra decision or cycle. The
  half cell is two unit sinks in series (half the current with the units'
  matching: 0.48 of a unit at tt), steered by the new bit DH; the searches
  run with DH at 0. The logic bench now holds the residual to LSB/2 over its
  grid; the same logic with the half bit dropped (the first cut's kept
  code) fails it in 14 of its cases. Over the 30 seeds at tt (`signoff sim
  signoff/eqtia.toml offset --samples 30`, dark, schematic): mean after
  calibration +0.015 mV (first cut -0.20), 12 of 30 negative (22), 3 sigma
  -0.48 / +0.51 mV (-0.88 / +0.49). One seed (code 42, half bit 1) ends at
  -0.46 mV, beyond half an LSB; not analysed yet (the seed's IDAC mismatch,
  or a comparator offset that differs between the chopper's two states).
- **The half bit looked worth 0.32 of a unit in blk_loop.** Cause: the
  estimate took the 31 -> 32 step as one LSB; it is 1.18 LSB (the IDAC's
  carry error at mid-scale). The half cell alone gives 0.48 of a unit (op,
  tt). Residuals after DONE in blk_loop at tt: -0.26, -0.11, -0.11, -0.31 mV.
- **blk_loop stopped with "mismatched XSPICE/co-simulator output counts:
  10/9".** Cause: `make logic-bench` rebuilds only the logic bench;
  build/rtl/sar.vvp still had the old ports. Fix: `make all` after any RTL
  change, before a bench that co-simulates the logic.
- **The high-gain code under mean light sat near the bottom of the range.**
  The 10 uA of mean light leaves about +9 mV (tt) to +12 mV (ss_cold) more
  output offset in high gain than in the fast range, so the high-gain code
  was about 16 at tt and 11 at ss_cold against a raw sigma of about 5 codes
  (first cut, tt, two seeds: codes 9 and 26 in high gain against 21 and 39 in
  the fast range):
  about 2% of dies would reach code 0 at ss_cold. Cause: the calibration's
  range was centred on the dark offset while the product calibrates under
  mean light. Fix: a range preset in the IDAC, 32 unit sinks that sink from
  OUTP in high gain and are dumped into VDD in the fast range (this gives the
  cell's VDD pin its use). Units, so it tracks the LSB over corners; the
  high-gain code now lands within a few codes of the fast-range code (tt:
  +3 to +4; ss_cold: -2 to 0). Under mean light in high gain at ss_cold,
  over the 30 seeds (`signoff sim signoff/long/offset_light.toml
  offset_light --samples 30 --corner ss_cold --at high_gain=1`, schematic):
  codes 18 to 38 (mean 27.6, sigma 5.3), margin at least 18; without the preset
  they would sit 16 codes lower, down to code 2.
- **power's settle_ns timed the logic, not the analog start-up.** It read
  210 ns at every corner: the logic's first DAC step at 410 ns. Cause: the
  clock started at 300 ns, and OUTP/OUTN moved when the logic reset. Fix: no
  clock until 1.2 us, so the blocks start up with the logic's outputs static;
  settle_ns covers VBN, VBD, both TIA outputs, the CTLE outputs and OUTP/OUTN
  (those until the clock starts), and logic_settle_ns times the reset apart
  (CLK start to the reset code settled at the DAC pins and outputs).
- **VBD settles last at start-up.** The IDAC's 97 sink gates (63 bits, 2 half
  cell, 32 preset) load the 4-unit VBD diode at 3.8 uA: settle_ns 189-352 ns
  over the corners, row 1000 ns. Kept: the preset's units keep it tracking
  the LSB; shorter preset devices would cut the load but not track.

## Range switch well switched with the range (xschem/tia.sch, layout/core.tcl)
Figures from `signoff sim signoff/eqtia.toml ac --corner tt,ss_cold,ss_hot,ff_cold`
(with its supply and temperature ends), on the extracted core unless marked
schematic (`--schematic`).
- **High-gain bandwidth lost to MSP's own well.** Cause: MSP (400 um) had its
  well on OUT, so its SW-side junction was a large SW-OUT capacitance; with the
  switch off, SW hangs on RF from FB, so that capacitance lay across RH, times
  the loop's gain: bw_high 146.9 MHz at ss_hot on the extracted core (row 150).
  A well on VDD removes it but costs Ron at ss_cold in the fast range (body
  effect at mid-rail). Fix: the well is a net of its own, WSP, tied to OUT by
  MWO (w 2, gate HG) in the fast range and to VDD by MWV (w 1, gate HGB) in the
  high-gain range. MWV sits in a well of its own on VDD: a VDD diffusion in
  WSP's well would be forward-biased whenever WSP is on OUT. After a change to
  the fast range MWO brings WSP to within 40 mV of OUT in 10 ns at ss_cold
  (schematic transient). Result, schematic, RH and RF as before: bw_high at
  ss_hot 216 MHz, Ron 72.0 Ohm at ss_cold (row 80), zt_high up to 76.57 dBohm
  at ss_cold (row 75.5): the roll-off had been pulling it down.
- **zt_high above its window once the roll-off was gone.** Fix: RH 5.08 ->
  4.47 kOhm (l 19.5 -> 17.15), RF 985 Ohm -> 1.01 kOhm (l 3.56 -> 3.665), so
  RH || (RF + Ron) is unchanged. A first try at l 16.65 centred the schematic
  (72.75 to 75.39) but left the extracted core low (72.49 at ff_cold, 1.32 V,
  100 C); the extracted core rolls off more at the slow corners. At l 17.15
  the extracted core gives zt_high 72.70 to 75.23 dBohm over corners and ends
  (spread 2.53 dB in a 3 dB window), zt_fast 58.92 to 61.07; the schematic
  now reads 75.62 at ss_cold, above the window: the sign-off is the extracted
  core's.
- **Layout drawn against first-cut sizes.** Cause: RH, RF and the CTLE's bias
  mirror (MBN w 2 l 2 x5 on VBG, MBP1/MBP2 w 48 l 3 in 12 fingers) were
  re-sized on the schematic only; LVS listed each. Fix: the script's sizes
  follow the schematic; MBN's drain bar moved up for its 2 um fingers. The
  12-finger l 3 PMOS pair now reaches about 55 um right of the pair rows.
- **MSP's well tap was merged into the OUT source bar.** Fix: the source bar
  and its Via1 row raised 0.6 um and 0.15 um, so the tap strip's Metal1 stands
  apart; the tap is carried left and up the cell's edge on Metal1 to MWO's tap.
- **blk_core cannot run on the extracted core.** Cause: its operating-point
  figures read device parameters (@n.xdut.xmain.xmp...[ids], [gds], [vdss]);
  the extracted netlist is flat and renumbered, so ngspice stops ("no such
  device or model name") and the rows ctle_tail_headroom and switch_ron are
  not measured there. Open: those figures need probes by nets, or the bench
  run on the schematic core; the figures above for both rows are schematic.

## Extracted core: one device per transistor (layout/fingers.py)
Figures from `signoff sim signoff/core.toml ac noise stb` and `signoff sim
signoff/eqtia.toml ac --at vdd=1.08,1.32 --at temp=0,100` at the four corners.
- **Whole-circuit transients three times slower on the extracted core.**
  Cause: Magic extracts each finger that the kit's generators draw as a device
  of its own: 581 MOS lines in core where the schematic has 30, each a PSP
  evaluation at every time point. A trim run (1.2 us) took 420 s at tt on a
  quiet machine; the eye bench's eight of them and its eye run made CI last
  87 minutes. Fix: `make layout` merges each transistor's fingers into one
  device with ng fingers and the junction area and perimeter of each net
  summed (layout/fingers.py, its tests in tests/test_fingers.py); the wire
  capacitors, resistors and MIMs are kept as extracted, and signoff/eqtia.toml
  and signoff/core.toml take that netlist through `extracted` (signoff's pex
  check matches it against the schematic). The same trim run: 146 s.
- **The finger-by-finger netlist was not the kit's post-layout model.** Cause:
  the kit's card sets the outer fringe capacitance per width as cfrw =
  2e-16/ng (sg13g2_moslv_parm.lib), so a transistor netlisted as ng single
  fingers carries ng times the fringe that the same transistor as one device
  of ng fingers does; the kit's own form after layout is the latter (its
  subcircuit takes as/ad from the extractor with ng, pre_layout=0). A test
  deck of 16 fingers of 6 um against one device of 96 um and 16 fingers (equal
  junction areas, equal drain current) gave a drain admittance's imaginary
  part 1.49 times larger at 100 MHz for the separate fingers. With the fingers
  merged, at tt: bw_fast 1112 -> 1424 MHz, zt_high 73.99 -> 74.42 dBohm; at
  ss_cold pm_fast 59.7 -> 55.2 deg and pm_replica 58.0 -> 53.5 deg (row 50);
  zt_high at ss_cold, 1.08 V, 0 C 75.66 dBohm, above its window (75.5).
  Fix: RH 4.47 -> 4.26 kOhm (l 17.15 -> 16.33 um; RF unchanged), which
  centres zt_high: 72.73 to 75.28 dBohm over corners and supply and
  temperature ends on the extracted core, zt_fast 58.87 to 61.00.

## Device capacitance in the extraction (layout/fingers.py, make device-cap)
- **The extracted core was faster than its schematic only because its
  devices had lost capacitance** (design review R4-1). Cause: signoff writes
  pre_layout=0 on every MOS that Magic extracts, which takes 9 nm of overlap
  length (lov) and 20-30 nm of dlq out of the kit's card on the promise that
  the extractor adds the gate-to-contact and fringe capacitance back; Magic's
  capacitance extraction does not. `make device-cap` (layout/devcap.tcl draws
  the TIA inverter's NMOS and PMOS with core.tcl's own procs;
  benches/devcap.spice; signoff/long/devcap.toml), extracted layout, tt:
  Magic adds 5.2 fF to the NMOS's gate and 10.4 fF to the PMOS's against 37.3
  and 95.3 fF that pre_layout=0 removes; Cgg of the merged netlist at
  pre_layout=0 is -26.9% (NMOS) and -36.8% (PMOS) against the kit's device at
  pre_layout=1, and at pre_layout=1 +4.4% and +4.5% (the device plus its
  wiring). Magic's finger-by-finger netlist reads +3.2% and -20.6%, because
  the card divides the fringe cfrw by ng. Fix: layout/fingers.py writes
  pre_layout=1 on every device of the project's extracted netlist.
- **With pre_layout=1 the fast range missed its margin.** `signoff sim
  signoff/core.toml ac stb` on the extracted core as it was (600 um CTLE pair,
  96/192 um inverter): bw_fast 1110, 722, 830, 1304 MHz at tt, ss_cold,
  ss_hot, ff_cold (row 700; margin wanted at ss_cold 770), zt_high 72.45 dBohm
  at ff_cold (row 72.5). Scratch runs of the ac deck with stage measures on
  that netlist: the TIA alone (vt - vr) was down 3 dB at 711 MHz at ss_cold
  and the chain after it added +0.3 dB at 700 MHz, so the TIA set the
  bandwidth; its output node carried the CTLE pair's gates (600 um x 0.5 um):
  the pair halved in the netlist alone lifted the TIA to 793 MHz, the wires on
  vt and vr halved lifted it by 10 MHz. Tried: the pair at l 0.35 um (same
  W/L): 823 MHz, but the halo raised its VGS by about 30 mV and the CTLE tail
  headroom fell to 0.030 / 0.022 V at ss_cold / ss_hot (row 0.05): not kept.
  Fix, at the cause: the CTLE at two thirds of its current at the same
  current density (pair 400 um l 0.5 in 40 fingers, tails 500 um in 20, tail
  current ten times the diode's instead of fifteen), its resistors 1.5 times
  (Rs 34.6 um, Rc 5.55 um) and its capacitors two thirds (C0 45 um, trim unit
  25.3 um), so that gains, boost and zeros stay; the inverters 1.25 times
  (120 / 240 um) for gm at ss_cold; RF 3.3 um (10% lower, the TIA's gain
  moved into the CTLE's loads, RL 3.4 um); Chf 23.5 um for the CTLE's output
  pole, which the larger loads lowered. Tail headroom unchanged (0.061 /
  0.052 V, `signoff sim signoff/blocks.toml blk_core`, schematic). Every row
  and the crossings on the new core: datasheet.

## Supply (layout/core.tcl, make rc-record)
- **The core's supply was drawn as signal wiring** (design review R4-2): 1 um
  Metal3 rails with pins at one end and single via cuts at each inverter's
  source. `make rc-record` on that layout (Magic's RC extraction through
  signoff/long/core_rc.toml; eqtia/opsupply.py at mid code, dark, fast range),
  tt / ss_cold / ff_cold: the mid-code output offset moved by -18.05 / -7.70 /
  -27.39 mV against the capacitance-only netlist (the IDAC spans +-23.7 mV),
  the supply current fell 8.97 -> 6.76 mA at tt and 17.18 -> 10.24 mA at
  ff_cold, and a device source sat 51.7 / 16.8 / 95.4 mV off its rail.
  Fix: the supply drawn as a power net. Project rule (layout/core.tcl, beside
  the straps), from the kit's process specification (SG13G2_os_process_spec
  rev. 1.2, section 2.15, 11 years at 105 C): Metal1 1 mA per um, Metal2 to
  Metal5 2 mA per um, TopMetal1 15 mA per um, Via1 to Via4 0.4 mA a cut,
  TopVia1 1.4 mA a cut, held at ff_cold's current (8 mA in each inverter
  device). VSS and VDD are straps 5 um wide under the two TIAs, each of
  TopMetal1 and TopMetal2 joined along its length, pins at both ends; each
  inverter device reaches its strap through its source bar, a Metal2 block
  and via arrays over the whole block, and Metal2 strips on its source
  columns (viasrc); the CTLE's VSS comes down on TopMetal2 straps at both
  sides, passing under the VDD strap on Metal5; RL1 and RL2 hang on one
  Metal3 line fed at the axis from the VDD strap.
- **Three attempts at the drop target at ff_cold.** (1) First drawing of the
  straps (TopMetal2 VSS, TopMetal1 VDD, small via stacks): 6.05 / 3.30 /
  14.09 mV at tt / ss_cold / ff_cold. (2) Both straps of both top metals
  joined by TopVia2 along their length, arrays over whole blocks, TopVia2
  boxes of 1.9 um or more, larger arrays at the CTLE's tail rows and the
  bias mirror: 3.35 / 1.87 / 7.56 mV, kept. The worst source is the main
  TIA's NMOS fingers; a DC solve of the VSS resistor network of that
  extraction with 8 mA spread over those fingers (scratch script) put about
  1 mV in the straps, 1 mV in the via arrays and 4 mV between the fingers'
  source pieces and the source bar, inside the device. (3) The inverter in
  4 um fingers (30 / 60) for shorter, lighter source columns: 6.91 mV at
  ff_cold, and bw_fast at ss_cold 798 -> 778 MHz (capacitance extraction),
  700 MHz on the RC one: not kept. The target stays open at ff_cold
  (signoff/pending, supply_drop_ff_cold); the offset shift it leaves is
  0.28 mV or less, the current shift 0.79 mA at ff_cold.
- **LVS could not see a VSS strap that was not there.** A TopVia2 box under
  1.9 um makes no cut in Magic's GDS (a 0.9 um cut needs 0.5 um of box round
  it), so the first CTLE VSS straps were open; LVS still matched, because the
  substrate taps join every VSS piece through the substrate node. Found by
  counting the TopVia2 cuts in the GDS. Fix: `via 6` grows its box to 2 um.
- **Magic's RC extraction keeps one of a net's two pin labels as the port**
  and the other as a piece, so the record feeds each supply from one end; the
  drops above are of that feeding, with both ends drawn for the user.

## RC extraction: fingers on net pieces (layout/fingers.py)
- **The RC netlist lost a quarter of the bandwidth that the capacitance
  netlist has.** `make rc-record`: bw_fast 798 -> 584 MHz at ss_cold, zt_high
  72.71 -> 71.81 dBohm at ff_cold. Cause, mostly: the fingers of a transistor
  sit on different pieces of their nets, so fingers.py could not merge them
  and each single finger carried the card's fringe of a whole device (cfrw /
  ng, as in "Extracted core" below). Scratch run: the same netlist with each
  finger written as its share of its transistor gave 705 MHz. Fix:
  fingers.py writes each part of a transistor split over pieces with the
  whole transistor's w and ng, m = its share of the fingers and its junctions
  scaled back (test in tests/test_fingers.py); the capacitance netlist, fully
  merged, is unchanged.
- **The CTLE's source and load wiring cost gain and bandwidth on the RC
  netlist.** Scratch runs with one net's pieces joined at a time (ff_cold):
  SA and SB's wiring took 0.66 dB of gain (extra degeneration) and 95 MHz;
  VEP and VEN's added 0.46 dB (resistance in series with the loads). Fix: SA
  and SB on 2 um Metal4 verticals joined by rows of vias (tie) instead of
  single cuts; each load's upper head straight onto the first pair row's
  drain line. RC against capacitance-only: zt_fast +0.02 to +0.10 dB, zt_high
  -0.09 to -0.17 dB, bw_fast 723 MHz at ss_cold.

## Matched wiring of the inputs and the CTLE (layout/core.tcl)
- **The CTLE's input wiring was not symmetric** (design review, lesser): vt
  to VEP 11.7 fF against vr to VEN 1.24 fF, because the gate lines lay over
  the drain lines in the order OUTN OUTP INP INN, and vt ran 38 um across to
  the pair where vr ran 11 um. Fix: the lines in the order INP OUTP OUTN INN
  (each gate line beside the drain line that moves with it) and the TIAs
  placed so that vt and vr each run 13.65 um to the pair: vt-VEP 9.53 fF,
  vr-VEN 8.81 fF; vt-VEN 14.99, vr-VEP 14.66 fF (extracted netlist).
- **The replica's input carried more wiring than the main one** (RIN to VSS
  14.2 fF against PD 5.5 fF): CD sat 70 um away on Metal5. Fix: CD stands
  over the replica's input, reached through TopVia1, and PD rises the same
  way into a TopMetal1 plate of CD's top-plate size with no MIM under it:
  RIN and PD to VSS 10.75 and 10.25 fF. A Metal5 frame round the dummy plate
  (to copy CD's edge) gave 12.25 to 13.26 fF: not kept.

## Trim: the residual tail read on the waveform (eqtia/trim.py)
- **The printed tail read one zero crossing, not a cancelled tail** (design
  review R4-3). The fitted residual at 20 ns (the figure that picks the
  code) read -0.93% at tt while the output stood -16.9% of the edge off its
  level 51 ns after the fall (`signoff sim signoff/eqtia.toml eye --corner
  tt`, the earlier core). Fix: for each code the trim also prints the largest
  |residual| from 20 to 300 ns after each edge, read on the waveform and
  signed by that excursion, the worse of the two edges (tail_codeN_pct); the
  fit that picks the code is printed beside it (fit_codeN_pct); tail_pct,
  which the stretch row tail_trim judges, is the former at the picked code.
  On the re-sized core (`signoff sim signoff/eqtia.toml eye --corner
  tt,ss_cold,ss_hot,ff_cold`, extracted core): -16.39, -16.39, -17.11,
  -15.49% at codes 5, 3, 4, 7, where the fit reads +0.80, -0.91, +2.34,
  +2.59%. The equalizer's shape, not the measure, leaves this tail.
- **The pick against the eye on the re-sized core.** `make eye-vs-code` on
  this design: the trim keeps 5, 3, 4, 7 at tt, ss_cold, ss_hot, ff_cold, the
  PRBS7 eye is best at 7, 4, 5, 7: within one code except at tt (2 codes,
  84.05% against 85.76%). The pick rule was not changed; it stays open
  (signoff/pending, trim_pick_vs_eye).

## Long patterns by superposition (eqtia/stepeye.py)
- **The PRBS15 eye followed the hold, not the circuit.** The responses were
  referred to the levels where the holds ended, and the fall to the dark
  level. Over a long pattern each edge of the last microseconds adds its
  tail: a rise referred to a level still short of its end, and a fall that
  still carries the rise's last part, each add that shortfall for as long as
  they are read, with the same sign, so the sum follows the pattern's
  density of edges. Both settled checks passed, yet on the extracted core
  at tt the eye read 59.08, 63.83 and 63.95% at holds of 2, 3 and 4 us; a
  linear circuit with a tenth of its step in a 0.84 us tail, held 3 us, read
  41% against its 67%. Fix: at the end of each hold three levels 500 ns
  apart give the approach as one exponential (Aitken's extrapolation); each
  response is referred to its final value, the fall's with the rise's
  remaining approach added back, and the tails past the record continue as
  those exponentials. The linear circuit now reads its own eye within 0.001
  point at 2.5 and 4 us (tests/test_stepeye.py); the core at tt 65.14,
  64.35 and 64.18% at 2, 3 and 4 us, so the bench holds 4 us.

## Equalizer with two zeros (xschem/ctle.sch, layout/core.tcl)
- **One zero with boost 5 closed long patterns** (design review R4-4). On the
  one-zero CTLE, PRBS15 by superposition read 64.18% at tt at the trim's
  code (`signoff sim signoff/eqtia.toml eye --corner tt`, extracted core),
  20 points under PRBS7, and no code reached 70%. Cause: the photodiode's
  diffusion current arrives partly within 3-30 ns and partly over hundreds
  of ns; one zero with boost 5 over-equalizes the first part and leaves a
  3-20 ns droop that long runs see.
- **Ideal chain first** (a scratch script, not kept: the bench photodiode's
  ladder solved by its eigenvalues at 27 C, ideal zero-pole pairs, a 1.2 GHz
  second-order Butterworth amplifier; eyes by eqtia.stepeye; tail = largest
  |residual| 20-300 ns against the final value): no equalizer 47.2 / -5.7 /
  -45.1 (PRBS7 % / PRBS15 % / tail %); one zero boost 5 at 4.5 MHz 80.0 /
  58.3 / -23.0; one zero boost 2.25 at 15 MHz 88.5 / 75.9 / -39.6; two zeros
  20 MHz x2 and 1 MHz x2 90.5 / 85.8 / 8.7; 30 MHz x1.75 and 2 MHz x2 93.1 /
  90.9 / -11.1. Over a grid of 256 two-zero shapes the tail follows the
  slow zero (about 1.2-1.5 MHz x2 for 6-8%); with both zeros scaled by one
  factor the tail's best scale hardly moves between 0 and 100 C, while the
  eyes' best scale lies above it for a weak fast zero (x1.75) and at it for
  x2.
- **Chosen on the extracted core's AC** (scratch: the extracted netlist with
  the branches edited in, AC from light current to output at each code and
  corner, times the photodiode's own response, step by FFT, eyes by
  superposition). The first cut (fast branch w 2 l 8.4 with 14.1 um units,
  slow branch l 11.6) peaked PRBS7 at code 7 while the tail was smallest at
  code 3: picking by the tail lost up to 5 points. Larger fast units (17.3
  um) and a weaker slow branch (l 14) brought the tail's and the eyes' best
  codes together: worst loss of the pick 0.8 point over the four corners on
  the drawn core. The slow branch took 0.4 dB of gain at 100 MHz (zt_fast
  58.40 at ff_cold); RL 3.4 -> 3.6 um gave it back (58.82). Both banks are
  5 base units and 1, 2, 4 units, switched by the same bit: the code scales
  both zeros alike, x2.4 over the range; the tail's best codes were 4, 2, 4,
  5 at tt, ss_cold, ss_hot, ff_cold.
- **The two-exponential fit of the trim no longer followed the residual.**
  On the two-zero core the trim failed at tt: "the fit misses the residual
  after 200 ns by 1.4% rms of the edge" (`signoff sim signoff/eqtia.toml eye
  --corner tt,ff_cold`). The residual now has an early overshoot, a hump
  near 50 ns and a dip near 200 ns. And read against the level at the end
  of a 500 ns half period, the slowest diffusion part (0.84 us) still
  arriving there made every code look under-equalized late: the largest
  residual was smallest at code 1 at tt where the AC figures put the best
  code at 4. Fix (eqtia/trim.py): each trim run is a step record from dark
  with 2 us holds (500 ps steps, about 40 s a code at tt), its tail the
  largest |residual| 20-300 ns referred to the final levels that stepeye
  fits at the end of each hold, and the code with the smallest |tail| is
  kept. On the same runs the trim then picked 4 at tt and 5 at ff_cold, as
  the AC figures did; the fit and its pick went. The listed miss of the old
  measure (a creep as slow as the half period, read against the level at
  its end) is the case the fitted final level settles; its test is
  tests/test_trim.py::test_a_tail_still_arriving_at_the_end_of_the_hold.
- **Area.** The slow bank was first 12 units of 39.1 um (2.29 pF each,
  27.5 pF in all), the fast bank 12 of 17.3 um: the core grew from 63,568 to
  98,109 um2 (signoff run signoff/core.toml, drc and lvs); with the units
  1.12 times larger (41.4 and 18.3 um, 30.8 pF in the slow bank) it is
  100,162 um2. A larger impedance in
  the source network would shrink the banks but lower the pair's gain at
  100 MHz, which sets zt_fast.
- **PRBS7 by superposition against the transient eye at ss_cold.** The two
  read 92.86% and 91.89% at ss_cold, code 2 (`signoff sim
  signoff/eqtia.toml eye --corner ss_cold,ss_hot`): 0.97 point, inside the
  bench's 1-point check by 0.03 (0.61 at tt, 0.20 at ff_cold, 0.36 at
  ss_hot). The step run holds the logic's mid code while the eye run is
  calibrated (code 27 with the half bit); a step run of the front end with
  the calibrated code held and the comparator idle read 92.861% against
  92.861% at mid code (its rise and fall then differ by 0.008% of the edge
  against 0.19%), so the DAC's code is not the cause. With the banks' units
  1.12 times larger (`make eye-vs-code`) the difference is 0.96 at ss_cold's
  kept code 1 and 0.98 at ss_hot's code 4 (not kept). Read on those records
  (scratch, ss_cold, code 0): the eye over the second or the third pattern
  period alone differs by 0.1 point from the two together, so the run's
  start is not the cause; the transient minus the superposed waveform is 46
  uV rms of a 5.4 mV edge, at the pattern's 7.87 MHz and its harmonics
  (27, 15, 10 uV), with nothing at the 50 MHz clock: a pattern-locked
  difference at low frequency, of the kind a gain that moves with the
  light's level would make (not tested). Not found further; the check is
  left at 1 point.
- **The trim's range at the crossings.** `make crossings` on the two-zero
  design as first drawn (units of 39.1 and 17.3 um): the crossings kept
  codes 2 to 7; ff, 1.08 V, 100 C with bcs passives kept 7 with a -4.24%
  creep (its best code lies past the range). The corners kept 4, 2, 3, 5.
  Cause: the range was sized on the four corners' AC figures (codes 4, 2, 4,
  5), with two codes to spare there but not at that crossing.
- **Centring the range (second attempt).** Scratch AC figures (the
  extracted core's AC from light current to output at each code, the
  photodiode's analytic response, step by FFT; its tails lie within 0.3
  point of the transistor trim's at tt and reproduce the crossings' codes)
  at the four corners and ten crossings: the tail's balance lies at 7 units
  (ss_cold and the two wcs crossings) to 12-13 units (ff, 1.08 V, 100 C,
  bcs; 12 units -4.3%, 13 units +4.4%), tt at 8-9. One more base unit
  (code k = 6 + k units) leaves that crossing at the top code. With a code
  k = B + k u, every pick within codes 1-6 and tt at 3 or 4 needs B + u <=
  7, B + 6 u >= 12.5 and B + 3 u near 9: every unit 1.12 times its
  capacitance (B = 5.6, u = 1.12 of the old units). Scratch prediction: tt
  3, ss_cold 1, ss_hot 3, ff_cold 4, crossings 1-6 (that crossing 6, -4.0%
  against +5.0% at 7); zt_fast and bw_fast at code 4 within 0.02 dB and
  1 MHz. Drawn: slow units 41.4 um (2.57 pF), fast 18.3 um (0.50 pF), pitches
  44.1 and 21.0 um, the slow bank's rows 2 um lower. The trim's codes on the
  drawn core: 3, 1, 2, 4 at tt, ss_cold, ss_hot, ff_cold (`make
  eye-vs-code`, 28.1 minutes on 8 cores beside `make rc-record`); 1 to 6 at
  the ten crossings (`make crossings`, 35.5 minutes), that crossing 6 with
  -3.90% against +5.27% at 7, the two wcs crossings 1 with -4.71% against
  -6.26% at 0. Met: tt keeps 3 and every corner and crossing lies a code or
  more from either end. ss_cold's pick moved from 7 to 6.72 units of the old
  size, where PRBS15 loses more: 3.31 points under its best (the pick
  against the eyes, below).
- **Three drawing faults on the way to the larger banks** (`make layout`,
  then `signoff run signoff/core.toml`). (1) The fast bank's first column
  reached 2 um further left (its Metal5 edge at 108.75 um), onto the end of the Metal5 stub that carries Y from RF's
  foot: Y joined a bottom plate (LVS: a net of SA's and a bank line's
  devices). Fix: the stub ends 2 um short of the bank. (2) The first row's
  lines, kept at the same offsets from a row moved 2 um up, put the F2 line
  across SA's Metal2-Metal3 tie at RF's head (LVS: SA joined to F2). Fix:
  that row's lines keep their old heights (64 and 66.5 um). (3) Y's
  TopMetal1 stub ended 0.15 um under the first row's MIM (DRC MIM.e, TM1.b).
  Fix: the stub's top 1.5 um lower. Then DRC and LVS clean; area 100,162 um2.
- **The pick against the eyes (this design's second attempt: rules).** On
  the trim records of `make eye-vs-code` (units of 39.1 um), 240 rules on the
  residual (window start 10-80 ns, end 100-1500 ns; the largest |r|, the
  mean, the rms, the mean over log time) and an rms grid of 49 more (scratch
  script): only rules that pick one code above the largest-residual rule at
  tt, ss_cold and ss_hot met all four corners, and each only in a narrow
  window (the mean over 20-400 ns, not over 20-300 or 20-500; the rms from
  40-50 ns, not from 30 or 70 ns). Not kept: a window fitted to four points.
  What the long pattern sees at ss_cold (same records): eyes of a step
  record spliced from code 4's first 2, 10, 20 or 50 ns and code 2's
  remainder (joined level at the cut) read PRBS15 85.97-86.35% against
  85.70% (code 2) and 88.31% (code 4) (cuts at 3 and 5 ns, on the edge's
  steep part, read 83.3 and 84.6%), so PRBS15's gain lies past 50 ns:
  code 4 leaves -1.6% at 300 ns where code 2 leaves -4.4%, at the cost of
  a +10% hump near 50 ns, which the largest-residual rule weighs the same.
  The scratch AC figures (the analytic photodiode, 8 us holds) put ss_cold's
  PRBS15 best at code 3, 0.4 point from the pick: the transistor records'
  preference for the higher code was not reproduced there, and its cause
  was not found.
- **The pick against the eyes (third attempt: the residual's rms).** A rule
  that counts the creep by its duration: the code with the smallest rms of
  the residual from 50 ns to 1 us, the worse edge's (a scratch version of
  eqtia.trim with it and its tests, not kept, run on the trim records of
  `make eye-vs-code` and `make crossings` of the banks as now drawn).
  It picks 4, 2, 3, 5 at tt, ss_cold, ss_hot, ff_cold, one code above the
  largest-residual rule at every corner and every crossing; PRBS7 then lies
  0, 0.08, 0.26, 0.54 and PRBS15 0, 0.95, 0.74, 1.39 points under their
  best, tails 6.92, 8.15, 4.83, 7.04%: trim_pick_vs_eye met at all four
  corners (on the first banks' records it picked 5, 3, 4, 6, also met). But
  the crossing ff, 1.08 V, 100 C, bcs then keeps code 7 (rms 2.79% against
  2.96% at 6): the range loses its top code. Units that centre the range
  for this rule (the rms's minimum, by a parabola through three codes, lies
  at 7.7 units of the first size at ss_cold and the wcs crossings, 9.9 at
  tt, 11.4 at ff_cold, 13.7 at that crossing) would be about 1.28 times the
  first drawing's; interpolated on the eye-vs-code records, ss_cold's and
  ff_cold's PRBS15 would then lie 1.28 and 1.48 points under their best,
  0.02 from the limit. Not drawn and not kept: the rule trades the range's
  spare code for the pick, and no unit size gives both with margin on these
  records. trim_pick_vs_eye stays open (signoff/pending) with the
  largest-residual rule and the centred range.
- **The first planted fault in the new part could not be built.** RF drawn
  at l 4.8 for 8.4 (digits swapped) moved its top head below the SA
  vertical's end: the patched layout lost its SA connection and LVS failed,
  so signoff's faults check saw a failed build, which catches nothing (CI on
  a fresh clone). Fix: the fault is RF drawn at RSL's l 14 (a length copied
  from the line above), whose heads land on the same wires; the patched core
  is DRC and LVS clean and zt_fast falls to 57.28 dBohm at ff_cold.

## Verilog-A model (model/eqtia.va, eqtia/modelfit.py, eqtia/modelbench.py)
Fits made in development on block AC runs of the front end at tt, ss_cold,
ss_hot and ff_cold (extracted core, fast range and high gain, EQ codes 0, 4
and 7); the figures below are from those scratch fits unless a note names the
model bench.
- **The equalizer's fit to VEP - VEN over vt missed by 2-4 dB above 2 GHz and
  by 30-50 degrees.** Cause: the replica TIA's output is not still: the pair's
  sources follow vt in common mode and kick the replica's output through the
  other gate, vr/vt 0.16 (high gain) to 0.30 (fast range) above 1 GHz at tt.
  Fix: the TIA is fitted to vt - vr, the equalizer's own differential input,
  and the equalizer to (VEP - VEN)/(vt - vr).
- **The equalizer's fit still missed by 3 dB at 3.5 GHz with 28 degrees of
  phase.** Cause: the structure had no path from the pair's gate to its drain;
  the measured response flattens above 2 GHz while its phase keeps falling, the
  mark of a right-half-plane zero. Fix: the pair's Cgd (ctle_cgd, pa_cgd)
  between input and output; the equalizer then fits within 0.17 dB to 3 GHz at
  tt.
- **The TIA's fit with one capacitance on each node missed by 0.3-0.5 dB near
  100-900 MHz in both ranges.** Cause: the equalizer pair's gate capacitance
  looks into sources that move with the gate, so the TIA's load changes with
  frequency. Fix: a series RC at vt (tia_rl, tia_cl), the pair's input as the
  TIA sees it; the TIA then fits within 0.16 dB (fast) and 0.23 dB (high gain)
  to 3 GHz at tt.
- **Elements that only act together.** A bank switch's resistance adds to its
  branch's rppd, the tails' output conductance to Rs (or Rdeg), and the
  sources' own capacitance to CHF (or Cdeg): a fit cannot tell them apart and
  moves along the pair freely. Fix: the switches (60 and 120 ohm), the tails
  and the loads (CTLE 500 ohm, post-amp 400 ohm) are held at the circuit's
  drawn values (modelfit.FIXED) and the sources' capacitance is counted in
  ctle_chf and pa_cdeg; the tests hold a known network's values to 3%.
- **OpenVAF refused the model.** Cause: `units` is a Verilog-AMS keyword. Fix:
  the variable is `bank`.
- **The tail row on the model read "not measured".** Cause: signoff refuses a
  figure that meets a lone maximum only by being negative, and the model's
  tail at ss_cold is a creep (-4.7%). Fix: tail_pct is the magnitude (the
  stretch row bounds its size); tail_signed_pct keeps the sign.
- **PRBS15 by transient on the model took over 3 minutes a code.** Cause: two
  periods at 1 Gb/s are 65.5 us at 50 ps steps. Fix: make model-records takes
  every code's PRBS15 eye by superposition of the model's own step record (the
  eye bench's step run, seconds on the model), and one PRBS15 transient at the
  trim's code beside it, which also checks the superposition on a circuit that
  is linear by construction.

## The long-pattern check, like with like (eqtia/stepeye.py, eqtia/eyebench.py)
- **The check compared two measurements** (design review R5-2). Cause: the
  periodic PRBS7 eye by superposition against a transient that starts at the
  mean light and reads its second and third periods, whose slow part has not
  reached the periodic steady state (+0.54 to +0.96 point). Fix: the eye run's
  own stimulus replayed from the step run (stepeye.replay), held to the
  transient eye within 1 point; the periodic eyes stay printed as the
  long-pattern figures.
- **The replay, each edge with its own response, failed at ss_cold.** Cause:
  the step run's rise from dark and fall to dark differ (0.22% of the edge at
  tt, 0.82% at ss_cold: the circuit's even-order part); added once for every
  change, that difference built up from rest into a drift of 1.6% (tt) and
  3.6% (ss_cold) of the edge from the second period to the third, and the
  replay read 0.16 and 1.52 points under the transient eye. Fix: every change
  of the light carries the step's linear part, (hr - hf)/2, the response about
  the midpoint of the step, which is the mean light the eye run works about:
  +0.23 and +0.34 points (`signoff sim signoff/eqtia.toml eye --corner
  tt,ss_cold`, extracted core, codes 3 and 1). The periodic eyes keep each
  edge's own response; with the linear part PRBS15 would read 86.90 and 84.78%
  (printed 88.25 and 85.11%) and PRBS7 93.20 and 92.02% (printed 93.28 and
  92.42%) at tt and ss_cold: the periodic figures carry up to 1.35 points of
  that even part (same runs, a script kept out of the repository).
- **The final level from three 20 ns means (Aitken) could not refuse an
  approach on its samples.** Fix: a least-squares fit of one decaying
  exponential, a + b exp(-t/tau), over the last 500 ns of each hold
  (stepeye.fit_exponential, scipy), refused when its rms misfit exceeds 5e-6
  of the edge. Over 1 us the photodiode's two slowest modes misfit 3e-5 and
  left the final level 0.13% short, over 500 ns 1.8e-6 and 0.07% (the bench
  photodiode alone, 27 C); the core's trim records at tt misfit 0.7-1.5e-6.
  A weak second exponential (8% at 0.25 us beside 2% at 4 us) still passes
  (misfit 1.6e-6, its final level 0.7% off): tests/test_stepeye.py lists it as
  a known miss. The trim's codes did not move (tails within 0.03 point).
