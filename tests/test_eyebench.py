"""Tests of the eye bench's check of DONE (eqtia.eyebench.Schedule.check_done): known rises, late or missing ones."""

from pathlib import Path

import numpy as np
import pytest

from eqtia import MeasureError
from eqtia.eyebench import DONE_BY, Bench, Schedule

VDD = 1.2
BENCH = Bench(Path("run"), Path("h.spice"), Path("n.spice"), Path("top.spice"), Path("/root"), VDD)


def done_wave(rises_and_falls, stop=2e-6):
    """DONE as a 1 ns-sampled waveform stepping at the given (time, level) points."""
    t = np.arange(0.0, stop, 1e-9)
    v = np.zeros_like(t)
    for time, level in rises_and_falls:
        v[t >= time] = level * VDD
    return t, v


def test_plain_run_returns_the_rise():
    t, v = done_wave([(410e-9, 1)])
    assert Schedule(False).check_done(t, v, VDD) == pytest.approx(410e-9, abs=1e-9)


def test_late_done_fails():
    t, v = done_wave([(DONE_BY + 5e-9, 1)])
    with pytest.raises(MeasureError):
        Schedule(False).check_done(t, v, VDD)


def test_done_never_rising_fails():
    t, v = done_wave([])
    with pytest.raises(MeasureError):
        Schedule(False).check_done(t, v, VDD)


def test_range_switch_needs_a_second_calibration():
    plan = Schedule(True)
    first, second = 410e-9, 950e-9
    assert second < plan.done_by[1]
    t, v = done_wave([(first, 1), (plan.hg[1][0] + 80e-9, 0), (second, 1)])
    assert plan.check_done(t, v, VDD) == pytest.approx(second, abs=1e-9)
    # the calibration in the high-gain range never came: one rise only
    t, v = done_wave([(first, 1)])
    with pytest.raises(MeasureError):
        plan.check_done(t, v, VDD)
    # DONE held high through the switch (no reset): one rise only
    t, v = done_wave([(first, 1), (second, 1)])
    with pytest.raises(MeasureError):
        plan.check_done(t, v, VDD)


def test_range_switch_runs_at_250_mbps_after_both_deadlines():
    plan = Schedule(True)
    assert plan.bit == pytest.approx(4e-9)
    assert plan.prbs_start > plan.done_by[-1] > plan.done_by[0]
    assert Schedule(False).bit == pytest.approx(1e-9)


def trim_light():
    """The trim deck's light PWL as (t, uA) arrays, read back from the deck text."""
    from eqtia.eyebench import deck_trim
    text = deck_trim(BENCH, 4)
    return pwl_of(text, "vlight light 0 pwl(")


def pwl_of(text, opening):
    """The points of the PWL source that opens with `opening` in a deck, as (t, value) arrays."""
    start = text.index(opening)
    body = text[start:text.index("+ )", start)]
    words = [w for line in body.splitlines()[1:] for w in line.lstrip("+ ").split()]
    pairs = np.array(words, dtype=float).reshape(-1, 2)
    return pairs[:, 0], pairs[:, 1]


def test_trim_clock_resets_the_logic_then_stops_low():
    """The trim runs' clock: 8 full 50 MHz periods with 100 ps edges (the logic's reset
    needs CAL low for 4 samples), then low before the trim light's first edge."""
    from eqtia.eyebench import CLK_PERIOD, TRIM_EDGES, deck_trim
    t, v = pwl_of(deck_trim(BENCH, 4), "vclk clks 0 pwl(")
    assert np.all(np.diff(t) > 0)
    rises = [t[i] for i in range(1, len(t)) if v[i] > VDD / 2 >= v[i - 1]]
    falls = [t[i] for i in range(1, len(t)) if v[i] <= VDD / 2 < v[i - 1]]
    assert len(rises) == 8 and len(falls) == 8
    assert np.allclose(np.diff(rises), CLK_PERIOD) and np.allclose(np.array(falls) - rises, CLK_PERIOD / 2)
    assert v[-1] == 0.0 and t[-1] < TRIM_EDGES[0] - 10e-9
    i = int(np.searchsorted(t, rises[1]))
    assert t[i] - t[i - 1] == pytest.approx(100e-12)  # a real edge, not a ramp over the low half


def test_trim_light_edges_where_the_trim_measures():
    from eqtia.eyebench import EDGE, HIGH_UA, TRIM_EDGES, TRIM_END, TRIM_HOLD
    t, light = trim_light()
    assert light[0] == pytest.approx(0.0)               # starts dark
    assert t[-1] == pytest.approx(TRIM_END)
    # each edge's ramp starts at its time: dark up to 20 uA, then back to dark
    at = lambda x: float(np.interp(x, t, light))
    e1, e2 = TRIM_EDGES
    assert at(e1) == pytest.approx(0.0) and at(e1 + EDGE / 2) == pytest.approx(HIGH_UA / 2)
    assert at(e2) == pytest.approx(HIGH_UA) and at(e2 + EDGE / 2) == pytest.approx(HIGH_UA / 2)
    assert at(e1 - 1e-9) == pytest.approx(0.0) and at(e1 + 1e-9) == pytest.approx(HIGH_UA)
    assert at(e2 - 1e-9) == pytest.approx(HIGH_UA) and at(e2 + 1e-9) == pytest.approx(0.0)
    assert e2 - e1 == pytest.approx(TRIM_HOLD)
    assert TRIM_END - e2 == pytest.approx(TRIM_HOLD, abs=1e-9)


def test_step_deck_is_the_trim_deck_with_the_step_light():
    """The step run builds the IP as the trim runs do (the same lines up to the light
    source: CAL low, the clock's 8 cycles), with its own light, stop and step."""
    from eqtia.eyebench import STEP_END, STEP_STEP, deck_step, deck_trim
    trim = deck_trim(BENCH, 3).splitlines()
    step = deck_step(BENCH, 3, "step3").splitlines()
    i, j = trim.index("vlight light 0 pwl("), step.index("vlight light 0 pwl(")
    assert trim[1:i] == step[1:j] and "xcal CAL logic_in level=0" in step
    assert f"tran 20p {STEP_END:.6g} 0 {STEP_STEP:.3g}" in step and "wrdata step3.txt vd" in step


def test_step_light_points():
    """Dark until the rise, 20 uA between the edges, dark after; each edge's 50%
    point EDGE/2 after its start; a point every 50 ps over 250 ns from each edge."""
    from eqtia.eyebench import EDGE, HIGH_UA, STEP_EDGES, STEP_END, STEP_FINE, STEP_FINE_DT, deck_step
    t, light = pwl_of(deck_step(BENCH, 3), "vlight light 0 pwl(")
    assert np.all(np.diff(t) > 0) and t[0] == 0.0 and t[-1] == pytest.approx(STEP_END)
    at = lambda x: float(np.interp(x, t, light))
    rise, fall = STEP_EDGES
    assert at(rise - 1e-9) == 0.0 and at(rise + EDGE / 2) == pytest.approx(HIGH_UA / 2)
    assert at(rise + EDGE) == pytest.approx(HIGH_UA) and at(fall - 1e-9) == pytest.approx(HIGH_UA)
    assert at(fall + EDGE / 2) == pytest.approx(HIGH_UA / 2) and at(fall + EDGE) == 0.0 and light[-1] == 0.0
    for e in STEP_EDGES:
        inside = t[(t >= e - 1e-15) & (t <= e + STEP_FINE + 1e-15)]
        assert inside.size == round(STEP_FINE / STEP_FINE_DT) + 1
        assert np.allclose(np.diff(inside), STEP_FINE_DT, rtol=1e-6)


def test_check_fine_finds_a_gap_after_either_edge():
    from eqtia.eyebench import check_fine
    edges, span, dt = [200e-9, 4.2e-6], 250e-9, 50e-12
    fine = [e + np.arange(5001) * dt for e in edges]
    coarse = np.arange(0.0, 8.2e-6, 500e-12)
    coarse = coarse[~np.any([(coarse >= e) & (coarse <= e + span) for e in edges], axis=0)]
    t = np.sort(np.concatenate([coarse] + fine))
    check_fine(t, edges, span, dt)                        # every point there: taken
    for k in (0, 1):                                      # one point missing after either edge
        gap = np.setdiff1d(t, [fine[k][2500]])
        with pytest.raises(MeasureError, match="gap of 100 ps"):
            check_fine(gap, edges, span, dt)
    with pytest.raises(MeasureError):                     # a record that stops inside the window
        check_fine(t[t < edges[1] + 100e-9], edges, span, dt)


def test_agree_within_one_point_either_way():
    from eqtia.eyebench import agree
    agree(84.05, 84.95)
    agree(84.95, 84.05)
    for eye, sup in ((84.05, 85.10), (85.10, 84.05), (84.05, float("nan"))):
        with pytest.raises(MeasureError, match="differs from the transient eye"):
            agree(eye, sup)


def test_best_code_and_the_loss_at_the_pick():
    from eqtia.eyebench import best_code
    eyes = {0: 60.0, 1: 70.0, 2: 85.5, 3: 80.0, 4: 85.5, 5: 84.0, 6: 50.0, 7: 10.0}
    assert best_code(eyes, 5) == (2, pytest.approx(1.5))    # a tie: the lower code
    assert best_code(eyes, 2) == (2, 0.0)
    rev = {7 - c: v for c, v in eyes.items()}               # the same eyes in the other order
    assert best_code(rev, 2) == (3, pytest.approx(1.5))
