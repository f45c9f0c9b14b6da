"""Eye opening and bit errors of a received bit stream.

The sent pattern `bits` starts at the light source at t_first; the received
waveform v(t) lags by an unknown latency. The sampling instant is searched over
d = 0 .. max_delay_bits bit periods in steps of bit_period/n_phases. At each d,
bit i is sampled at t_first + i*bit_period + d (linear interpolation), and the
samples are split by the sent value. Every bit counts at every instant: a
waveform that does not cover t_first to the last bit's latest instant
(t_first + (len(bits) - 1 + max_delay_bits) * bit_period), such as a run that
stopped early, raises MeasureError instead of an eye over fewer bits.

    eye_pct = 100 * (min(ones) - max(zeros)) / (mean(ones) - mean(zeros))

The instant with the largest eye_pct is kept (the earliest on a tie). If the
ones average below the zeros the stream arrives inverted: the denominator is
taken as its magnitude so that such an instant ranks as a closed (negative) eye.
bit_errors counts the bits wrongly sliced at 0 V at that instant: a one needs
v > 0 and a zero needs v < 0. The eye's inner edges there are min(ones) and
max(zeros); its centre is their mean, the slicing level that the opening is
symmetric about (0 V for a centred eye).
"""

import numpy as np

from . import MeasureError
from .waves import waveform


def eye_metrics(t, v, bits, bit_period, t_first, n_phases=32, max_delay_bits=8):
    """Best eye over the delay search; returns a dict with eye_pct, bit_errors,
    t_sample (offset of the instant from each bit's start, s), delay_bits (whole
    bit periods of latency), mean_one, mean_zero, inner_one (min of ones),
    inner_zero (max of zeros), centre (their mean), n_bits (bits sampled)."""
    t, v = waveform(t, v, "eye_metrics")
    sent = np.asarray(list(bits))
    if sent.size == 0 or not np.all((sent == 0) | (sent == 1)):
        raise MeasureError("eye_metrics: bits must be a non-empty list of 0/1")
    if np.count_nonzero(sent == 1) < 2 or np.count_nonzero(sent == 0) < 2:
        raise MeasureError("eye_metrics: the bits need 2 ones and 2 zeros")
    if not (bit_period > 0 and np.isfinite(t_first)):
        raise MeasureError("eye_metrics: bit_period must be > 0 and t_first finite")
    if n_phases < 32 or max_delay_bits < 0:
        raise MeasureError("eye_metrics: need n_phases >= 32 and max_delay_bits >= 0")

    ones = sent == 1
    starts = t_first + np.arange(sent.size) * bit_period
    last = starts[-1] + max_delay_bits * bit_period
    if t[0] > starts[0] or t[-1] < last:
        raise MeasureError(
            f"eye_metrics: the waveform covers {t[0]:.6g}-{t[-1]:.6g} s, but its {sent.size} bits "
            f"are sampled from {starts[0]:.6g} to {last:.6g} s: truncated run?")
    step = bit_period / n_phases
    best = None
    for k in range(int(n_phases) * int(max_delay_bits) + 1):
        vs = np.interp(starts + k * step, t, v)
        m1, m0 = vs[ones].mean(), vs[~ones].mean()
        spread = abs(m1 - m0)
        high, low = vs[ones].min(), vs[~ones].max()
        eye = 100.0 * (high - low) / spread if spread > 0 else -np.inf
        if best is None or eye > best[0]:
            errors = np.count_nonzero(vs[ones] <= 0) + np.count_nonzero(vs[~ones] >= 0)
            best = (eye, k, int(errors), m1, m0, high, low)
    eye, k, errors, m1, m0, high, low = best
    if not np.isfinite(eye):
        raise MeasureError("eye_metrics: ones and zeros sample alike at every instant (no signal)")
    delay_bits, phase = divmod(k, int(n_phases))
    return {
        "eye_pct": float(eye),
        "bit_errors": errors,
        "t_sample": phase * step,
        "delay_bits": int(delay_bits),
        "mean_one": float(m1),
        "mean_zero": float(m0),
        "inner_one": float(high),
        "inner_zero": float(low),
        "centre": float(0.5 * (high + low)),
        "n_bits": int(sent.size),
    }
