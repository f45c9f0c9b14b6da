"""The eye of a long pattern from the light step responses, by superposition.

A step run records the output y(t) from dark (light 0) to the light of a one
and back: the light rises at t_rise (the start of its ramp), holds for several
diffusion time constants, falls at t_fall and holds again until t_end. With

    y_dark  = the settled level before t_rise
    y_light = the settled level before t_fall          R = y_light - y_dark
    r(x)    = y(t_rise + x) - y_dark     the rise's response, x >= 0
    f(x)    = y(t_fall + x) - y_light    the fall's response

a periodic pattern b (one value a bit period T; the light ramps at the start
of each bit that differs from the one before, as eqtia.prbs.pwl draws it) gives

    y(t) = y_dark + R b(t) + sum over rises k of hr(t - kT)
                           + sum over falls k of hf(t - kT)
    hr(x) = r(x) - R,   hf(x) = f(x) + R       (x >= 0; both decay to zero)

where b(t) is the pattern as an ideal square wave. For a linear circuit this
is the circuit's own response to the pattern; each rise carries the rise's
response and each fall the fall's, so a circuit whose edges differ keeps that
difference. hr and hf are taken from the record up to `usable` after their
edge (the hold less the span where the next level is read) and as zero
beyond: the record must have settled there. The sums run over every edge of
the periodic pattern (the responses folded onto one period) by FFT.

The waveform is built at n_phases samples a bit over one period plus the eye's
delay search, and its eye is eqtia.eye.eye_metrics's, the same definition as
the transient eye: every bit of the period counts.

The measure refuses a record that does not cover its spans, a level that still
drifts at the end of a hold, a fall that does not return to the dark level, a
hold shorter than the pattern's longest run plus the delay search, an edge
with no height, and a pattern that is not 0/1 with both values.
"""

import numpy as np

from . import MeasureError
from .eye import eye_metrics
from .waves import waveform

SPAN = 20e-9            # a settled level: the mean over 20 ns ...
GUARD = 1e-9            # ... ending 1 ns before the next edge or the record's end
SETTLE_BACK = 500e-9    # a level must not move against the one read 500 ns earlier ...
SETTLE_TOL = 0.005      # ... by more than 0.5% of the edge
RETURN_TOL = 0.01       # the fall returns to the dark level within 1% of the edge


def _level(t, y, t_end, span=SPAN):
    if t_end - span < t[0] or t_end > t[-1] * (1 + 1e-12):
        raise MeasureError(f"stepeye: the record ({t[0]:.4g}-{t[-1]:.4g} s) does not cover the level span "
                           f"{t_end - span:.4g}-{t_end:.4g} s: truncated run?")
    return float(np.mean(np.interp(np.linspace(t_end - span, t_end, 201), t, y)))


def _settled(t, y, t_end, height, what):
    now = _level(t, y, t_end)
    drift = (now - _level(t, y, t_end - SETTLE_BACK)) / height
    if abs(drift) > SETTLE_TOL:
        raise MeasureError(f"stepeye: the level {what} still moves by {100 * drift:.2g}% of the edge over "
                           f"{SETTLE_BACK * 1e9:g} ns: the hold is too short for the diffusion tail")
    return now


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
        if self.usable <= SETTLE_BACK + SPAN:
            raise MeasureError(f"stepeye: holds of {(t_fall - t_rise) * 1e9:.4g} and {(t_end - t_fall) * 1e9:.4g} ns "
                               "are too short to read a settled level")
        dark = _level(t, y, t_rise - GUARD)
        light = _level(t, y, t_fall - GUARD)
        self.height = light - dark
        if not abs(self.height) > 1e-9 * max(abs(light), abs(dark), 1e-30):
            raise MeasureError("stepeye: the step has no height")
        light = _settled(t, y, t_fall - GUARD, self.height, "before the fall")
        back = _settled(t, y, t_end - GUARD, self.height, "at the end of the record")
        if abs(back - dark) > RETURN_TOL * abs(self.height):
            raise MeasureError(f"stepeye: after the fall the level returns to {100 * (back - dark) / self.height:.2g}% "
                               "of the edge off the dark level")
        self.dark, self.light = dark, light
        self._t, self._y = t, y
        self.t_rise, self.t_fall = t_rise, t_fall

    def sampled(self, dx):
        """(hr, hf) at x = 0, dx, 2 dx, ... up to `usable` (see the module text)."""
        x = np.arange(int(self.usable / dx) + 1) * dx
        r = np.interp(self.t_rise + x, self._t, self._y) - self.dark
        f = np.interp(self.t_fall + x, self._t, self._y) - self.light
        return r - self.height, f + self.height

    def asymmetry(self):
        """The largest |r(x) + f(x)| over the usable span, a share of the edge:
        how far the fall differs from the rise turned over (0 for a linear circuit)."""
        x = np.linspace(0.0, self.usable, 20001)
        r = np.interp(self.t_rise + x, self._t, self._y) - self.dark
        f = np.interp(self.t_fall + x, self._t, self._y) - self.light
        return float(np.max(np.abs(r + f)) / abs(self.height))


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
    prev = np.roll(b, 1)
    out = np.full(m, step.dark) + step.height * np.repeat(b, n_phases).astype(float)
    for h, edges in ((hr, (b == 1) & (prev == 0)), (hf, (b == 0) & (prev == 1))):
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
