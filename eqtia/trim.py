"""Equalizer trim: the residual tail of each code's light step, and the code pick.

The production trim runs each EQ code once with the light stepping from dark to
a one and back, each hold several diffusion time constants long (a step
record, read by eqtia.stepeye.StepResponse). For each edge the residual is

    r(x) = (y(t_e + x) - final) / h            x after the edge's ramp starts

where final is the level the edge approaches, fitted at the end of its hold as
one decaying exponential by least squares over its last 500 ns (stepeye's
_Approach: the diffusion current's slowest part is still arriving there, and a
level read where the hold ends would count it as settled), and h the edge's signed height
(the fall's own, with the rise's remaining approach added back). Dividing by
the signed h makes the two edges read alike: r > 0 is overshoot (the output
stands beyond its final level: over-equalized), r < 0 creep (under-equalized).

The tail of an edge is the largest |r| from 20 to 300 ns after it (design
review R4-3), read on the record's own samples (and r interpolated at the
window's ends), with the sign of that excursion: 20 ns is after the edge and
the equalizer's own ringing, 300 ns spans the window that the data's run
lengths and the code's balance reach. A code's tail is the worse of its two
edges' (the larger magnitude, with its sign; on a tie the rise). The trim keeps
the code with the smallest |tail|.

The measure refuses what StepResponse refuses (a record that does not cover its
spans, a level still moving at the end of a hold, an approach that is not one
decaying exponential (its fit's misfit or time constant over their bounds), a
fall that does not return), a window outside the
usable hold, and a window with fewer than MIN_POINTS samples.
"""

import numpy as np

from . import MeasureError

T_FROM = 20e-9          # the window starts 20 ns after the edge ...
T_TO = 300e-9           # ... and ends 300 ns after it
MIN_POINTS = 20


def step_tail(step, t_from=T_FROM, t_to=T_TO):
    """The tail of a StepResponse (see the module text): (tail, edge, at), edge 0
    the rise and 1 the fall, at the time of the largest |r| after that edge (s)."""
    if not 0 <= t_from < t_to <= step.usable:
        raise MeasureError(f"trim: the window {t_from * 1e9:.4g}-{t_to * 1e9:.4g} ns must lie within the usable "
                           f"hold of {step.usable * 1e9:.4g} ns")
    got = []
    for edge, (e, h) in enumerate(((step.t_rise, step.height), (step.t_fall, -step.height))):
        start, end = e + t_from, e + t_to
        inside = (step.t > start) & (step.t < end)
        if np.count_nonzero(inside) < MIN_POINTS:
            raise MeasureError(f"trim: {np.count_nonzero(inside)} samples in the window after the edge at "
                               f"{e:.6g} s, need {MIN_POINTS}")
        x = np.concatenate(([t_from], step.t[inside] - e, [t_to]))
        r = step.deviation(edge, x) / h
        k = int(np.argmax(np.abs(r)))
        got.append((float(r[k]), float(x[k])))
    worst = max((0, 1), key=lambda k: (abs(got[k][0]), -k))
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
