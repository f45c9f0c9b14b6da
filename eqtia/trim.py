"""Equalizer trim: the residual tail after each light edge, and the code pick.

The trim light is a square wave from the mean-light state whose half period is
several diffusion time constants long, so the output settles before each edge.
For an edge at t_e, with t_n the next edge (or the end of the run):

    y_before = mean of y over the `span` that ends `guard` before t_e
    y_after  = mean of y over the `span` that ends `guard` before t_n
    h        = y_after - y_before                 (signed edge height)
    r(t)     = (y(t) - y_after) / h               (the residual, a share of h)

Both levels are read on the waveform itself. The residual after the fast part,
over the fit window from t_e + t_from (20 ns) to where y_after is read, is
fitted as

    r(x) = b exp(-(x - t_from)/tau_f) + c exp(-(x - t_from)/tau_s),  x = t - t_e

the equalizer's own decay (tau_f, a few ns) and the slow diffusion creep
(tau_s, tens to hundreds of ns). The edge's tail is the fitted residual at the
window's start, b + c = r(t_from): referred to the window, never extrapolated
back to the edge. 20 ns is where the equalizer's own decay has mostly ended,
and where a zero residual best matched the eye's best code over the four
corners (docs/design-notes.md, "Trim").

Sign: tail > 0 means the output stands beyond its final level over the window
(overshoot: over-equalized); tail < 0 that it has not reached it yet (creep:
under-equalized). Dividing by the signed h makes rising and falling edges read
alike.

Two figures come from the same residual:

- the fitted tail (edge_tail, code_tail), above: what the code pick (pick_code)
  minimises. It reads the residual at one instant, 20 ns, so a fast overshoot
  and a slow creep of opposite signs that cross zero there read near zero
  while the output still stands well off its level later on.
- the largest residual (edge_peak, code_peak): the largest |r(t)| over the
  window from t_from (20 ns) to t_to (300 ns) after the edge, read on the
  waveform itself (the samples inside the window, and r interpolated at both
  of its ends; no fit), signed by its largest excursion (the sign of r where
  |r| is largest). 20 ns is where the fitted tail is read; 300 ns spans
  about two time constants of the diffusion current's slower part (about
  155 ns at 27 C), past which that part has fallen to an eighth of its size
  at the edge. The figure reads overshoot and creep alike, wherever they
  peak, and does not cancel one against the other. The window must lie
  wholly inside the settled span: it ends before the span where y_after is
  read starts, t_e + t_to <= t_n - guard - span, or the half period is too
  short for the figure and the measure fails.

A code's largest residual is the worse of its edges' (the one with the larger
magnitude, with its sign; on a tie the earlier edge). The two edges are not
alike: in the trim run the fall is half the rise (from the mean light to dark,
then from dark to twice the mean), and the data see both (a run of ones ends
on a fall, a run of zeros on a rise); the eye closes by the worse of the two,
and a mean would let a small residual on one edge hide a large one on the
other. Unlike the fitted tails, the edges are not required to agree: a
difference between them is part of the figure, not a failed measure. Where an
overshoot at the window's start and a later creep are about equal in size, the
larger of the two can differ between the edges, and with it the sign: the
magnitude is the figure, the sign says which excursion is the larger.

The measure refuses, rather than returning a number: a waveform that stops
before the last level is read or before the largest residual's window ends; a
window that reaches into the level's span; a level that still drifts (the half
period was too short to settle); a fit that does not converge or does not
follow the residual; a term that matters whose time constant sits on its
bound; and two edges whose fitted tails disagree.
"""

import numpy as np
from scipy.optimize import curve_fit

from . import MeasureError
from .waves import waveform

T_FROM = 20e-9          # the fit window's start: after the edge and most of the equalizer's decay
T_TO = 300e-9           # the largest residual's window ends 300 ns after the edge (the slower diffusion part's 2 tau)
SPAN = 10e-9            # the settled level: mean over 10 ns ...
GUARD = 1e-9            # ... ending 1 ns before the next edge (its light ramp and the output's response)
TAU_F = (1e-9, 30e-9)   # bounds of the fast term's time constant
TAU_S = (30e-9, 1e-6)   # bounds of the slow term's time constant
BOUND_SLACK = 0.01      # a time constant within 1% of a bound sits on it
MATTERS = 0.01          # a term under 1% of the edge at the window start leaves its tau undetermined
SETTLE_TOL = 0.015      # the level may move by 1.5% of the edge ...
SETTLE_BACK = 50e-9     # ... against the level read 50 ns earlier
FIT_TOL = 0.01          # rms misfit over the fitted part, share of the edge
AGREE_ABS = 0.03        # edges agree within 3% of the edge ...
AGREE_REL = 0.25        # ... or 25% of the larger tail
MAX_NFEV = 400          # fixed evaluation budget per start
MIN_POINTS = 20


def _model(x, b, tau_f, c, tau_s):
    return b * np.exp(-x / tau_f) + c * np.exp(-x / tau_s)


def level(t, y, t_end, span=SPAN):
    """The settled level: mean of y over [t_end - span, t_end] (linear interpolation).

    Raises MeasureError if the waveform does not cover that span (a run that
    stopped early)."""
    if t_end - span < t[0] or t_end > t[-1] * (1 + 1e-9):
        raise MeasureError(f"trim: the waveform ({t[0]:.4g}-{t[-1]:.4g} s) does not cover "
                           f"the level span {t_end - span:.4g}-{t_end:.4g} s: truncated run?")
    x = np.linspace(t_end - span, t_end, 101)
    return float(np.mean(np.interp(x, t, y)))


def _fit(model, xs, r, starts, lo, hi):
    """curve_fit (trf) of model to r from each start; the smallest rms wins."""
    best = None
    for p0 in starts:
        try:
            p, _ = curve_fit(model, xs, r, p0=p0, bounds=(lo, hi), method="trf", max_nfev=MAX_NFEV)
        except (RuntimeError, ValueError):
            continue
        rms = float(np.sqrt(np.mean((model(xs, *p) - r) ** 2)))
        if np.all(np.isfinite(p)) and (best is None or rms < best[1]):
            best = (p, rms)
    return best


def fit_residual(x, r, t_from=T_FROM):
    """Fit r(x) = b exp(-(x - t_from)/tau_f) + c exp(-(x - t_from)/tau_s).

    x in s after the edge, r the residual (share of the edge). scipy's
    curve_fit (trf) within the tau bounds, from fixed starts; the best start is
    kept. Where the two terms meet at their shared bound (tau_f at its top,
    tau_s at its bottom: the residual has one time constant there), one term
    a exp(-(x - t_from)/tau) is fitted instead and returned as the slow term
    (b = 0). Returns (b, tau_f, c, tau_s, rms misfit). Raises MeasureError if
    no start converges."""
    xs = (np.asarray(x) - t_from) * 1e9        # ns from the window start
    f0, f1, s0, s1 = (v * 1e9 for v in (*TAU_F, *TAU_S))
    got = _fit(_model, xs, r, [(r[0] * 0.5, tf, r[0] * 0.5, ts) for tf, ts in
                               ((3.0, 80.0), (8.0, 150.0), (15.0, 400.0))],
               [-np.inf, f0, -np.inf, s0], [np.inf, f1, np.inf, s1])
    if got is None:
        raise MeasureError("trim: the residual fit did not converge from any start")
    (b, tf, c, ts), rms = got
    if tf >= f1 * (1 - BOUND_SLACK) or ts <= s0 * (1 + BOUND_SLACK):
        one = _fit(lambda z, a, tau: a * np.exp(-z / tau), xs, r,
                   [(r[0], tau) for tau in (5.0, 30.0, 150.0)], [-np.inf, f0], [np.inf, s1])
        if one is None:
            raise MeasureError("trim: the one-term fit of the residual did not converge")
        (c, ts), rms = one
        b, tf = 0.0, f0
    return float(b), float(tf * 1e-9), float(c), float(ts * 1e-9), float(rms)


def settled_levels(t, y, t_edge, t_next, span=SPAN):
    """The levels before and after one edge and its signed height: (y_before,
    y_after, h). Raises MeasureError on an edge with no height, or a level
    after it that still drifts (see the module text)."""
    before = level(t, y, t_edge - GUARD, span)
    after = level(t, y, t_next - GUARD, span)
    h = after - before
    if not np.isfinite(h) or abs(h) <= 1e-9 * max(abs(after), abs(before), 1e-30):
        raise MeasureError(f"trim: edge at {t_edge:.6g} s has no height")
    drift = (after - level(t, y, t_next - GUARD - SETTLE_BACK, span)) / h
    if abs(drift) > SETTLE_TOL:
        raise MeasureError(f"trim: the level after the edge at {t_edge:.6g} s still drifts by "
                           f"{100 * drift:.2g}% of the edge over its last {SETTLE_BACK * 1e9:g} ns: "
                           "the half period is too short to settle")
    return before, after, h


def edge_tail(t, y, t_edge, t_next, t_from=T_FROM, span=SPAN):
    """The tail of one edge (see the module text). Returns (tail, h, fit)."""
    t, y = waveform(t, y, "trim")
    if not (0 <= t_from < t_next - t_edge - GUARD - SETTLE_BACK - span):
        raise MeasureError("trim: need 0 <= t_from, and the level spans after it")
    before, after, h = settled_levels(t, y, t_edge, t_next, span)
    sel = (t >= t_edge + t_from) & (t <= t_next - GUARD - span)
    if np.count_nonzero(sel) < MIN_POINTS:
        raise MeasureError(f"trim: {np.count_nonzero(sel)} samples after the edge at "
                           f"{t_edge:.6g} s, need {MIN_POINTS}")
    x = t[sel] - t_edge
    r = (y[sel] - after) / h
    b, tau_f, c, tau_s, rms = fit_residual(x, r, t_from)
    if rms > FIT_TOL:
        raise MeasureError(f"trim: the fit misses the residual after {t_edge:.6g} s by "
                           f"{100 * rms:.2g}% rms of the edge")
    # the outer bounds: a term at 1 ns or at 1 us is no fit (the one-term fit
    # spans both, so each term is checked against each)
    for amp, tau, name in ((b, tau_f, "fast"), (c, tau_s, "slow")):
        on_bound = any(abs(tau / bound - 1) <= BOUND_SLACK for bound in (TAU_F[0], TAU_S[1]))
        if on_bound and abs(amp) >= MATTERS:
            raise MeasureError(f"trim: the {name} term ({100 * amp:.3g}% of the edge) after "
                               f"{t_edge:.6g} s sits on its tau bound ({tau * 1e9:.4g} ns)")
    return float(b + c), float(h), (b, tau_f, c, tau_s, rms)


def edge_spans(edge_times, t_end, who):
    """[(edge, next edge or t_end), ...] of a code's analysed edges; raises
    MeasureError (its message opened by who) on fewer than two edges or times
    that do not increase."""
    edges = [float(e) for e in edge_times] + [float(t_end)]
    if len(edges) < 3:
        raise MeasureError(f"{who}: need two edges or more")
    if any(b <= a for a, b in zip(edges, edges[1:])):
        raise MeasureError(f"{who}: edge times must increase, and t_end follow them")
    return list(zip(edges, edges[1:]))


def alternate(heights, who):
    """Raises MeasureError (opened by who) unless the edges' heights alternate in sign."""
    if any(a * b >= 0 for a, b in zip(heights, heights[1:])):
        raise MeasureError(f"{who}: edge heights {heights} do not alternate in sign")


def code_tail(t, y, edge_times, t_end, t_from=T_FROM, span=SPAN):
    """The tail that represents one code: the mean of its edges' tails.

    edge_times: the analysed edges in order (at least two, of opposite sense);
    each edge's level after it is read just before the next edge, the last
    one's just before t_end (the end of the run). Raises MeasureError if the
    edges' tails disagree (by more than AGREE_ABS, or AGREE_REL of the larger)
    or their senses do not alternate."""
    got = [edge_tail(t, y, e, n, t_from, span) for e, n in edge_spans(edge_times, t_end, "code_tail")]
    tails = [g[0] for g in got]
    alternate([g[1] for g in got], "code_tail")
    worst = max(abs(v) for v in tails)
    if max(tails) - min(tails) > max(AGREE_ABS, AGREE_REL * worst):
        raise MeasureError("code_tail: the edges disagree: tails "
                           + ", ".join(f"{100 * v:.3g}%" for v in tails))
    return float(np.mean(tails))


def edge_peak(t, y, t_edge, t_next, t_from=T_FROM, t_to=T_TO, span=SPAN):
    """The largest residual of one edge (see the module text), read on the waveform.

    Returns (peak, at, h): r where |r| is largest over [t_edge + t_from,
    t_edge + t_to], the time of that sample after the edge (s), and the signed
    edge height. Raises MeasureError if the window reaches into the span where
    the level after the edge is read (the half period is too short), if the
    waveform does not cover the window (a truncated run), or if the window
    holds fewer than MIN_POINTS samples."""
    t, y = waveform(t, y, "trim")
    if not 0 <= t_from < t_to:
        raise MeasureError(f"trim: the largest residual's window needs 0 <= t_from < t_to, "
                           f"got {t_from:.4g}-{t_to:.4g} s")
    start, end = t_edge + t_from, t_edge + t_to
    if end > t_next - GUARD - span:
        raise MeasureError(f"trim: the window {t_from * 1e9:g}-{t_to * 1e9:g} ns after the edge at "
                           f"{t_edge:.6g} s ends after the level span starts at "
                           f"{t_next - GUARD - span:.6g} s: the half period is too short")
    if start < t[0] or end > t[-1]:
        raise MeasureError(f"trim: the waveform ({t[0]:.4g}-{t[-1]:.4g} s) does not cover the window "
                           f"{start:.6g}-{end:.6g} s after the edge at {t_edge:.6g} s: truncated run?")
    before, after, h = settled_levels(t, y, t_edge, t_next, span)
    inside = (t > start) & (t < end)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise MeasureError(f"trim: {np.count_nonzero(inside)} samples in the window after the edge at "
                           f"{t_edge:.6g} s, need {MIN_POINTS}")
    ts = np.concatenate(([start], t[inside], [end]))
    r = (np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(end, t, y)])) - after) / h
    k = int(np.argmax(np.abs(r)))
    return float(r[k]), float(ts[k] - t_edge), float(h)


def code_peak(t, y, edge_times, t_end, t_from=T_FROM, t_to=T_TO, span=SPAN):
    """The largest residual that represents one code: the worse of its edges'.

    edge_times and t_end as in code_tail. Returns (peak, edge, at): the edge
    peak of the largest magnitude, with its sign (on a tie, the earlier edge),
    that edge's index in edge_times, and the time of the peak after it (s).
    Raises MeasureError as edge_peak does, or if the edges' senses do not
    alternate."""
    got = [edge_peak(t, y, e, n, t_from, t_to, span) for e, n in edge_spans(edge_times, t_end, "code_peak")]
    alternate([g[2] for g in got], "code_peak")
    worst = max(range(len(got)), key=lambda k: (abs(got[k][0]), -k))
    return got[worst][0], worst, got[worst][1]


def pick_code(tails):
    """The code with the smallest |tail|; on a tie the lower code wins.

    tails: dict code -> tail. Raises MeasureError on an empty dict or a NaN tail.
    """
    if not tails:
        raise MeasureError("pick_code: no codes")
    for code, tail in tails.items():
        if not np.isfinite(tail):
            raise MeasureError(f"pick_code: code {code} has tail {tail}")
    return min(sorted(tails), key=lambda c: abs(tails[c]))
