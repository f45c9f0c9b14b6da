"""The eye bench of eqtia: the production trim, calibration and a PRBS7 eye, and the long-pattern eyes.

Run by signoff as a command bench (`python3 -m eqtia.eyebench`) once for each
corner, in the project's root, with SIGNOFF_HEADER (models, temperature, vdd),
SIGNOFF_NETLIST (the leaf cells) and SIGNOFF_DIR (this run's folder) set.
Everything is simulated on the transistors of the whole IP, with the bench
photodiode (benches/photodiode.spice) and the calibration logic in d_cosim.

1. Trim. For each EQ code 0..7, a trim run: the step run of (4) with 2 us
   holds, no fine points, 500 ps the largest step. CAL is held low and CLK
   runs for 8 cycles, so the logic resets to its mid code 100000 by about
   140 ns (its outputs are unknown before, and the bridges drive them at
   VDD/2), with the comparator's clock stopped; the light is dark until
   200 ns, then steps to 20 uA and back. eqtia.trim reads each code's tail:
   the largest |residual| from 20 to 300 ns after each edge, referred to the
   final level that eqtia.stepeye fits at the end of each hold, a share of
   the edge, signed (creep < 0 < overshoot), the worse of the two edges. The
   code with the smallest |tail| is kept. A level still moving, an approach
   that is not one decaying exponential or a record cut short fail the bench.
   Two runs at a time.
2. Eye. With that code, from the mean-light operating point: CLK at 50 MHz,
   CAL low for 6 cycles, then high; the logic calibrates under mean light;
   after DONE, PRBS7 at 1 Gb/s, 0/20 uA, 100 ps edges, for three periods.
   eye_pct, bit_errors and the eye's centre come from the last two periods
   (eqtia.eye); the run goes on for the 8-bit delay search past the pattern,
   and every bit counts.
3. Noise in the eye. The front end at the same operating point (mean light,
   the trimmed code, the calibrated DAC code held, fast range, comparator
   idle) in a .noise run: the output's rms noise over 1 kHz-10 GHz. q_eye is
   the eye's inner half-opening over that noise: an estimate from .noise,
   since the transient is noiseless (the photocurrent's shot noise is not
   modelled).
4. Long patterns. Beside the eye run, a step run at the same code: the whole
   IP as the trim runs build it (CAL low, the clock for 8 cycles, the logic
   reset to its mid code 100000), dark until 200 ns, then the light ramps
   (100 ps) to 20 uA, holds 4 us, ramps back to dark and holds 4 us again.
   The photodiode's slowest time constant is about 0.84 us at 27 C; at tt the
   levels then stand 0.03% of the edge short of their final values, which
   eqtia.stepeye fits (one decaying exponential over the last 500 ns of each
   hold). The light source has a point every 50 ps over the first 250 ns
   after each edge (its corners are time points: the step there is at most
   the eye run's 50 ps), and the record must hold them; 500 ps is the largest
   step elsewhere. From the rise's and the fall's responses, by superposition
   (eqtia.stepeye), two kinds of figure:
   - the long-pattern eyes, each the pattern's periodic steady state with
     every bit of the period counted and the eye of eqtia.eye: PRBS15 and
     PRBS7 at 1 Gb/s (eye_prbs15_pct, eye_prbs7_sup_pct) and PRBS7 at 2 Gb/s
     (eye_2g_sup_pct; the step run's light edges are 100 ps). No check on
     them here: the rows judge them.
   - the replay (eye_prbs7_replay_pct): the eye run's own stimulus re-created
     from the same responses (from the mean-light state, the same light PWL,
     three PRBS7 periods, the last two read, the same phase and delay search
     as (2)), each change of the light carrying the part of the step response
     that the rise and the fall turned over share (eqtia.stepeye says why not
     each its own). It must lie within 1 point of the transient eye (2),
     either way, or the bench fails: the check that the circuit is linear
     enough for the method. The periodic PRBS7 eye is another measurement (the transient
     starts at the mean-light state and its slow part has not reached the
     periodic steady state), so it is not held against (2).

Prints, for each code N, tail_codeN_pct (its tail, which the pick uses); then
eq_code (the kept code), and at it tail_pct (its tail: the tail_trim row),
tail_at_ns (where that residual lies, ns after its edge) and tail_edge (0 the
rise, 1 the fall); then cal_code, cal_half,
eye_pct, bit_errors, eye_centre_mv, done_ns, vn_out_uv and q_eye; then
eye_prbs15_pct (PRBS15, periodic), eye_prbs7_sup_pct (PRBS7, periodic),
eye_2g_sup_pct (PRBS7 at 2 Gb/s, periodic), eye_prbs7_replay_pct (the eye
run's stimulus replayed), replay_minus_eye_pts (the replay less eye_pct,
points, signed), step_asym_pct (the largest difference of the fall's response
from the rise's turned over, a share of the edge), step_hold_us and
step_run_s (the step run's wall time).

With --all-codes (the bench eye_codes, outside CI: make eye-vs-code) the
trim runs as above and then the eye (2) and the step run (4) at every code,
printing eye_codeN_pct, eye15_codeN_pct (PRBS15, periodic), eye7sup_codeN_pct
(PRBS7, periodic) and eye7replay_codeN_pct (the eye run replayed, within 1
point of eye_codeN_pct at every code or the bench fails), eye_best_code and
eye15_best_code (the code of the largest eye of each pattern, the lowest on a
tie), pick_off_codes (how far the trim's code lies from eye_best_code), and
eye_loss_pct and eye15_loss_pct (the best code's eye less the trim's code's,
points, for each pattern).

With --range-switch (the bench eye_range) there is no trim: EQ code 4; the
logic calibrates in the fast range, then HG rises, CAL is held low for 6
cycles and raised again, the logic calibrates anew in the high-gain range
under the same mean light, and the PRBS7 eye is taken in that range at
250 Mb/s, which its bandwidth carries (cal_code_high, eye_high_pct,
bit_errors_high). It shows the rule stated at
the CAL pin: calibrate again after any change of HG or of the mean light.
Any failed simulation or measurement exits non-zero.
"""

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from eqtia import MeasureError
from eqtia.eye import eye_metrics
from eqtia.prbs import prbs7, prbs15, pwl
from eqtia.stepeye import StepResponse, pattern_eye, replay_eye
from eqtia.trim import pick_code, step_tail
from eqtia.waves import read_wrdata

BIT = 1e-9              # 1 Gb/s
BIT_2G = 0.5e-9         # 2 Gb/s: PRBS7's periodic eye from the step run (its light edges are EDGE)
PRBS7_BITS = 127        # one PRBS7 period: the eye run reads all its periods but the first
EDGE = 100e-12          # light edges
MEAN_UA = 10.0          # mean light, uA (1 V of the light node = 1 uA)
HIGH_UA = 20.0          # a one; a zero is dark
CLK_PERIOD = 20e-9      # 50 MHz calibration clock
CAL_RISE = 120e-9       # CAL low for 6 clock cycles first
DONE_BY = CAL_RISE + 20 * CLK_PERIOD
HIGH_GAIN_BIT = 4e-9    # 250 Mb/s in the high-gain range (its bandwidth row is 150 MHz)
RANGE_SWITCH_CODE = 4  # the code the ac, noise and stb benches hold (tt's trim keeps 3); the range-switch run does no trim of its own
TRIM_START = 200e-9     # dark until the logic has reset (CAL low 4 cycles after its synchroniser) and the IDAC settled
# Each hold of a trim run: long enough for stepeye's fitted final levels (an
# exponential over the hold's last 500 ns, and a level 500 ns before its end);
# the tail's window ends 300 ns after the edge.
TRIM_HOLD = 2e-6
# The trim runs' clock stops low after the logic's reset: with CAL low the
# comparator's clock is gated off (rtl/sar.sv, cclk), so only the logic's input
# buffer would toggle, and its edges would only add time points. At tt, code 0,
# on the extracted core the tail read -30.79% with the clock stopped from the
# start and -30.65% with it running; a 500 ps largest step read -30.80% against
# -30.79% at 100 ps, in a fifth of the time.
TRIM_CLOCK_CYCLES = 8   # 160 ns: CAL low for 4 samples after the synchroniser resets the logic
TRIM_STEP = 500e-12     # the trim runs' largest time step; the light's PWL corners are time points
TRIM_EDGES = [TRIM_START, TRIM_START + TRIM_HOLD]   # the starts of the light's ramps
TRIM_END = TRIM_START + 2 * TRIM_HOLD
STEP_RISE = TRIM_START  # the step run: dark until the logic has reset and the IDAC settled ...
# Each hold of the step run. At tt, code 5, on the extracted core the holds read PRBS15's eye
# (stepeye's final values extrapolated, by its three-level fit then) 65.14% at 2 us, 64.35% at 3 us, 64.18% at 4 us, and
# PRBS7's 84.47, 84.52, 84.53%: 4 us, the levels' approach then at 0.03% of the edge.
STEP_HOLD = 4e-6
STEP_FINE = 250e-9      # after each edge, a light-source point every 50 ps for 250 ns ...
STEP_FINE_DT = 50e-12   # ... so that the time step there is at most the eye run's
STEP_STEP = 500e-12     # the largest time step elsewhere, as the trim runs'
STEP_EDGES = [STEP_RISE, STEP_RISE + STEP_HOLD]   # the starts of the light's ramps
STEP_END = STEP_RISE + 2 * STEP_HOLD
SUP_AGREE = 1.0         # the eye run's stimulus replayed by superposition within 1 point of the transient eye
MAX_DELAY_BITS = 8      # the eye's latency search (eqtia.eye)
JOBS = 2                # simulations at a time inside one corner's run
VVP = "sarlogic.vvp"    # the compiled logic, linked into the run folder


@dataclass(frozen=True)
class Bench:
    """What every deck of one corner's run shares: the run's folder, the header
    (models, temperature, vdd), the leaf cells' netlist, the IP's top level as
    written into the folder, the project's root and the supply (V)."""
    folder: Path
    header: Path
    netlist: Path
    top: Path
    root: Path
    vdd: float


def main(range_switch=False, all_codes=False):
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    bench = Bench(folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                  write_top(root, folder), root, float(os.environ["SIGNOFF_VDD"]))

    if range_switch:
        code = RANGE_SWITCH_CODE
    else:
        tails = trim(bench)
        code = pick_code({c: tails[c][0] for c in tails})
        peak, edge, at = tails[code]
        print(f"tail_pct = {100 * peak:.4g}", flush=True)
        print(f"tail_at_ns = {at * 1e9:.4g}", flush=True)
        print(f"tail_edge = {edge}", flush=True)
    print(f"eq_code = {code}", flush=True)

    plan = Schedule(range_switch)
    if all_codes:
        def one(job):
            kind, c = job
            if kind == "eye":
                return receive(bench, c, plan, f"eye{c}")[0]["eye_pct"]
            return step_eyes(bench, c, plan, f"step{c}")
        jobs = [(kind, c) for c in range(8) for kind in ("eye", "step")]
        got = dict(zip(jobs, parallel(one, jobs)))
        eyes = {c: got["eye", c] for c in range(8)}
        eyes15 = {c: got["step", c]["eye15"] for c in range(8)}
        for c in range(8):
            print(f"eye_code{c}_pct = {eyes[c]:.4g}")
            print(f"eye15_code{c}_pct = {eyes15[c]:.4g}")
            print(f"eye7sup_code{c}_pct = {got['step', c]['eye7']:.4g}")
            print(f"eye7replay_code{c}_pct = {got['step', c]['replay']:.4g}")
        best, loss = best_code(eyes, code)
        best15, loss15 = best_code(eyes15, code)
        print(f"eye_best_code = {best}")
        print(f"eye15_best_code = {best15}")
        print(f"pick_off_codes = {abs(code - best)}")
        print(f"eye_loss_pct = {loss:.4g}")
        print(f"eye15_loss_pct = {loss15:.4g}")
        for c in range(8):
            agree(eyes[c], got["step", c]["replay"], f" at code {c}")
        return

    if range_switch:
        eye, cal_code, cal_half = receive(bench, code, plan, "eye")
    else:   # the transient eye and the step run side by side
        (eye, cal_code, cal_half), step = parallel(lambda run: run(), [
            lambda: receive(bench, code, plan, "eye"),
            lambda: step_eyes(bench, code, plan, "step")])
    tag = "_high" if range_switch else ""
    print(f"cal_code{tag} = {cal_code}")
    print(f"cal_half{tag} = {cal_half}")
    print(f"eye{tag}_pct = {eye['eye_pct']:.4g}")
    print(f"bit_errors{tag} = {eye['bit_errors']}")
    print(f"eye{tag}_centre_mv = {1e3 * eye['centre']:.4g}")
    print(f"eye{tag}_delay_bits = {eye['delay_bits']}")
    print(f"eye{tag}_swing_mv = {1e3 * (eye['mean_one'] - eye['mean_zero']):.4g}")
    if not range_switch:
        vn = output_noise(bench, code, cal_code, cal_half)
        print(f"vn_out_uv = {vn * 1e6:.4g}")
        print(f"q_eye = {0.5 * (eye['inner_one'] - eye['inner_zero']) / vn:.4g}")
        print(f"eye_prbs15_pct = {step['eye15']:.4g}")
        print(f"eye_prbs7_sup_pct = {step['eye7']:.4g}")
        print(f"eye_2g_sup_pct = {step['eye2g']:.4g}")
        print(f"eye_prbs7_replay_pct = {step['replay']:.4g}")
        print(f"replay_minus_eye_pts = {step['replay'] - eye['eye_pct']:.4g}")
        print(f"step_asym_pct = {100 * step['asym']:.4g}")
        print(f"step_hold_us = {STEP_HOLD * 1e6:.4g}")
        print(f"step_run_s = {step['seconds']:.4g}")
        agree(eye["eye_pct"], step["replay"])


def best_code(eyes, pick):
    """(the code of the largest eye, the lowest code on a tie; how far the eye at
    `pick` lies below it, points) of {code: eye_pct}."""
    best = max(sorted(eyes), key=lambda c: (eyes[c], -c))
    return best, eyes[best] - eyes[pick]


def agree(eye_pct, replay_pct, where=""):
    """The eye run's stimulus replayed by superposition of the step responses must
    give the transient eye within SUP_AGREE points, either way: the check that the
    circuit is linear enough for the eyes by superposition."""
    if not abs(replay_pct - eye_pct) <= SUP_AGREE:
        raise MeasureError(f"the eye run's PRBS7 replayed by superposition of the step responses, {replay_pct:.4g}%, "
                           f"differs from the transient eye, {eye_pct:.4g}%, by more than {SUP_AGREE:g} point{where}: "
                           "the circuit is not linear enough for the eyes by superposition")


def parallel(job, items):
    """job over items, JOBS simulations at a time; results in the items' order."""
    with ThreadPoolExecutor(JOBS) as pool:
        return list(pool.map(job, items))


def trim(bench):
    """The trim runs of every code; prints each code's tail and returns
    {code: (tail, its edge, its time after the edge)} (eqtia.trim.step_tail)."""
    def one(code):
        t, (y,) = simulate(bench.folder, f"trim{code}", deck_trim(bench, code), 1, TRIM_END)
        return code, step_tail(StepResponse(t, y, *TRIM_EDGES, TRIM_END))
    got = dict(parallel(one, range(8)))
    for code in range(8):
        print(f"tail_code{code}_pct = {100 * got[code][0]:.4g}", flush=True)
    return got


def step_eyes(bench, code, plan, name):
    """The step run at one code, and from it by superposition (eqtia.stepeye):
    the periodic eyes of PRBS15 and PRBS7 at BIT and of PRBS7 at BIT_2G, and the
    eye run's own stimulus (plan's) replayed. Returns {eye15, eye7, eye2g,
    replay (eye_pct each), asym (the rise against the fall turned over, a share
    of the edge), seconds (the run's)}."""
    start = time.monotonic()
    t, (y,) = simulate(bench.folder, name, deck_step(bench, code, name), 1, STEP_END)
    seconds = time.monotonic() - start
    check_fine(t, STEP_EDGES, STEP_FINE, STEP_FINE_DT)
    step = StepResponse(t, y, *STEP_EDGES, STEP_END)
    eye = lambda bits, bit: pattern_eye(step, bits, bit, max_delay_bits=MAX_DELAY_BITS)["eye_pct"]
    bits, read, t_first = eye_bits(plan)
    replay = replay_eye(step, eye_light(bits, plan.bit, plan.prbs_start), HIGH_UA, EDGE, read, plan.bit, t_first,
                        max_delay_bits=MAX_DELAY_BITS)["eye_pct"]
    return {"eye15": eye(prbs15(), BIT), "eye7": eye(prbs7(), BIT), "eye2g": eye(prbs7(), BIT_2G),
            "replay": replay, "asym": step.asymmetry(), "seconds": seconds}


def check_fine(t, edges, span, dt):
    """The record must hold a time point at least every dt over `span` after each edge."""
    for e in edges:
        inside = t[(t > e) & (t < e + span)]
        gap = np.diff(np.concatenate(([e], inside, [e + span]))).max()
        if not gap <= dt * (1 + 1e-6):
            raise MeasureError(f"the step record has a gap of {gap * 1e12:.4g} ps within {span * 1e9:g} ns after "
                               f"the edge at {e * 1e9:g} ns: more than {dt * 1e12:g} ps")


def eye_bits(plan):
    """The eye run's PRBS7: (the bits sent, plan.periods periods; the bits the eye
    reads, all but the first period; when the first of those starts at the light)."""
    bits = prbs7() * plan.periods
    return bits, bits[PRBS7_BITS:], plan.prbs_start + PRBS7_BITS * plan.bit


def eye_light(bits, bit, start):
    """An eye run's light PWL (uA): the mean light from the start, then the bits
    of `bit` seconds from `start` (eqtia.prbs.pwl), the first change a ramp of
    EDGE from the mean that ends at `start`."""
    return [(0.0, MEAN_UA), (start - EDGE, MEAN_UA)] + pwl(bits, bit, EDGE, 0.0, HIGH_UA, t0=start)


def receive(bench, code, plan, name):
    """Calibration and the PRBS7 eye at one code: returns (eye_metrics, cal_code, cal_half)."""
    bits, read, t_first = eye_bits(plan)
    stop = plan.prbs_start + (len(bits) + MAX_DELAY_BITS + 1) * plan.bit
    t, (vp, vn, done, half, *dac) = simulate(bench.folder, name, deck_eye(bench, code, bits, plan, stop, name), 10,
                                             stop)
    print(f"done_ns = {plan.check_done(t, done, bench.vdd) * 1e9:.4g}")
    cal_code = sum((level[-1] > bench.vdd / 2) << k for k, level in enumerate(dac))
    cal_half = int(half[-1] > bench.vdd / 2)
    eye = eye_metrics(t, vp - vn, read, plan.bit, t_first, max_delay_bits=MAX_DELAY_BITS)
    return eye, cal_code, cal_half


class Schedule:
    """When CAL and HG move in the eye run, and when the PRBS starts.

    The plain run calibrates once, in the fast range. The range-switch run
    calibrates in the fast range, then sets HG (high gain), holds CAL low for
    6 clock cycles (the logic resets), raises it again and calibrates anew under
    the same mean light, and receives the PRBS in the high-gain range. That
    range's bandwidth (row: 150 MHz) carries 250 Mb/s, not 1 Gb/s, so its PRBS7
    runs at 250 Mb/s for two periods and the eye is taken over the second."""

    def __init__(self, range_switch):
        self.range_switch = range_switch
        # largest time step: 20 a bit at 1 Gb/s (at tt on the extracted core the eye read
        # 83.445% against 83.450% with 50 a bit, in half the time), 40 a bit at 250 Mb/s
        self.bit, self.periods, self.step = (HIGH_GAIN_BIT, 2, 100e-12) if range_switch else (BIT, 3, 50e-12)
        self.cal = [(0.0, 0), (CAL_RISE, 1)]
        self.hg = [(0.0, 0)]
        self.done_by = [DONE_BY]
        if range_switch:
            switch = DONE_BY + 20e-9
            self.hg.append((switch, 1))
            self.cal += [(switch, 0), (switch + 6 * CLK_PERIOD, 1)]
            self.done_by.append(switch + 6 * CLK_PERIOD + 20 * CLK_PERIOD)
        self.prbs_start = self.done_by[-1] + 20e-9

    def check_done(self, t, done, vdd):
        """DONE rises by each deadline (and falls in the reset between); returns its last rise."""
        high = done > vdd / 2
        rises = [t[i] for i in range(1, len(t)) if high[i] and not high[i - 1]]
        if len(rises) != len(self.done_by) or any(r > by for r, by in zip(rises, self.done_by)):
            raise MeasureError(f"DONE rose at {[round(r * 1e9, 1) for r in rises]} ns, due by "
                               f"{[round(b * 1e9) for b in self.done_by]} ns")
        return rises[-1]


def write_top(root, folder):
    """The IP's top level, with the logic's compiled file named by a link in the run folder
    (ngspice lowers the case of a path in sim_args)."""
    link = folder / VVP
    link.unlink(missing_ok=True)
    link.symlink_to(root / "build/rtl/sar.vvp")
    sar = (root / "spice/sar.spice").read_text()
    if "$ROOT/build/rtl/sar.vvp" not in sar:
        raise MeasureError("spice/sar.spice does not name $ROOT/build/rtl/sar.vvp")
    (folder / "sar.spice").write_text(sar.replace("$ROOT/build/rtl/sar.vvp", VVP))
    top = (root / "spice/eqtia.spice").read_text()
    (folder / "eqtia.spice").write_text(top)
    return folder / "eqtia.spice"


def front(bench, code, hg="xhg HG logic_in level=0"):
    """The lines every deck shares: models, cells, supply, photodiode, range and EQ pins."""
    eq = [(code >> k) & 1 for k in (2, 1, 0)]
    return [
        f".include {bench.header}",
        f".include {bench.netlist}",
        f".include {bench.top}",
        f".include {bench.root}/benches/photodiode.spice",
        f".include {bench.root}/benches/harness.spice",
        f".param vdd={bench.vdd}",
        "vdd VDD 0 {vdd}",
        "xpd PD 0 light photodiode",
        hg,
        *(f"x{name} {name.upper()} logic_in level={level}" for name, level in zip(("eq2", "eq1", "eq0"), eq)),
    ]


def common(bench, code, cal, clk, hg="xhg HG logic_in level=0"):
    return "\n".join([
        *front(bench, code, hg),
        cal, clk,
        "xdut VDD 0 PD OUTP OUTN HG EQ2 EQ1 EQ0 CAL DONE CLK IBIAS eqtia",
    ])


def clock(vdd, cycles=None):
    """CLK at 50 MHz through 100 ohm, 100 ps edges; with cycles, that many periods and then low."""
    if cycles is None:
        return (f"vclk clks 0 pulse(0 {vdd} 0 100p 100p {CLK_PERIOD / 2 - 100e-12:.6g} {CLK_PERIOD:.6g})\n"
                "rclk clks CLK 100")
    points = []
    for k in range(cycles):
        t0 = k * CLK_PERIOD
        points += [(t0, 0.0), (t0 + 100e-12, vdd), (t0 + CLK_PERIOD / 2, vdd), (t0 + CLK_PERIOD / 2 + 100e-12, 0.0)]
    return source("vclk", "clks", points) + "\nrclk clks CLK 100"


def source(name, node, points):
    """A PWL voltage source, eight points a line."""
    pairs = [f"{t:.9g} {v:.6g}" for t, v in points]
    lines = [f"{name} {node} 0 pwl("] + ["+ " + " ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]
    return "\n".join(lines) + "\n+ )"


def deck_light(bench, code, title, name, light, stop, largest_step):
    """A run of the whole IP with CAL low and the clock for TRIM_CLOCK_CYCLES (the
    logic resets to its mid code), under the light PWL points `light`; writes
    NAME.txt, the output vd = v(outp) - v(outn)."""
    return "\n".join([
        title,
        common(bench, code, "xcal CAL logic_in level=0", clock(bench.vdd, TRIM_CLOCK_CYCLES)),
        source("vlight", "light", light),
        ".control",
        "save v(outp) v(outn)",
        f"tran 20p {stop:.6g} 0 {largest_step:.3g}",
        "let vd = v(outp) - v(outn)",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.txt vd",
        ".endc", ".end", ""])


def deck_trim(bench, code):
    """The trim run: the step run's light with TRIM_HOLD holds, no fine points,
    TRIM_STEP the largest time step. Writes trimCODE.txt."""
    return deck_light(bench, code, f"eqtia trim run, EQ code {code}", f"trim{code}",
                      step_light(TRIM_EDGES, TRIM_END, 0.0), TRIM_END, TRIM_STEP)


def deck_step(bench, code, name="step"):
    """The step run: dark until STEP_RISE, the light ramps over EDGE to HIGH_UA,
    holds STEP_HOLD, ramps back to dark and holds STEP_HOLD again; a light point
    every STEP_FINE_DT over STEP_FINE from the start of each ramp (the PWL's
    corners are time points), STEP_STEP the largest time step elsewhere. Writes
    NAME.txt."""
    return deck_light(bench, code, f"eqtia step run, EQ code {code}", name,
                      step_light(STEP_EDGES, STEP_END, STEP_FINE), STEP_END, STEP_STEP)


def step_light(edges, end, fine):
    """Light PWL points: dark, up to HIGH_UA over EDGE at edges[0], back to dark at
    edges[1], held until end; with fine > 0 a point every STEP_FINE_DT over fine
    from the start of each ramp."""
    light = [(0.0, 0.0)]
    for e, (a, b) in zip(edges, ((0.0, HIGH_UA), (HIGH_UA, 0.0))):
        times = e + np.arange(round(max(fine, EDGE) / STEP_FINE_DT) + 1) * STEP_FINE_DT if fine else [e, e + EDGE]
        light += [(x, float(np.interp(x, [e, e + EDGE], [a, b]))) for x in times]
    light.append((end, 0.0))
    return light


def deck_noise(bench, code, cal_code, cal_half):
    """The front end at the eye's operating point: mean light, fast range, the
    trimmed EQ code, the calibrated DAC code (with its half bit) held,
    comparator idle."""
    dac = [(cal_code >> k) & 1 for k in range(6)]
    return "\n".join([
        f"eqtia eye noise run, EQ code {code}, DAC code {cal_code}",
        *front(bench, code),
        f"vlight light 0 dc {MEAN_UA} ac 1",
        *(f"xd{k} d{k} logic_in level={bit}" for k, bit in enumerate(dac)),
        *(f"xdb{k} db{k} logic_in level={1 - bit}" for k, bit in enumerate(dac)),
        f"xdh dh logic_in level={cal_half}",
        f"xdbh dbh logic_in level={1 - cal_half}",
        "xcclk cclk logic_in level=0",
        "xswp swp logic_in level=0",
        "xdut PD PD rin rin OUTP OUTN HG EQ2 EQ1 EQ0 d0 d1 d2 d3 d4 d5 dh",
        "+ db0 db1 db2 db3 db4 db5 dbh cclk swp q IBIAS VDD 0 eqtia_afe",
        ".control",
        "noise v(outp,outn) vlight dec 20 1k 10G",
        "setplot noise2",
        "let vn_out_v = onoise_total",
        "echo vn_out_v = $&vn_out_v",
        ".endc", ".end", ""])


def output_noise(bench, code, cal_code, cal_half):
    """The output's rms noise (V) at the eye's operating point, from .noise."""
    deck = bench.folder / "noise.sp"
    deck.write_text(deck_noise(bench, code, cal_code, cal_half))
    words = run_ngspice(bench.folder, deck)
    values = [line.split("=", 1)[1] for line in words.splitlines() if line.startswith("vn_out_v =")]
    try:
        vn = float(values[-1])
    except (IndexError, ValueError):
        raise MeasureError(f"the noise run printed no vn_out_v; see {bench.folder / 'noise.log'}")
    if not vn > 0:
        raise MeasureError(f"the noise run gave vn_out_v = {vn}")
    return vn


def steps(name, node, events, vdd):
    """A CMOS level that steps at the given times, through 100 ohm with 100 ps edges."""
    points = [(0.0, events[0][1] * vdd)]
    for time, level in events[1:]:
        points += [(time, points[-1][1]), (time + EDGE, level * vdd)]
    return source(f"v{name}", f"{name}s", points) + f"\nr{name} {name}s {name.upper()} 100"


def deck_eye(bench, code, bits, plan, stop, name="eye"):
    """The eye run: calibration under mean light, then `bits` (eye_light) until stop."""
    light = eye_light(bits, plan.bit, plan.prbs_start)
    nodes = "v(xdut.dh) " + " ".join(f"v(xdut.d{k})" for k in range(6))
    hg = steps("hg", "HG", plan.hg, bench.vdd) if plan.range_switch else "xhg HG logic_in level=0"
    text = common(bench, code, steps("cal", "CAL", plan.cal, bench.vdd), clock(bench.vdd), hg)
    return "\n".join([
        f"eqtia eye run, EQ code {code}" + (", range switched and recalibrated" if plan.range_switch else ""),
        text,
        source("vlight", "light", light),
        ".control",
        f"save v(outp) v(outn) v(done) {nodes}",
        f"tran 10p {stop:.6g} 0 {plan.step:.3g}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.txt v(outp) v(outn) v(done) {nodes}",
        ".endc", ".end", ""])


def run_ngspice(folder, deck):
    """ngspice -b on a deck in the run folder; returns its log, or raises on any failure."""
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    words = log.read_text(errors="replace")
    if done.returncode != 0 or "Error" in words or "Timestep too small" in words:
        raise MeasureError(f"ngspice failed on {deck.name}; see {log}")
    return words


def simulate(folder, name, text, columns, stop):
    """Run a transient deck that writes NAME.txt; returns its waveform, which must
    reach the deck's stop time."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run_ngspice(folder, deck)
    t, cols = read_wrdata(folder / f"{name}.txt", columns)
    if t[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{name}: the waveform ends at {t[-1]:.6g} s, before the run's stop at {stop:.6g} s")
    return t, cols


if __name__ == "__main__":
    try:
        main(range_switch="--range-switch" in sys.argv[1:], all_codes="--all-codes" in sys.argv[1:])
    except (MeasureError, OSError, KeyError) as error:
        print(f"eye bench failed: {error}", file=sys.stderr)
        sys.exit(1)
