# Design review table

Every finding of the design review of the plan (DR1-DR12), of its second
review (R2-1 to R2-3) and of the review of the first cut (R3-1 to R3-5), with
the test or run that covers it and its result. The tables of the first two
reviews were written for the first cut, on the schematic netlists: their
results are that cut's sign-off run inside CI unless a row says otherwise
(rows DR2, DR6, DR7, DR8 and R2-2 now give this design's figures, CI on a
fresh clone, extracted core), and the sections R3 and R4 below say what has
changed since. Figures from the model are marked so (section R5); the others
are the transistors'. "development run" means `signoff sim` of a block bench in a
configuration kept out of the repository.

## First review (DR1-DR12)

| finding | fix in the design | covered by | result |
|---|---|---|---|
| DR1 stage gains from gm x RL | every gain but the TIA's set by rppd ratios: CTLE 2RL/(Rs par Rc), post-amp 2RL/Rdeg | blk_core prints each stage's gain at every corner; ac holds zt_fast at every corner | CTLE 0.93-1.00 at 100 MHz, post-amp 1.30-1.39, TIA 695-846 ohm fast; zt_fast 59.52-61.16 dBohm, met at every corner (schematic). The rule gm x R/2 >= 3 is missed (about 1.5-2): the gains still lean on gm, within the row |
| DR2 TIA current set by the supply | inverter sized for gm at ss_cold and for phase margin at ff_cold; trip point near VDD/2 | blk_core prints each TIA's current; stb and ac in both ranges at every corner; power prints the supply current at every corner | this design: each TIA 3.19 mA at tt, 0.52 at ss_cold, 7.95 at ff_cold (blk_core, schematic); phase margins 59.6 deg or more (`signoff sim ... stb`, extracted); supply 3.29 (ss_cold) to 19.53 mA (ff_cold), 9.61 at tt (power, extracted) |
| DR3 CTLE tails without headroom | pair w 600 l 0.5 in weak-moderate inversion; tails on a local low-overdrive bias (5 VBN units into a w 50 l 2 diode, tails W/L 375) | blk_core prints the tail's VDS - VDsat; project row ctle_tail_headroom >= 0.05 V at every corner | 0.062 V at ss_cold, 0.062 at ss_hot, 0.149 at tt, 0.233 at ff_cold: met. The slow-cold crossing with bcs passives gave 0.052 V on the block bench (development run); the crossings as a whole are pending |
| DR4 range switch at mid-rail | transmission gate 200/400 um at the inverter-output end of the fast leg, PMOS well on its source | blk_core prints Ron; project row switch_ron <= 80 ohm (8% of the leg) at every corner; ac and stb in both ranges at every corner; planted fault switch_well_on_vdd | Ron 72 ohm at ss_cold (7.2%), 14 at tt: met; the planted fault (well on VDD) is caught by zt_fast at ss_cold (61.69 dBohm) |
| DR5 offset loop cannot centre a 4 mV eye | second search with the comparator's inputs swapped by its chopper, mean code kept; LSB 0.72-0.76 mV; comparator clock stopped after DONE | offset row over 30 seeds; logic bench (residual within 1 LSB over a grid of offsets and comparator offsets); make target running the eye over the 30 seeds | after calibration -0.88 / +0.49 mV (3 sigma, tt): met; logic bench 0 failures; the eye over 30 seeds (make eye-seeds, outside CI): no bit error in any sample, eye 65.8-67.7% |
| DR6 gain and boost did not track rppd | ratio-set gains and a constant-gm bias started by IBIAS | crossings ss with bcs passives and ff with wcs passives for ac and eye | this design, `make crossings` (datasheet, "Crossings"): every row held at the ten crossings |
| DR7 IDAC range | +-24 mV at the post-amp's loads | offset_raw printed; project row offset_code_margin >= 1 in every seed | this design (`signoff sim signoff/eqtia.toml offset --corner tt`, 30 seeds, extracted): raw offset -14.26 / +12.66 mV (3 sigma); code margin 17 or more: met |
| DR8 trim bank area | 15,000 um2 budgeted | core area printed once drawn | drawn: the whole core 100,162 um2 in its bounding box (`signoff run signoff/core.toml`, this design); the two banks (12 units of 41.4 um and 12 of 18.3 um) are about 24,600 um2 of MIM, over the budget: the two-zero equalizer's slow zero needs 12.9-30.8 pF at the source network's impedance, and the units are 1.12 times the first drawing's to centre the trim's range (R4-5) (design notes, "Equalizer with two zeros") |
| DR9 trim from a dark step | 64-on/64-off square wave from mean light, fit 10-60 ns after each edge of the second period | tests/test_trim.py (known tails, both edge signs, bad inputs); the eye bench prints the tail of every code at every corner; datasheet plot | tests pass; every code leaves a tail far above 3% and the fit is erratic for codes 0-2 (design notes, "Trim"): the trim's pick is not a tail-free code, though the eye meets its row at every corner |
| DR10 CAL glitch dropped the calibration | reset only after CAL is low for 4 CLK cycles | logic bench: 1- and 3-cycle glitches after DONE, a 1-cycle glitch mid-search, 4 cycles low, CAL rising again | 0 failures, 0 unknown outputs after reset; planted fault sar_swap_not_inverted caught (73 failures). Through the kit's OpenROAD flow: 0 violations, worst slack 0.132 ns |
| DR11 noise target | target 0.45 uA, row 0.8 | noise at every corner with each block's share (eqtia.noiseshare) | 0.354-0.434 uA rms: met; shares at tt: CTLE 0.229, post-amp 0.222, replica 0.187, main TIA with its rppd 0.181 |
| DR12 CI time | trim runs short, one at a time; only needed nodes saved | CI's wall time in the README | first cut: CI 535 s on 8 cores (sign-off 527 s of it). The one-zero design: 596 s; the two-zero design, with the trim's step records and the step run: 832 s (last CI on a fresh clone); an earlier CI with the finger-by-finger extraction took 5198 s, which the merged fingers, the trim runs' stopped clock and their 500 ps step brought down (design notes, "Extracted core" and "Trim"); with the model bench and the replay: 869 s (CI on a fresh clone of 6595654, alone on 8 cores; 1035 s on 99223c4 beside `make model-records`) |

## Second review (R2)

Cases found by reading the plan and the specification. Each was checked with
the shortest run that shows it.

| case | held for the plan? | what was done | result |
|---|---|---|---|
| R2-1 calibration is right only at steady mean light in the same range, and the user is never told | yes: the offset that the mean light makes scales with the range (under 10 uA the calibrated code is 28 in the fast range and 16 in high gain, 9 mV apart at the output; eye_range, tt) | the CAL pin now states the condition (README, datasheet: hold the light at the data's mean from CAL's rise until DONE; calibrate again after any change of HG or mean light); bench eye_range calibrates in the fast range, switches HG, recalibrates under the same light and receives PRBS7 in the high-gain range; project row function_range_tt | met at tt in CI: no bit error, eye 62.7%; at the other corners (make eye-range-corners, outside CI) no bit error, eye 61.1-66.2%. The high-gain range carries 250 Mb/s, not 1 Gb/s (bandwidth 167-205 MHz), so that run uses 250 Mb/s |
| R2-2 the high-gain bandwidth row passes with a 50 MHz pole, and nothing measures 74 dBohm | yes: the plan's definition takes Z(100 MHz) as its reference | ac takes the largest magnitude of Z at or below 100 MHz as the reference, so a response already 3 dB down at 100 MHz reports a bandwidth below 100 MHz; it prints zt_high_dbohm, held by the project row zt_high (72.5-75.5) at every corner | this design (`signoff sim ... ac`, extracted): zt_high 72.64-75.14 dBohm, bw_high 218.7-250.3 MHz: met |
| R2-3 the extracted core is held to one row | yes, for the plan's one-row analog configuration | not built yet: the core is not drawn; the pending row core_layout states the rule (ac, noise and stb on the extracted core with the post-amp as schematic, all their rows at every corner) | open, listed |

## Review of the first cut (R3)

Each result names its run. "CI" is the sign-off run of the last CI on a fresh
clone (`signoff run` on signoff/eqtia.toml, signoff/core.toml and
signoff/blocks.toml), on this design: the core extracted with its fingers
merged (layout/fingers.py), the other blocks schematic.

| finding | fix in the design | covered by | result |
|---|---|---|---|
| R3-1 the trim picks its code from fit artefacts | the final level read on the waveform at the end of a 500 ns half period (the light steps from its mean to dark, then to 20 uA); the residual fitted from 20 ns with two exponentials and read at 20 ns, never referred back to the edge; a drifting level, a fit on a bound or disagreeing edges stop the bench | tests/test_trim.py (known overshoot-and-creep answers, both edge orders, disagreeing edges, truncated, missing, garbled and drifting waveforms, a fit on its bound; one listed miss: a creep as slow as the half period); the eye bench prints every code's tail at every corner (CI); `make eye-vs-code` runs the eye at every code at every corner | tests pass. `make eye-vs-code` on this design (extracted core): the trim's code is 5, 3, 4, 7 at tt, ss_cold, ss_hot, ff_cold; the eye's best 6, 4, 7, 4. Within one code at tt and ss_cold; **3 codes off at ss_hot and ff_cold**, where the PRBS7 eye is flat over codes 4-7 (within 1.2 and 0.11 points); the eye at the trim's code is within 1.7 points of the best at every corner (the first cut's trim lost 15.6 at tt). Two more attempts on the recorded trim waveforms (the window's start from 10 to 40 ns; four other rules on the residual) met no more than three corners, ff_cold never with the others. Open after three attempts: signoff/pending, trim_pick_vs_eye (docs/design-notes.md, "Trim") |
| R3-2 the clean eye is clean only because devices are silent in transient | the eye bench runs .noise at the eye's operating point (mean light, trimmed code, calibrated DAC code held) in the same run and prints q_eye, the inner half-opening over the output's rms noise; project stretch row q_eye >= 7 | eye bench at every corner (CI) | q_eye 4.42-5.12 over the four corners (CI, extracted; 4.54-6.00 on the schematic), the stretch row (7) not met: the inner half-opening is 2.4 mV at tt over 465 uV rms at the output |
| R3-3 calibration leaves a systematic error of up to -1 LSB | the IDAC's half-unit cell (two unit sinks in series) lets the kept code carry (c1 + c2 + 1) in half codes: within half a code of the trip point whatever the comparator's offset (chosen by a scratch count over trip points and comparator offsets of +-5.5 LSB, not kept, against the half-LSB step and one more decision) | logic bench (residual within LSB/2 over its grid); project row offset_centre (mean of vos_cal_mv over 30 seeds within +-0.36 mV); the eye bench prints the eye's centre | logic bench: 0 failures with the new bound (the logic without the half bit fails 14 cases). Offset over 30 seeds at tt (CI, extracted): mean -0.019 mV after calibration (first cut -0.20), 16 of 30 negative, 3 sigma -0.539 / +0.502 mV, code margin 8 or more; eye centres 0.11-0.33 mV at the four corners (CI) |
| R3-4 the eye measurement accepts a truncated waveform | eqtia.eye counts every bit of the analysed periods at every instant of its 8-bit delay search and fails on a waveform that does not cover them; the eye run goes on 9 bits past the pattern; every simulation of the eye bench must reach its stop time | tests/test_eye.py: the review's cut 40 bits into the analysed periods, a run stopped 3 bits after the pattern and one that starts late, each failing | tests pass (CI) |
| R3-5 "no seed saturates" covers only the dark, fast-range case | a range preset in the IDAC (32 units on OUTP in the high-gain range, dumped into VDD in the fast range) moves the high-gain mean-light offset to mid range; bench offset_light (10 uA of mean light, range by parameter) with rows offset_light_margin and offset_light_cal at tt and ss_cold in both ranges (signoff/long/offset_light.toml, `make offset-light`, outside CI) | make offset-light | `make offset-light` on this design (extracted core, 30 seeds in each range at tt and ss_cold, 120 transients): met in all four cases; calibrated codes 11-42, code margin 11 or more (a high-gain seed at ss_cold), offset after calibration within -0.622 / +0.593 mV (mean -/+ 3 sigma; row +-6 mV) |
| R3 lesser: power.spice's comment, the power-up rule, the fault caught by 0.19 dB, stale size notes, the idac's VDD pin | power.spice says that the comparator is never clocked in that run; the CAL pin states the power-up rule (hold CAL low for 4 CLK cycles after the supply rises); switch_well_on_vdd (now the well switches' gates swapped) aimed at zt_high; MBD and RH notes say what the netlist has; the idac's VDD pin takes the preset's current in the fast range | reading; the fault through signoff's faults check (CI) | done as stated; switch_well_on_vdd caught through signoff's faults check (CI); by hand on a patched copy with the merged extraction, zt_high 71.91 dBohm at ff_cold, 0.59 dB out |
| R2-3 (again) the extracted core held to every row of ac, noise and stb | signoff/core.toml (kind analog) lists the drawn core alone, the other blocks as schematic subcircuits through [spice] include, and holds zt_fast, zt_high, bw_fast, bw_high, noise_fast and the three phase margins at every corner; signoff/eqtia.toml simulates the extracted core in every whole-circuit bench | CI | core.toml (CI): SIGNOFF PASS; zt_fast 58.95-61.00, zt_high 72.82-75.28 dBohm, bw_fast 913-1724, bw_high 271.5-331.1 MHz, noise 0.389-0.484 uA, phase margins 53.5 deg or more; DRC 0 errors, LVS match, area 63,395 um2; layout fault switch_full_contacts caught by zt_high |

## Third review: the drawn core and the equalizer against long patterns (R4)

Results name their runs; on the two-zero design they are `signoff sim` runs
of the benches that CI runs, on the extracted core.

| finding | fix in the design | covered by | result |
|---|---|---|---|
| R4-1 the extracted figures lack the devices' gate-to-contact capacitance | layout/fingers.py writes pre_layout=1 on every device of the project's extracted netlist; the core re-sized at the cause (the CTLE at two thirds of its current at the same density, the inverters 1.25 times, RF 10% lower, RL, Chf; design notes, "Device capacitance in the extraction") | `make device-cap` (one drawn inverter NMOS and PMOS against the kit's device); tests/test_fingers.py; every row at every corner (CI); `make crossings` | device-cap: Magic adds 5.2 / 10.4 fF where pre_layout=0 removes 37.3 / 95.3 fF; merged netlist at pre_layout=1 +4.4% / +4.5% in Cgg. two-zero design (`signoff sim ... ac stb`, extracted): bw_fast 792 MHz at ss_cold (770 wanted), 871-1216 elsewhere; phase margins 59.6 deg or more; crossings: datasheet |
| R4-2 the core's supply is drawn as signal wiring | VSS and VDD straps of TopMetal1 and TopMetal2 under the TIAs with pins at both ends, via arrays over each inverter device's Metal2 block, the CTLE's VSS on TopMetal2 straps, RL1 and RL2 fed from one point; project current rule from the kit's process specification (layout/core.tcl) | `make rc-record` (Magic's RC extraction, op at mid code and ac, against the capacitance netlist, tt / ss_cold / ff_cold) | two-zero design: drop at a device source 3.48 / 1.97 / **7.57 mV** (target 5: missed at ff_cold after three attempts, signoff/pending supply_drop_ff_cold); offset shift -0.22 / -0.15 / -0.26 mV (target 1: met); ac rows within their limits on the RC netlist (bw_fast 714 MHz at ss_cold, zt_high 72.64 dBohm at ff_cold). No CI row: the target is missed at ff_cold, so a planted strap fault could not be told apart from the design by it |
| R4-3 the printed tail measures one zero crossing | the trim's tail is the largest residual 20-300 ns after each edge, the worse edge, read on the waveform and referred to the final level fitted at the end of each 2 us hold (eqtia/trim.py); the trim keeps the code with the smallest tail; tail_trim judges it | tests/test_trim.py (known overshoot and creep with their signs, a late bump, a tail still arriving at the end of the hold, unequal edges in both orders, a window outside the hold, too few samples, NaN, a record cut short, a missing file); the eye bench at every corner | tests pass; tail at the trim's code +4.66, +5.48, -4.35, +4.75% at tt, ss_cold, ss_hot, ff_cold (`signoff sim ... eye`, extracted): the stretch row tail_trim (+-3) is missed at every corner; the done-when's 12% is met |
| R4-4 the equalizer's shape was chosen on PRBS7 alone | a second RC branch across the pair's sources: two zeros (1.1 MHz and about 15 MHz at code 3, tt), both banks trimmed alike; chosen on an ideal chain, then on the extracted core's AC with the photodiode's response (design notes, "Equalizer with two zeros"); a step run at the kept code gives PRBS15 and PRBS7 by superposition (eqtia/stepeye.py), PRBS7 within 1 point of the transient eye (since R5-2 the eye run's stimulus replayed); project row eye_prbs15 >= 70; planted fault fast_branch_r_copied (the fast branch's rppd drawn at the slow branch's l 14 for its own 8.4, schematic and layout) | tests/test_stepeye.py, tests/test_prbs.py; the eye bench at every corner; `make eye-vs-code` (both eyes at every code); the fault through signoff's faults check | PRBS15 88.25, 85.12, 85.74, 84.22% and PRBS7 92.74, 91.46, 92.88, 90.89% (no bit error) at tt, ss_cold, ss_hot, ff_cold (CI's `signoff run`, extracted; 64.18 and 84.05% at tt on the one-zero CTLE); every code at every corner keeps PRBS15 at 80.44% or more; with the fault the core stays DRC and LVS clean and zt_fast falls to 57.28 dBohm at ff_cold (`signoff sim ... ac` on a patched clone), caught through signoff's faults check |
| R3-1 (again, this design) the trim's code against the eyes' best | the pick by the largest residual against fitted final levels (R4-3); 289 other rules on the residual tried on the records (not kept) | `make eye-vs-code` on this design | trim's code 3, 1, 2, 4; PRBS7 0.28, 0.65, 0, 0 points under its best, PRBS15 0.60, **3.31**, 1.11, 0.67: met but for PRBS15 at ss_cold (2.72 on the banks as first drawn; signoff/pending, trim_pick_vs_eye). Only rules fitted to the four corners' windows met all four; the residual's rms from 50 ns to 1 us as the pick met all four corners on the records but took the range's top code at one crossing, not kept (design notes, "Equalizer with two zeros") |
| R4-5 the trim's range ends where the fast corners need it | both banks 5 base units and 1, 2, 4 units (x2.4 over the range); every unit 1.12 times the first drawing's (41.4 and 18.3 um), chosen on the extracted core's AC figures at every corner and crossing so that the typical corner keeps code 3 | the eye bench's trim at every corner; `make crossings` | codes 3, 1, 2, 4 at tt, ss_cold, ss_hot, ff_cold; crossings (`make crossings`) 1-6: ff, 1.08 V, 100 C, bcs keeps 6 (-3.90% against +5.27% at 7), the wcs crossings 1: met, a code to spare at either end everywhere (the first drawing's crossings kept 2-7) |
| R4 lesser: CI time quoted wrong, false first-cut rows, the datasheet's unfinished-transients sentence, "on the schematic" unexplained, asymmetric CTLE input routing, the replica's input carrying more wiring, keys of `make eye` unexplained | docs name the CI run and its time; DR2, DR6, DR7, DR8 and R2-2 give this design's figures; the sentence goes; README and datasheet say why signoff labels the rows so; gate lines beside the drain lines that move with them and the TIAs placed for equal vt and vr runs; CD over the replica's input and PD wired the same way; the datasheet explains each key | reading; the extracted netlist | vt-VEP 9.53 fF against vr-VEN 8.81 fF (within 2 fF); RIN and PD to VSS 10.75 and 10.25 fF (within 2 fF) |

## Fourth review: the two-zero design before the model (R5)

Results name their runs. "CI" is the `signoff run` of CI (`bash .ci/run`) on
a fresh clone of commit 99223c4 with an empty HOME (1035 s on 8 cores, beside
`make model-records`): SIGNOFF PASS on signoff/eqtia.toml, core.toml and
blocks.toml, extracted core, the other blocks schematic; model figures are
the model bench's, fitted at each corner in that run.

| finding | fix in the design | covered by | result |
|---|---|---|---|
| R5-1 a model built as the plan first said misses the fast bandwidth by about 30% | model/eqtia.va carries, as RC nodes, the TIA's closed loop in each range (Cin, the inverter's gm, go and pole, RH and Cgd, the fast leg with the range switch and its open capacitance, the CTLE pair's input), the CTLE's whole source network (Rs; RSL and RF each with its bank of 5 + code units and a fixed switch resistance; CHF; the tails) with the pair's Cgs and Cgd and its output pole loaded by the post-amp, and the post-amp's Rdeg || Cdeg zero and output pole; each stage fitted to its block's AC response at the corner (eqtia/modelfit.py); project rows model_fit (<= 1 dB) and model_bw_fast (the model's bandwidth, >= 700 MHz); planted fault chf_digit_slipped (CHF drawn 13.5 um for 23.5 um) | tests/test_modelfit.py (a known source network with CHF recovered within 3%, the same structure with CHF held at nothing refused; known poles and a zero recovered; the TIA against its closed-loop formula; worst picks in both orders; missing, NaN and short inputs), tests/test_modelbench.py (missing and garbled AC files fail; a sweep that differs fails); the model bench at every corner (CI); the fault through signoff's faults check (CI) | model_fit_db 0.12, 0.56, 0.38, 0.09 dB and bw_err_pct 0.82, 0.77, 0.24, 0.77% at tt, ss_cold, ss_hot, ff_cold (CI, model); over 1 MHz-3 GHz in both ranges 0.66, 1.02, 0.81, 0.49 dB; the fault drops the model's bandwidth to 666-742 MHz, caught at three corners. The first fits missed by 2-4 dB above 2 GHz until the replica's kickback and the pair's Cgd were in the structure (design notes, "Verilog-A model") |
| R5-2 the long-pattern check compares two measurements | the eye bench replays the eye run's own stimulus from the step run (from the mean-light state, the same three PRBS7 periods and edges, the last two read, the same phase and delay search; each change carries the step's linear part, (rise - fall)/2) and fails beyond 1 point of the transient eye; the periodic PRBS7 and PRBS15 eyes stay printed as the long-pattern figures; the same step run gives the periodic PRBS7 eye at 2 Gb/s beside the model's | tests/test_replay.py (a circuit with a fast part, an overshoot and a slow tail against a direct convolution within 0.01 point; closed-form RCs; unequal edges in both orders; a replay past the record and garbled light, times and bits fail); the eye bench at every corner (CI) | replay minus transient +0.23, +0.34, +0.05, -0.10 point at tt, ss_cold, ss_hot, ff_cold (CI, extracted; the periodic PRBS7 eye lies +0.54, +0.96, +0.36, +0.18 point from it); PRBS7 at 2 Gb/s 84.26, 35.93, 59.39, 83.22% (transistors, periodic) against 83.83, 40.38, 61.43, 83.53% on the model. Replayed with each edge's own response, ss_cold read -1.52 points: the rise from dark and the fall to dark differ by up to 0.82% of the edge (design notes, "The long-pattern check, like with like") |
| R5 lesser: zt_fast's window, matplotlib unnamed, the eye bench's six arguments; the trim's final level from three 20 ns means | the datasheet states the window each corner and end uses; `make plots` installs matplotlib with pip and the README's tool list names it; one bench context (eyebench.Bench) that the eye and model benches' deck writers take; each edge's approach a least-squares fit of one decaying exponential over the last 500 ns of its hold (scipy), refused above 5e-6 of the edge in rms misfit | reading; tests/test_stepeye.py (a clean exponential's final level and time constant recovered; two exponentials 20% at 0.2 us beside 2% at 4 us refused; a weaker second exponential listed as a known miss); the decks written before and after the context change compared byte for byte (development run) | zt_fast 61.23 dBohm at ss_cold, 58.76 at ff_cold, 100 C, 1.32 V (CI); the trim's codes unchanged by the new fit (CI): each |tail| within 0.11 point of the previous CI's (0.04 at the kept codes); at ss_cold the worse excursion of code 1 is now the fall's creep at 300 ns (-4.71%) where it was the rise's hump at 45 ns (+4.72%), two excursions of nearly one size |
| After R5: the power-up rule let CAL rise before VBD settled | none in the circuit; CAL waits 1 us after the supply is up (README, datasheet) | reading | documents only; no bench raises CAL soon after a supply ramp |
