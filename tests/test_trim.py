"""eqtia.trim on trim-light responses with known residual tails.

The synthetic output follows the trim light of the eye bench: settled low, a
rising edge at E1, a falling edge at E2 = E1 + HALF, the run's end at
E2 + HALF. After each edge y = y_final + h * r(x), with a known residual

    r(x) = b exp(-x/tau_f) + c exp(-x/tau_s)       (x: time after the edge)

an overshoot (b > 0) decaying into a slower creep (c < 0), plus a 1 GHz ring
of 1.5 ns decay that the fit window (from 20 ns on) leaves out. The known tail
is the residual at the window's start, r(20 ns).

The largest residual (edge_peak, code_peak) is tested on a trim light with
the bench's 500 ns half period, whose residuals are Gaussian bumps of known
height, place and width on top of a fast overshoot: the known figure is the
largest bump's height, at its centre.
"""

import math

import numpy as np
import pytest

from eqtia import MeasureError
from eqtia.trim import code_peak, code_tail, edge_peak, edge_tail, level, pick_code
from eqtia.waves import read_wrdata

HALF = 300e-9
E1, E2, END = HALF, 2 * HALF, 3 * HALF
Y_HIGH, Y_LOW = 0.6, -0.2        # settled levels: edge height 0.8
DT = 0.1e-9
CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"


def known_tail(b, tau_f, c, tau_s, t_from=20e-9):
    """r(t_from), by hand."""
    return b * math.exp(-t_from / tau_f) + c * math.exp(-t_from / tau_s)


def response(rise, fall, ring=0.1, half=HALF):
    """rise, fall: (b, tau_f, c, tau_s) of each edge's residual."""
    e1, e2, end = half, 2 * half, 3 * half
    t = np.arange(0.0, end + DT / 2, DT)
    y = np.full_like(t, Y_LOW)
    for te, tn, yf, h, (b, tf, c, ts) in ((e1, e2, Y_HIGH, 0.8, rise), (e2, end + DT, Y_LOW, -0.8, fall)):
        sel = (t >= te) & (t < tn)
        x = t[sel] - te
        y[sel] = yf + h * (b * np.exp(-x / tf) + c * np.exp(-x / ts)
                           + ring * np.exp(-x / 1.5e-9) * np.cos(2 * np.pi * 1e9 * x))
    return t, y


OVER_AND_CREEP = (0.6, 10e-9, -0.25, 50e-9)     # over-equalized early, creeping later
CREEP = (0.1, 4e-9, -0.3, 45e-9)                # under-equalized
OVER = (0.8, 12e-9, -0.05, 40e-9)               # over-equalized


@pytest.mark.parametrize("shape", [OVER_AND_CREEP, CREEP, OVER])
def test_known_tail_of_each_edge(shape):
    want = known_tail(*shape)
    t, y = response(shape, shape)
    for te, tn in ((E1, E2), (E2, END)):
        tail, h, fit = edge_tail(t, y, te, tn)
        assert h == pytest.approx(0.8 if te == E1 else -0.8, rel=2e-3)
        assert tail == pytest.approx(want, abs=2e-3)
    assert code_tail(t, y, [E1, E2], END) == pytest.approx(want, abs=2e-3)


def test_known_answers_and_signs():
    # overshoot over the window reads positive, creep negative; factor-2 apart
    assert known_tail(*OVER) > 0.05 and known_tail(*CREEP) < -0.05
    t, y = response(OVER, OVER)
    assert code_tail(t, y, [E1, E2], END) == pytest.approx(known_tail(*OVER), abs=2e-3)
    t, y = response(CREEP, CREEP)
    assert code_tail(t, y, [E1, E2], END) == pytest.approx(known_tail(*CREEP), abs=2e-3)
    # twice the residual reads twice the tail
    double = (2 * CREEP[0], CREEP[1], 2 * CREEP[2], CREEP[3])
    t, y = response(double, double)
    assert code_tail(t, y, [E1, E2], END) == pytest.approx(2 * known_tail(*CREEP), abs=3e-3)


def test_unequal_edges_average_in_both_orders():
    a = (0.6, 10e-9, -0.25, 50e-9)
    b = (0.62, 10e-9, -0.24, 50e-9)
    want = 0.5 * (known_tail(*a) + known_tail(*b))
    for rise, fall in ((a, b), (b, a)):
        t, y = response(rise, fall)
        assert code_tail(t, y, [E1, E2], END) == pytest.approx(want, abs=2e-3)


@pytest.mark.parametrize("rise,fall", [(OVER, CREEP), (CREEP, OVER)])
def test_edges_that_disagree_fail(rise, fall):
    t, y = response(rise, fall)
    with pytest.raises(MeasureError, match="disagree"):
        code_tail(t, y, [E1, E2], END)


def written(tmp_path, t, y):
    """The waveform written as ngspice's wrdata writes it, and read back."""
    path = tmp_path / "trim.txt"
    with open(path, "w") as fh:
        fh.write(" time vd\n")
        for ti, yi in zip(t, y):
            fh.write(f" {ti:.8e} {yi:.8e}\n")
    tt, (yy,) = read_wrdata(path, 1)
    return tt, yy


def test_tails_through_a_written_waveform(tmp_path):
    tt, yy = written(tmp_path, *response(OVER_AND_CREEP, OVER_AND_CREEP))
    assert code_tail(tt, yy, [E1, E2], END) == pytest.approx(known_tail(*OVER_AND_CREEP), abs=2e-3)


def test_truncated_run_fails():
    t, y = response(OVER_AND_CREEP, OVER_AND_CREEP)
    keep = t < END - 50e-9          # stopped 50 ns early: the last level is never read
    with pytest.raises(MeasureError, match="truncated"):
        code_tail(t[keep], y[keep], [E1, E2], END)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "trim0.txt", 1)


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wr_garbled.txt", 1)


def test_nan_fails():
    t, y = response(OVER_AND_CREEP, OVER_AND_CREEP)
    y[4000] = math.nan
    with pytest.raises(MeasureError, match="NaN"):
        code_tail(t, y, [E1, E2], END)


def test_level_still_drifting_fails():
    # a 150 ns creep of 30%: 1.7% of the edge still moves over the last 50 ns
    slow = (0.1, 4e-9, -0.3, 150e-9)
    t, y = response(slow, slow)
    with pytest.raises(MeasureError, match="drifts"):
        code_tail(t, y, [E1, E2], END)


def with_fast_step(shape, ring):
    """response(shape) plus, after each edge, a step of 30% of the edge that
    decays in 0.4 ns, right at the window's start (20 ns): faster than the
    fast term's 1 ns bound, and it matters there."""
    t, y = response(shape, shape, ring=ring)
    for te, h in ((E1, 0.8), (E2, -0.8)):
        x = t - te
        sel = (x >= 20e-9) & (x < HALF)
        y[sel] += h * 0.3 * np.exp(-(x[sel] - 20e-9) / 0.4e-9)
    return t, y


def test_a_fit_on_its_bound_fails():
    t, y = with_fast_step(OVER_AND_CREEP, ring=0.1)
    with pytest.raises(MeasureError, match="bound"):
        code_tail(t, y, [E1, E2], END)


def test_a_one_term_fit_on_its_bound_fails():
    # the step with no other residual: the two terms meet, the one term left
    # runs onto the 1 ns bound, and it matters
    t, y = with_fast_step((0.0, 5e-9, 0.0, 50e-9), ring=0.0)
    with pytest.raises(MeasureError, match="bound"):
        code_tail(t, y, [E1, E2], END)


def test_one_time_constant_is_fitted_as_one_term():
    # a residual with a single time constant: the two terms would meet at their
    # shared 30 ns bound, so one term is fitted and the tail still reads right
    for shape in ((0.0, 5e-9, -0.3, 45e-9), (0.0, 5e-9, 0.2, 25e-9)):
        t, y = response(shape, shape, ring=0.0)
        assert code_tail(t, y, [E1, E2], END) == pytest.approx(known_tail(*shape), abs=2e-3)


def test_edge_without_height_fails():
    t = np.arange(0.0, END, DT)
    with pytest.raises(MeasureError, match="no height"):
        code_tail(t, np.full_like(t, 0.3), [E1, E2], END)


def test_edges_of_one_sense_fail():
    t, y = response(OVER_AND_CREEP, OVER_AND_CREEP)
    y = np.where(t >= E2, y + 1.6, y)           # the second edge rises too
    with pytest.raises(MeasureError, match="alternate|drifts|disagree"):
        code_tail(t, y, [E1, E2], END)


def test_level_reads_the_span_mean():
    t = np.arange(0.0, 100e-9, DT)
    y = t * 1e7                                   # a ramp: the mean of the last 10 ns
    assert level(t, y, 90e-9) == pytest.approx(0.85, abs=1e-9)


@pytest.mark.xfail(strict=True, reason=(
    "a creep as slow as the half period (tau 300 ns on a 300 ns half period): the "
    "level read at the end of the half period still lies 2% of the edge short of "
    "the final one, while it moves only 0.4% over the last 50 ns, under the drift "
    "check's 1.5%; the tail, referred to that level, reads -3.7% for -5.6%"))
def test_slow_creep_beyond_the_half_period():
    slow = (0.0, 5e-9, -0.06, 300e-9)
    t, y = response(slow, slow, ring=0.0)
    assert code_tail(t, y, [E1, E2], END) == pytest.approx(known_tail(*slow), abs=5e-3)


# the smallest |tail| first, in the middle and last; signs mixed
@pytest.mark.parametrize("tails,want", [
    ({0: 0.004, 1: -0.02, 2: 0.05}, 0),
    ({2: 0.05, 1: -0.02, 0: 0.004}, 0),
    ({3: 0.03, 4: -0.002, 5: 0.01}, 4),
    ({5: -0.03, 6: 0.2, 7: 0.001}, 7),
    ({7: 0.001, 6: 0.2, 5: -0.03}, 7),
    ({4: -0.01, 2: 0.01}, 2),            # tie: the lower code
    ({2: 0.01, 4: -0.01}, 2),
])
def test_pick_code(tails, want):
    assert pick_code(tails) == want


@pytest.mark.parametrize("tails", [{}, {0: 0.01, 1: math.nan}])
def test_pick_code_bad_input_fails(tails):
    with pytest.raises(MeasureError):
        pick_code(tails)


# ---- the largest residual, 20-300 ns after each edge ----

PEAK_HALF = 500e-9                 # the eye bench's half period
P1, P2, P_END = PEAK_HALF, 2 * PEAK_HALF, 3 * PEAK_HALF


def bumps(*parts):
    """A residual r(x): a fast overshoot of 30% (2.5 ns: 0.01% left at 20 ns), a 1 GHz ring
    of 1.5 ns decay, and Gaussian bumps (height, centre, width) in s."""
    def r(x):
        out = 0.3 * np.exp(-x / 2.5e-9) + 0.1 * np.exp(-x / 1.5e-9) * np.cos(2 * np.pi * 1e9 * x)
        for height, centre, width in parts:
            out = out + height * np.exp(-((x - centre) / width) ** 2)
        return out
    return r


def bump_response(rise, fall, half=PEAK_HALF, scale=1.0):
    """Settled low, a rising edge at half, a falling one at 2 * half, the end at 3 * half;
    rise and fall are r(x) of each edge, multiplied by scale."""
    e1, e2, end = half, 2 * half, 3 * half
    t = np.arange(0.0, end + DT / 2, DT)
    y = np.full_like(t, Y_LOW)
    for te, tn, yf, h, r in ((e1, e2, Y_HIGH, 0.8, rise), (e2, end + DT, Y_LOW, -0.8, fall)):
        sel = (t >= te) & (t < tn)
        y[sel] = yf + h * scale * r(t[sel] - te)
    return t, y


LATE = bumps((-0.12, 150e-9, 50e-9), (0.06, 25e-9, 5e-9))     # creep at 150 ns, a smaller overshoot early
EARLY = bumps((0.09, 25e-9, 6e-9), (-0.04, 150e-9, 50e-9))    # overshoot at 25 ns, a smaller creep late


@pytest.mark.parametrize("shape,want,at", [(LATE, -0.12, 150e-9), (EARLY, 0.09, 25e-9)])
def test_largest_residual_of_each_edge(shape, want, at):
    t, y = bump_response(shape, shape)
    for te, tn, h in ((P1, P2, 0.8), (P2, P_END, -0.8)):
        peak, where, height = edge_peak(t, y, te, tn)
        assert peak == pytest.approx(want, abs=5e-4)
        assert where == pytest.approx(at, abs=0.5e-9)
        assert height == pytest.approx(h, rel=1e-3)
    peak, edge, where = code_peak(t, y, [P1, P2], P_END)
    assert peak == pytest.approx(want, abs=5e-4) and where == pytest.approx(at, abs=0.5e-9)


def test_largest_residual_at_the_window_start():
    # a plain decaying overshoot: the largest residual is at 20 ns, the fitted tail's instant
    shape = (0.8, 12e-9, -0.05, 40e-9)
    t, y = response(shape, shape, half=PEAK_HALF)
    peak, edge, where = code_peak(t, y, [P1, P2], P_END)
    assert peak == pytest.approx(known_tail(*shape), abs=5e-4)
    assert where == pytest.approx(20e-9, abs=1e-12)


def test_largest_residual_sees_what_the_fit_cancels():
    # an overshoot (13 ns) and a creep (80 ns) that cancel at 20 ns: the fitted tail
    # reads about 0, the largest residual the creep behind it (-9.17% at 48.2 ns)
    c = -0.2
    b = -c * math.exp(-20 / 80) / math.exp(-20 / 13)
    shape = (b, 13e-9, c, 80e-9)
    assert abs(known_tail(*shape)) < 1e-9
    t, y = response(shape, shape, half=PEAK_HALF)
    assert abs(code_tail(t, y, [P1, P2], P_END)) < 2e-3
    x = np.arange(20e-9, 300e-9, 0.01e-9)
    r = b * np.exp(-x / 13e-9) + c * np.exp(-x / 80e-9)
    k = int(np.argmax(np.abs(r)))
    assert r[k] == pytest.approx(-0.0917, abs=1e-4) and x[k] == pytest.approx(48.2e-9, abs=0.1e-9)
    peak, edge, where = code_peak(t, y, [P1, P2], P_END)
    assert peak == pytest.approx(r[k], abs=5e-4) and where == pytest.approx(x[k], abs=0.5e-9)


@pytest.mark.parametrize("shape,want", [(LATE, -0.12), (EARLY, 0.09)])
def test_largest_residual_scales_with_the_residual(shape, want):
    t, y = bump_response(shape, shape, scale=2.0)
    assert code_peak(t, y, [P1, P2], P_END)[0] == pytest.approx(2 * want, abs=1e-3)
    t, y = bump_response(shape, shape, scale=0.5)
    assert code_peak(t, y, [P1, P2], P_END)[0] == pytest.approx(0.5 * want, abs=5e-4)


# the worse edge by magnitude, with its sign, whichever edge it is
@pytest.mark.parametrize("first,second,want", [
    (-0.12, -0.08, -0.12),
    (-0.08, -0.12, -0.12),
    (0.09, -0.12, -0.12),          # opposite signs: the larger magnitude keeps its sign
    (-0.12, 0.09, -0.12),
    (0.13, -0.12, 0.13),
    (-0.12, 0.13, 0.13),
])
def test_code_takes_the_worse_edge_in_both_orders(first, second, want):
    t, y = bump_response(bumps((first, 150e-9, 50e-9)), bumps((second, 150e-9, 50e-9)))
    peak, edge, where = code_peak(t, y, [P1, P2], P_END)
    assert peak == pytest.approx(want, abs=5e-4)
    assert edge == (0 if want == first else 1)
    assert where == pytest.approx(150e-9, abs=0.5e-9)


def test_equal_edges_of_opposite_sign_keep_the_first():
    t, y = bump_response(bumps((0.1, 150e-9, 50e-9)), bumps((-0.1, 150e-9, 50e-9)))
    peak, edge, where = code_peak(t, y, [P1, P2], P_END)
    assert edge == 0 and peak == pytest.approx(0.1, abs=5e-4)


def test_half_period_too_short_for_the_window_fails():
    # 300 ns half periods: the window's end (300 ns) lies inside the level span (289-299 ns)
    t, y = bump_response(LATE, LATE, half=300e-9)
    with pytest.raises(MeasureError, match="too short"):
        code_peak(t, y, [300e-9, 600e-9], 900e-9)
    # the window ends just before the span (312 ns half periods), and just inside it (310 ns)
    t, y = bump_response(LATE, LATE, half=312e-9)
    assert code_peak(t, y, [312e-9, 624e-9], 936e-9)[0] == pytest.approx(-0.12, abs=1e-3)
    t, y = bump_response(LATE, LATE, half=310e-9)
    with pytest.raises(MeasureError, match="too short"):
        code_peak(t, y, [310e-9, 620e-9], 930e-9)


@pytest.mark.parametrize("stop", [P2 + 200e-9, P2 + 400e-9, P_END - 50e-9])
def test_waveform_cut_short_fails(stop):
    # within the second edge's window, between it and the level span, within the span
    t, y = bump_response(LATE, LATE)
    keep = t < stop
    with pytest.raises(MeasureError, match="truncated"):
        code_peak(t[keep], y[keep], [P1, P2], P_END)


def test_window_with_too_few_samples_fails():
    # a sample every 15 ns inside the first edge's window (19 samples), 0.1 ns elsewhere
    t, y = bump_response(LATE, LATE)
    inside = (t > P1 + 20e-9) & (t < P1 + 300e-9)
    keep = ~inside | (np.arange(t.size) % 150 == 0)
    assert np.count_nonzero(keep & inside) == 19
    with pytest.raises(MeasureError, match="19 samples"):
        code_peak(t[keep], y[keep], [P1, P2], P_END)
    keep = ~inside | (np.arange(t.size) % 140 == 0)   # 20 samples: enough
    assert code_peak(t[keep], y[keep], [P1, P2], P_END)[0] == pytest.approx(-0.12, abs=2e-3)


@pytest.mark.parametrize("where", [P1 + 150e-9, P2 + 30e-9, P_END - 5e-9])
def test_nan_in_the_waveform_fails(where):
    # in a window, where it would be the largest |residual|, and in a level span
    t, y = bump_response(LATE, LATE)
    y[int(round(where / DT))] = math.nan
    with pytest.raises(MeasureError, match="NaN"):
        code_peak(t, y, [P1, P2], P_END)


def test_garbled_input_fails():
    t, y = bump_response(LATE, LATE)
    with pytest.raises(MeasureError):
        code_peak(t, y[:-1], [P1, P2], P_END)        # unequal lengths
    with pytest.raises(MeasureError):
        code_peak(t[::-1], y, [P1, P2], P_END)       # time running back
    with pytest.raises(MeasureError):
        code_peak([], [], [P1, P2], P_END)           # nothing
    with pytest.raises(MeasureError):
        code_peak(t, y, [P1], P_END)                 # one edge
    with pytest.raises(MeasureError):
        code_peak(t, y, [P2, P1], P_END)             # edges out of order
    with pytest.raises(MeasureError):
        edge_peak(t, y, P1, P2, t_from=40e-9, t_to=20e-9)   # an empty window


def test_largest_residual_through_a_written_waveform(tmp_path):
    tt, yy = written(tmp_path, *bump_response(LATE, LATE))
    assert code_peak(tt, yy, [P1, P2], P_END)[0] == pytest.approx(-0.12, abs=5e-4)


def test_largest_residual_edges_of_one_sense_fail():
    t, y = bump_response(LATE, LATE)
    y = np.where(t >= P2, y + 1.6, y)              # the second edge rises too
    with pytest.raises(MeasureError, match="alternate|drifts"):
        code_peak(t, y, [P1, P2], P_END)


def test_largest_residual_level_still_drifting_fails():
    t, y = bump_response(bumps((-0.3, 450e-9, 60e-9)), LATE)  # a bump that reaches the level span
    with pytest.raises(MeasureError, match="drifts"):
        code_peak(t, y, [P1, P2], P_END)
