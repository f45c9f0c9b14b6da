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
PRBS15's eye as 41% against its 67%. So at the end of each hold
three levels 500 ns apart (each the mean over 20 ns) give the approach as one
decaying exponential (Aitken's extrapolation): the final value, what is left
of it, its time constant. With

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

The measure refuses a record that does not cover its spans, a level that still
moves by more than 0.5% of the edge over the last 500 ns of a hold, an
approach that is not one decaying exponential (moves that change sign or do
not shrink, or a time constant over 5 us), a fall that does not return to the
dark level, a hold shorter than the pattern's longest run plus the delay
search, an edge with no height, and a pattern that is not 0/1 with both values.
"""

import numpy as np

from . import MeasureError
from .eye import eye_metrics
from .waves import waveform

SPAN = 20e-9            # a settled level: the mean over 20 ns ...
GUARD = 1e-9            # ... ending 1 ns before the next edge or the record's end
SETTLE_BACK = 500e-9    # three levels 500 ns apart end each hold: the last two ...
SETTLE_TOL = 0.005      # ... must not differ by more than 0.5% of the edge ...
SETTLE_FLOOR = 1e-5     # ... and below 0.001% of it the level has arrived: nothing is left to extrapolate
TAU_MAX = 5e-6          # the longest time constant of an approach that is taken
RETURN_TOL = 0.01       # the fall returns to the dark level within 1% of the edge


def _level(t, y, t_end, span=SPAN):
    if t_end - span < t[0] or t_end > t[-1] * (1 + 1e-12):
        raise MeasureError(f"stepeye: the record ({t[0]:.4g}-{t[-1]:.4g} s) does not cover the level span "
                           f"{t_end - span:.4g}-{t_end:.4g} s: truncated run?")
    return float(np.mean(np.interp(np.linspace(t_end - span, t_end, 201), t, y)))


class _Approach:
    """How a level approaches its final value at the end of a hold: three levels
    SETTLE_BACK apart ending at t_end (on y + extra(t), extra a known part to
    add), one decaying exponential through them (Aitken's extrapolation):
    final = the last level + left, and y + extra = final - left exp(-(t - centre)/tau)
    after the last level's centre."""

    def __init__(self, t, y, t_end, height, what, extra=lambda time: 0.0):
        ends = [t_end - k * SETTLE_BACK for k in (2, 1, 0)]
        l0, l1, l2 = (_level(t, y, e) + extra(e - SPAN / 2) for e in ends)
        d1, d2 = l1 - l0, l2 - l1
        if abs(d2) > SETTLE_TOL * abs(height):
            raise MeasureError(f"stepeye: the level {what} still moves by {100 * d2 / height:.2g}% of the edge over "
                               f"{SETTLE_BACK * 1e9:g} ns: the hold is too short for the diffusion tail")
        self.centre, self.level, self.left, self.tau = ends[2] - SPAN / 2, l2, 0.0, 0.0
        if abs(d2) > SETTLE_FLOOR * abs(height):
            q = d2 / d1 if d1 else np.inf
            if not 0 < q < np.exp(-SETTLE_BACK / TAU_MAX):
                raise MeasureError(f"stepeye: the level {what} does not approach its end as one decaying exponential "
                                   f"(moves of {100 * d1 / height:.2g}% then {100 * d2 / height:.2g}% of the edge)")
            self.left, self.tau = d2 * q / (1 - q), -SETTLE_BACK / np.log(q)
        self.final = self.level + self.left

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
