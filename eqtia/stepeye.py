"""The eye of a long pattern from the light step responses, by superposition.

A step run records the output y(t) from dark (light 0) to the light of a one
and back: the light rises at t_rise (the start of its ramp), holds for several
diffusion time constants, falls at t_fall and holds again until t_end.

A periodic pattern b (one value a bit period T; the light ramps at the start
of each bit that differs from the one before, as eqtia.prbs.pwl draws it) gives

    y(t) = y_dark + R b(t) + sum over rises k of hr(t - kT)
                           + sum over falls k of hf(t - kT)

where b(t) is the pattern as an ideal square wave, R the rise's height and hr,
hf the rise's and the fall's responses less their final values (both decay
to zero). For a linear circuit this is the circuit's own response to the
pattern; each rise carries the rise's response and each fall the fall's, so a
circuit whose edges differ keeps that difference.

The final values are where the levels go, not where they stand when the hold
ends. Over a long pattern every edge of the last microseconds adds its tail:
a rise referred to a level 0.1% short of its end, and a fall that still
carries the rise's last 0.1%, each add 0.1% of the edge for as long as they
are read, and the sum follows the pattern's density of edges. Read so, a
linear circuit with a tenth of its step in a 0.84 us tail, held 3 us, gives
PRBS15's eye as 41% against its 67%. So over the last 500 ns of each hold
one decaying exponential, a + b exp(-t/tau), is fitted by least squares on
the record's own samples (scipy.optimize): the final value a, what is left of
it, its time constant. With

    y_dark  = the level before t_rise (the run starts there at rest)
    y_light = the rise's final value                  R = y_light - y_dark
    c(t)    = what is left of the rise's approach at t (after t_fall the rise
              goes on under the fall)
    y_back  = the final value of y + c at the end of the record

the responses are

    hr(x) = y(t_rise + x) - y_light
    hf(x) = y(t_fall + x) + c(t_fall + x) - y_back

read on the record up to `usable` after their edge (the hold less the span
where the last level is read) and beyond it the approaches' exponentials. The
sums run over every edge of the periodic pattern (the responses folded onto
one period; a tail's periods past the first summed as a geometric series) by
FFT.

The waveform is built at n_phases samples a bit over one period plus the eye's
delay search, and its eye is eqtia.eye.eye_metrics's, the same definition as
the transient eye: every bit of the period counts.

Two figures come from the same responses, and they are different measurements:

- pattern_eye: the pattern's periodic steady state (the pattern repeated for
  ever), every bit of one period counted. This is the long-pattern eye
  (eye_prbs15_pct, eye_prbs7_sup_pct, eye_2g_sup_pct of the eye bench).
- replay_eye: the eye run's own stimulus re-created (replay): the light at
  its first level for long before (the output at rest there), then every
  change of the light PWL that the eye run draws, each a ramp of the step
  run's edge, adding its share of the step's linear part, hl = (hr - hf) / 2;
  read with the transient eye's bits, phases and delay search. The transient
  eye run starts at the mean light and reads its second and third PRBS7
  periods, whose slow part has not reached the periodic steady state: the
  replay is the figure to hold against it (eye_prbs7_replay_pct), the check
  that the circuit is linear enough for the method.

  The replay does not add hr at each rise and hf at each fall. Their sum,
  hr + hf (the rise from dark and the fall to dark differ: the circuit's
  even-order part, up to 0.22% of the edge at tt and 0.82% at ss_cold on the
  extracted core), is added once for every rise and fall, about 0.1% of the
  edge for some 300 ns each; from rest, over PRBS7's 64 changes a period, it
  builds up into a drift: the level so replayed, less the transient's, moves
  by 1.6% of the edge (tt) and 3.6% (ss_cold) from the second period to the
  third (by 0.0% with hl), and the eye so replayed read 0.16 and 1.52 points
  under the transient one, against 0.23 and 0.34 over it with hl (`signoff
  sim signoff/eqtia.toml eye --corner tt,ss_cold`, extracted core, codes 3
  and 1). In the periodic steady state the same sum adds a level that follows
  the pattern's local density of changes: pattern_eye keeps each edge's own
  response, and with hl in their place the periodic eyes of those records
  read PRBS7 93.20 and 92.02% (93.28 and 92.42 as kept) and PRBS15 86.90 and
  84.78% (88.25 and 85.11 as kept) at tt and ss_cold.

The measure refuses a record that does not cover its spans, a level that still
moves by more than 0.5% of the edge over the last 500 ns of a hold, an
approach that is not one decaying exponential (a least-squares misfit over
0.0005% of the edge rms, or a time constant over 5 us), a fall that does not
return to the dark level, a hold shorter than the pattern's longest run plus
the delay search, an edge with no height, and a pattern that is not 0/1 with
both values; the replay refuses a light change that is not a ramp of the step
run's edge and times past the record's usable hold after the light's first
change.
"""

import numpy as np
from scipy.optimize import least_squares

from . import MeasureError
from .eye import eye_metrics
from .waves import waveform

SPAN = 20e-9            # a settled level: the mean over 20 ns ...
GUARD = 1e-9            # ... ending 1 ns before the next edge or the record's end
SETTLE_BACK = 500e-9    # the last level and the one 500 ns before it ...
SETTLE_TOL = 0.005      # ... must not differ by more than 0.5% of the edge ...
SETTLE_FLOOR = 1e-5     # ... and below 0.001% of it the level has arrived: nothing is left to extrapolate
# The approach is fitted over the last 500 ns of each hold. Over the last 1 us
# of a 2 us hold (the trim's) the bench photodiode's two slowest modes (about
# 0.8 and 0.35 us) are both still there: one exponential missed them by 3.0e-5
# of the edge rms and put the final level 0.13% of the edge short; over the last
# 500 ns, 1.8e-6 rms and 0.07% short (ngspice on benches/photodiode.spice alone,
# a 20 uA step held 2 us: the misfit at 0, 27 and 100 C, the shortfall at 27 C
# against the level of a 30 us hold).
FIT_SPAN = 500e-9
FIT_POINTS = 50         # the fit needs 50 samples of the record in its span
# The fit's rms misfit, a share of the edge, over which the approach is not one
# decaying exponential. The photodiode's own approach misses one exponential by
# 1.7-1.8e-6 of the edge over FIT_SPAN at the end of a 2 us hold (0, 27 and
# 100 C, as above); the extracted core's trim records at tt by 0.7-1.5e-6
# (codes 7 to 0) and its 4 us step record by 1e-8 (`signoff sim
# signoff/eqtia.toml eye --corner tt`); the simulator's sample-to-sample
# scatter there is about 3e-6 of the edge, mostly averaged out by the fit.
# 5e-6 takes those with a factor of 2.8 or more and refuses an approach with
# a strong fast part beside a slow one (a fifth of the edge at 0.2 us and 2%
# at 4 us, 1.5 us holds: 1.2e-5). It cannot refuse every second exponential:
# a weak one that the fit bends around within the photodiode's own misfit
# goes by (tests/test_stepeye.py lists that miss).
MISFIT_MAX = 5e-6
TAU_MAX = 5e-6          # the longest time constant of an approach that is taken
TAU_SEARCH = (5e-9, 100e-6)   # the time constants the fit searches
RETURN_TOL = 0.01       # the fall returns to the dark level within 1% of the edge


def _level(t, y, t_end, span=SPAN):
    if t_end - span < t[0] or t_end > t[-1] * (1 + 1e-12):
        raise MeasureError(f"stepeye: the record ({t[0]:.4g}-{t[-1]:.4g} s) does not cover the level span "
                           f"{t_end - span:.4g}-{t_end:.4g} s: truncated run?")
    return float(np.mean(np.interp(np.linspace(t_end - span, t_end, 201), t, y)))


def fit_exponential(t, v, t_ref):
    """Least squares of v ~ a + b exp(-(t - t_ref)/tau) on the samples (t, v),
    each weighted by the time it stands for (a time average, whatever the
    simulator's steps). Returns (a, b, tau, rms misfit). The time constant is
    searched over TAU_SEARCH: on a grid first (on up to 2001 of the samples), a
    and b solved linearly at each tau, then all three refined on every sample
    by scipy.optimize.least_squares."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    span = t[-1] - t[0]
    edges = np.concatenate(([t[0]], 0.5 * (t[1:] + t[:-1]), [t[-1]]))
    w = np.sqrt(np.diff(edges) / span)
    x = (t - t_ref) / span                       # time in spans, 0 at t_ref
    v0, scale = v[-1], max(np.ptp(v), 1e-300)
    u = (v - v0) / scale

    pick = np.unique(np.linspace(0, x.size - 1, min(x.size, 2001)).round().astype(int))   # the grid's samples

    def solve(log_tau):
        xs, ws = x[pick], w[pick]
        m = np.column_stack((np.ones_like(xs), np.exp(-xs / np.exp(log_tau))))
        coef = np.linalg.lstsq(m * ws[:, None], u[pick] * ws, rcond=None)[0]
        return coef, float(np.sum((ws * (m @ coef - u[pick])) ** 2))

    lo, hi = np.log(TAU_SEARCH[0] / span), np.log(TAU_SEARCH[1] / span)
    grid = np.linspace(lo, hi, 121)
    k = int(np.argmin([solve(g)[1] for g in grid]))
    (a0, b0), _ = solve(grid[k])

    def residual(p):
        return w * (p[0] + p[1] * np.exp(-x / np.exp(p[2])) - u)

    got = least_squares(residual, [a0, b0, grid[k]], bounds=([-np.inf, -np.inf, lo], [np.inf, np.inf, hi]),
                        method="trf", x_scale=[1.0, 1.0, 1.0], xtol=1e-14, ftol=1e-15, gtol=1e-15, max_nfev=2000)
    a, b, log_tau = got.x
    rms = float(np.sqrt(np.sum(residual(got.x) ** 2) / np.sum(w ** 2))) * scale
    return v0 + a * scale, b * scale, float(np.exp(log_tau) * span), rms


class _Approach:
    """How a level approaches its final value at the end of a hold (on y + extra(t),
    extra a known part to add): one decaying exponential fitted by least squares
    on the record's samples over the last FIT_SPAN before t_end,

        y + extra = final - left exp(-(t - centre)/tau)        centre = t_end,

    refused when the level still moves by more than SETTLE_TOL of the edge over
    the last SETTLE_BACK, when the fit misses the samples by more than
    MISFIT_MAX of the edge rms, or when its time constant is over TAU_MAX. A
    level that moves by less than SETTLE_FLOOR of the edge over the last
    SETTLE_BACK has arrived: its final value is the last level, nothing left."""

    def __init__(self, t, y, t_end, height, what, extra=lambda time: 0.0):
        l1, l2 = (_level(t, y, e) + extra(e - SPAN / 2) for e in (t_end - SETTLE_BACK, t_end))
        d2 = l2 - l1
        if abs(d2) > SETTLE_TOL * abs(height):
            raise MeasureError(f"stepeye: the level {what} still moves by {100 * d2 / height:.2g}% of the edge over "
                               f"{SETTLE_BACK * 1e9:g} ns: the hold is too short for the diffusion tail")
        inside = (t >= t_end - FIT_SPAN) & (t <= t_end)
        if np.count_nonzero(inside) < FIT_POINTS:
            raise MeasureError(f"stepeye: {np.count_nonzero(inside)} samples in the last {FIT_SPAN * 1e9:g} ns "
                               f"{what}, need {FIT_POINTS} for the fit of its approach")
        ts = t[inside]
        a, b, tau, rms = fit_exponential(ts, y[inside] + extra(ts), t_end)
        self.misfit = rms / abs(height)
        if not self.misfit <= MISFIT_MAX:
            raise MeasureError(f"stepeye: the level {what} does not approach its end as one decaying exponential "
                               f"(the fit misses it by {100 * self.misfit:.2g}% of the edge rms over the last "
                               f"{FIT_SPAN * 1e9:g} ns, more than {100 * MISFIT_MAX:g}%)")
        self.centre, self.level = t_end, l2
        if abs(d2) <= SETTLE_FLOOR * abs(height):
            self.final, self.left, self.tau = l2, 0.0, 0.0
        else:
            if not tau <= TAU_MAX:
                raise MeasureError(f"stepeye: the level {what} does not approach its end as one decaying exponential "
                                   f"within {TAU_MAX * 1e6:g} us (the fit's time constant is {tau * 1e6:.3g} us)")
            self.final, self.left, self.tau = a, -b, tau

    def rest(self, time):
        """What is left of the approach at `time` (after the centre): left exp(-(time - centre)/tau)."""
        if self.tau == 0.0:
            return 0.0 * np.asarray(time, dtype=float)
        return self.left * np.exp(-(np.asarray(time, dtype=float) - self.centre) / self.tau)


class StepResponse:
    """The rise's and the fall's responses of one step record (see the module text).

    t, y: the record; t_rise, t_fall: the starts of the light's ramps; t_end:
    the end of the second hold (at most the record's end)."""

    def __init__(self, t, y, t_rise, t_fall, t_end):
        t, y = waveform(t, y, "stepeye")
        if not t[0] < t_rise < t_fall < t_end <= t[-1] * (1 + 1e-12):
            raise MeasureError(f"stepeye: need record start < t_rise < t_fall < t_end <= record end, got "
                               f"{t[0]:.4g}, {t_rise:.4g}, {t_fall:.4g}, {t_end:.4g}, {t[-1]:.4g} s")
        self.usable = min(t_fall - t_rise, t_end - t_fall) - GUARD - SPAN
        if self.usable <= 2 * SETTLE_BACK + SPAN:
            raise MeasureError(f"stepeye: holds of {(t_fall - t_rise) * 1e9:.4g} and {(t_end - t_fall) * 1e9:.4g} ns "
                               "are too short to read a settled level")
        dark = _level(t, y, t_rise - GUARD)
        step = _level(t, y, t_fall - GUARD) - dark
        if not abs(step) > 1e-9 * max(abs(step + dark), abs(dark), 1e-30):
            raise MeasureError("stepeye: the step has no height")
        self.rise = _Approach(t, y, t_fall - GUARD, step, "before the fall")
        self.height = self.rise.final - dark
        # after t_fall the rise's approach goes on under the fall: added back, the fall is its own
        self.fall = _Approach(t, y, t_end - GUARD, self.height, "at the end of the record", self.rise.rest)
        if abs(self.fall.final - dark) > RETURN_TOL * abs(self.height):
            raise MeasureError(f"stepeye: after the fall the level returns to "
                               f"{100 * (self.fall.final - dark) / self.height:.2g}% of the edge off the dark level")
        self.dark, self.light = dark, self.rise.final
        self.t, self.y = t, y      # the record
        self.t_rise, self.t_fall = t_rise, t_fall

    def deviation(self, edge, x):
        """hr (edge 0) or hf (edge 1) at x after that edge, read on the record
        (linear interpolation): the output's distance from the level the edge
        approaches, the fall's with the rise's remaining approach added back."""
        if edge == 0:
            return np.interp(self.t_rise + x, self.t, self.y) - self.rise.final
        return np.interp(self.t_fall + x, self.t, self.y) + self.rise.rest(self.t_fall + x) - self.fall.final

    def sampled(self, dx):
        """(hr, hf) at x = 0, dx, 2 dx, ... up to `usable` (see the module text)."""
        x = np.arange(int(self.usable / dx) + 1) * dx
        return self.deviation(0, x), self.deviation(1, x)

    def tails(self, x):
        """(hr, hf) at x past `usable`: the approaches' exponentials."""
        return -self.rise.rest(self.t_rise + x), -self.fall.rest(self.t_fall + x)

    def asymmetry(self):
        """The largest |hr(x) + hf(x)| over the usable span, a share of the edge:
        how far the fall differs from the rise turned over (0 for a linear circuit)."""
        hr, hf = self.sampled(self.usable / 20000)
        return float(np.max(np.abs(hr + hf)) / abs(self.height))


def longest_run(bits):
    """The longest run of equal bits in the periodic pattern."""
    b = list(bits)
    if len(set(b)) < 2:
        return len(b)
    k = b.index(1 - b[0])
    b = b[k:] + b[:k]                # start at a change, so no run wraps
    best = run = 1
    for a, c in zip(b, b[1:]):
        run = run + 1 if a == c else 1
        best = max(best, run)
    return best


def superpose(step, bits, bit_period, n_phases=32, max_delay_bits=8):
    """The pattern's periodic response from a StepResponse: (t, v), n_phases
    samples a bit, one period plus max_delay_bits + 1 bits, bit 0 starting at
    t = 0."""
    b = np.asarray(list(bits))
    if b.size < 4 or not np.all((b == 0) | (b == 1)) or b.min() == b.max():
        raise MeasureError("stepeye: the pattern must be 0/1 with both values, 4 bits or more")
    if not bit_period > 0 or n_phases < 1:
        raise MeasureError("stepeye: need bit_period > 0 and n_phases >= 1")
    need = (longest_run(b) + max_delay_bits + 1) * bit_period
    if step.usable < need:
        raise MeasureError(f"stepeye: the record's usable hold, {step.usable * 1e9:.4g} ns, is shorter than the "
                           f"pattern's longest run and the delay search ({need * 1e9:.4g} ns)")
    m = b.size * n_phases
    dx = bit_period / n_phases
    hr, hf = step.sampled(dx)
    # past `usable`, one period of each tail, the periods after it summed (geometric series)
    x = (hr.size + np.arange(m)) * dx
    wrap = [1 / (1 - np.exp(-m * dx / a.tau)) if a.tau > 0 else 0.0 for a in (step.rise, step.fall)]
    tr, tf = (wrap[k] * tail for k, tail in enumerate(step.tails(x)))
    prev = np.roll(b, 1)
    out = np.full(m, step.dark) + step.height * np.repeat(b, n_phases).astype(float)
    for h, edges in ((np.concatenate([hr, tr]), (b == 1) & (prev == 0)), (np.concatenate([hf, tf]), (b == 0) & (prev == 1))):
        folded = np.zeros(m)
        np.add.at(folded, np.arange(h.size) % m, h)
        train = np.zeros(m)
        train[np.flatnonzero(edges) * n_phases] = 1.0
        out += np.fft.irfft(np.fft.rfft(train) * np.fft.rfft(folded), m)
    extra = (max_delay_bits + 1) * n_phases
    v = np.resize(out, m + extra)          # the period repeated past its end
    return np.arange(v.size) * dx, v


def pattern_eye(step, bits, bit_period, n_phases=32, max_delay_bits=8):
    """eye_metrics of the superposed pattern (every bit of one period counted)."""
    t, v = superpose(step, bits, bit_period, n_phases, max_delay_bits)
    return eye_metrics(t, v, bits, bit_period, 0.0, n_phases=n_phases, max_delay_bits=max_delay_bits)


def light_ramps(light, full, ramp):
    """The changes of a light PWL [(t, light), ...] as (start, size) pairs, size a
    share of `full` (the step run's change of light, dark to a one), each a
    linear ramp over `ramp` seconds (the step run's own edge). Raises MeasureError
    on a point out of order or a change over another time."""
    pts = [(float(a), float(b)) for a, b in light]
    if len(pts) < 2 or not all(np.isfinite(pts).ravel()) or not full > 0 or not ramp > 0:
        raise MeasureError("stepeye: the replay needs a light PWL of 2 points or more, full > 0 and ramp > 0")
    ramps = []
    for (ta, la), (tb, lb) in zip(pts, pts[1:]):
        if not tb >= ta:
            raise MeasureError(f"stepeye: the light's points go back in time at {tb:.6g} s")
        if la != lb:
            if abs((tb - ta) - ramp) > 1e-6 * ramp:
                raise MeasureError(f"stepeye: the light changes over {(tb - ta) * 1e12:.4g} ps at {ta:.6g} s; the step "
                                   f"run's edge is {ramp * 1e12:.4g} ps: its response is not this change's")
            ramps.append((ta, (lb - la) / full))
    return ramps


def replay(step, light, full, ramp, t):
    """The output at the times t for the light PWL `light` (in the units of `full`,
    the step run's change from dark to a one, whose edges are ramps of `ramp`
    seconds), by superposition of the step run's linear part: the light's first
    level held since long before (the output at rest there), then each change
    of size s (a share of full, signed) adds s (height + hl(x)), x after the
    start of its ramp, where hl = (hr - hf) / 2 is the part of the rise's
    response that the fall's shares turned over (hr and hf read as
    StepResponse.deviation reads them; hl = hr = -hf for a linear circuit; see
    the module text for why not hr and hf each). Every response is read on the
    record: t must lie within `usable` of the first change, or MeasureError."""
    t = np.asarray(t, dtype=float)
    ramps = light_ramps(light, full, ramp)
    if t.ndim != 1 or t.size == 0 or not np.all(np.isfinite(t)):
        raise MeasureError("stepeye: the replay's times must be a non-empty 1-D array of finite values")
    if not ramps:
        raise MeasureError("stepeye: the light never changes: nothing to replay")
    first = ramps[0][0]
    if t.max() - first > step.usable:
        raise MeasureError(f"stepeye: the replay reaches {(t.max() - first) * 1e9:.4g} ns after the light's first "
                           f"change; the step record's responses cover {step.usable * 1e9:.4g} ns")
    out = np.full(t.shape, step.dark + step.height * float(light[0][1]) / full)
    for start, size in ramps:
        on = t >= start
        x = t[on] - start
        out[on] += size * (step.height + 0.5 * (step.deviation(0, x) - step.deviation(1, x)))
    return out


def replay_eye(step, light, full, ramp, bits, bit_period, t_first, n_phases=32, max_delay_bits=8):
    """eye_metrics of the replayed output (replay) for `bits`, sent from t_first:
    sampled at n_phases points a bit from t_first to the last bit's latest
    instant, with the transient eye's phase and delay search."""
    n = len(list(bits))
    if not bit_period > 0 or n_phases < 1 or n < 1:
        raise MeasureError("stepeye: the replay's eye needs bits, bit_period > 0 and n_phases >= 1")
    t = t_first + np.arange((n - 1 + max_delay_bits) * n_phases + 1) * (bit_period / n_phases)
    v = replay(step, light, full, ramp, t)
    return eye_metrics(t, v, bits, bit_period, t_first, n_phases=n_phases, max_delay_bits=max_delay_bits)
