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
- **Every code is over-equalized in the trim's window.** The fitted tail
  (A / edge height, A referred to the edge) was +150% to +360% at tt with the
  first-cut CTLE, falling with the code, so the trim picked code 7 (`signoff
  sim signoff/eqtia.toml eye --corner tt`). With the final CTLE the whole
  sign-off run gives tails from -25% (ff_cold, code 0) to +554%, erratic for
  codes 0-2, and
  the pick swings between code 0 (tt, ff_cold) and code 7 (ss corners). Cause: the diffusion
  current has components of tens of ns (carriers made just below the
  junction), which the single zero boosts along with the fast part. A scratch
  frequency-domain calculation of the same chain (the photodiode's paper
  solution, an ideal one-zero CTLE, a 1 GHz second-order amplifier, the
  project's own fit; not kept in the repository) gave fitted tails of +56% to
  +393% for zeros of 2 to 6 MHz at boosts 3 to 6, an unstable fit below 2 MHz,
  and the best PRBS7 eye (81%) at a 4-5 MHz zero with boost 5. Not fixed: the trim keeps the
  specified metric; the eye at the picked code still meets its row at every
  corner. The stretch
  row tail_model (<= 3%) is out of reach for a one-zero equalizer by this
  definition; recorded for the model's part.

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
  MOSFET pin of another net, shorting the two. Fix: the generator places the
  capacitors apart and checks that no two pins share a position.
- **`echo name_$nm = $&name_$nm` failed in ngspice.** Cause: ngspice does not
  expand a vector name inside `$&`. Fix: copy into a vector first.
- **Trim runs with CLK held low left the IDAC undefined** (the logic's outputs
  are unknown until its first reset, and the bridges drive them at VDD/2): the
  output sat 21 mV off. Fix: the trim runs clock the logic with CAL low, so it
  resets to 100000 before the analysed period.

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
  offset_light --samples 30 --corner ss_cold --at hgv=1`, schematic): codes
  18 to 38 (mean 27.6, sigma 5.3), margin at least 18; without the preset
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
