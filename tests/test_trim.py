"""Tests of eqtia.trim on step records with known residual tails.

The synthetic record follows the eye bench's trim light: dark, a rise at TR,
a fall at TF = TR + HOLD, the record's end at TF + HOLD (2 us holds). Each
edge's response, as a share of its height, is

    s(x) = 1 - exp(-x/1 ns) + a exp(-x/tau)        (x: time after the edge)

so the residual is r(x) = s(x) - 1 and, past the first nanoseconds, the
tail over 20-300 ns is a exp(-20 ns/tau) for a decaying a term: a > 0 an
overshoot, a < 0 a creep. A tau of 600 ns leaves the term still arriving at
the end of a hold, where only the fitted final level gives the known answer.
"""

import math

import numpy as np
import pytest

from eqtia import MeasureError
from eqtia.stepeye import StepResponse
from eqtia.trim import pick_code, step_tail
from eqtia.waves import read_wrdata

TR, HOLD = 200e-9, 2e-6
TF, END = TR + HOLD, TR + 2 * HOLD
T = np.arange(0.0, END + 1e-12, 0.5e-9)


def s(x, a, tau):
    x = np.maximum(x, 0.0)
    return np.where(x > 0, 1 - np.exp(-x / 1e-9) + a * np.exp(-x / tau), 0.0)


def record(rise, fall, height=5e-3):
    """The output: up by height at TR with response s(rise), down at TF with s(fall)."""
    return T, height * (s(T - TR, *rise) - s(T - TF, *fall))


def tail_of(rise, fall, height=5e-3):
    return step_tail(StepResponse(*record(rise, fall, height), TR, TF, END))


@pytest.mark.parametrize("a,tau", [(0.10, 50e-9), (-0.10, 50e-9), (0.05, 200e-9), (-0.04, 80e-9)])
def test_known_tail_and_sign(a, tau):
    want = a * math.exp(-20e-9 / tau)
    tail, edge, at = tail_of((a, tau), (a, tau))
    assert tail == pytest.approx(want, abs=1e-6)
    assert at == pytest.approx(20e-9, abs=1e-12)      # equal edges: either may read the larger by rounding


def test_a_falling_output_reads_as_a_rising_one():
    # the same record turned over: the tail keeps its sign
    t, y = record((0.1, 50e-9), (0.1, 50e-9))
    tail, _, _ = step_tail(StepResponse(t, -y, TR, TF, END))
    assert tail == pytest.approx(0.1 * math.exp(-0.4), abs=1e-6)


def test_a_tail_still_arriving_at_the_end_of_the_hold():
    # 600 ns: 3.6% of the term is left at the end of the hold; the fitted final level takes it
    tail, _, _ = tail_of((-0.05, 600e-9), (-0.05, 600e-9))
    assert tail == pytest.approx(-0.05 * math.exp(-20 / 600), abs=1e-6)


def test_a_late_bump_is_found_where_it_peaks():
    # a creep that peaks 150 ns after the edge: a - a2 exp(-x/tau2), the largest |r| inside the window
    t = T
    def resp(x):
        x = np.maximum(x, 0.0)
        return np.where(x > 0, 1 - np.exp(-x / 1e-9) + 0.08 * (np.exp(-x / 300e-9) - np.exp(-x / 30e-9)), 0.0)
    y = 4e-3 * (resp(t - TR) - resp(t - TF))
    x = np.linspace(20e-9, 300e-9, 100001)
    r = 0.08 * (np.exp(-x / 300e-9) - np.exp(-x / 30e-9))
    tail, edge, at = step_tail(StepResponse(t, y, TR, TF, END))
    assert tail == pytest.approx(r.max(), abs=2e-4)
    assert at == pytest.approx(x[r.argmax()], abs=1e-9)


@pytest.mark.parametrize("rise,fall,want,edge", [
    ((0.05, 50e-9), (0.10, 50e-9), 0.10, 1),
    ((0.10, 50e-9), (0.05, 50e-9), 0.10, 0),
    ((0.05, 50e-9), (-0.10, 50e-9), -0.10, 1),
    ((-0.10, 50e-9), (0.05, 50e-9), -0.10, 0),
])
def test_the_worse_edge_in_both_orders(rise, fall, want, edge):
    tail, got_edge, _ = tail_of(rise, fall)
    assert tail == pytest.approx(want * math.exp(-0.4), abs=1e-6)
    assert got_edge == edge


def test_window_outside_the_hold_fails():
    step = StepResponse(*record((0.1, 50e-9), (0.1, 50e-9)), TR, TF, END)
    with pytest.raises(MeasureError):
        step_tail(step, 20e-9, 3e-6)


def test_window_with_too_few_samples_fails():
    t, y = record((0.1, 50e-9), (0.1, 50e-9))
    keep = np.arange(t.size) % 100 == 0           # 50 ns apart: 5 samples in the window
    with pytest.raises(MeasureError):
        step_tail(StepResponse(t[keep], y[keep], TR, TF, END))


def test_nan_in_the_record_fails():
    t, y = record((0.1, 50e-9), (0.1, 50e-9))
    y[5000] = np.nan
    with pytest.raises(MeasureError):
        step_tail(StepResponse(t, y, TR, TF, END))


def test_record_cut_short_fails():
    t, y = record((0.1, 50e-9), (0.1, 50e-9))
    cut = t < TF + 0.5e-6
    with pytest.raises(MeasureError):
        step_tail(StepResponse(t[cut], y[cut], TR, TF, END))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "trim0.txt", 1)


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
