"""eqtia.stepeye.replay and replay_eye: the eye run's own stimulus re-created from a step record.

The records are step runs of linear circuits (and one whose rise and fall
differ) with closed-form step responses, taken through the step run's light
edge (a ramp of EDGE): dark until the rise, the light of a one for a hold, dark
for a hold. The stimulus is the eye run's light (eqtia.eyebench.eye_light: the
mean light, then three PRBS7 periods from prbs_start, the first change a ramp
from the mean), read as the eye run reads it (eye_bits: the last two periods).
The expected outputs are computed here apart from the replay code: by a
numerical convolution of the light's increments with the step response on a
0.25 ps grid, or in closed form, edge by edge.
"""

import numpy as np
import pytest
from scipy.signal import fftconvolve

from eqtia import MeasureError
from eqtia.eye import eye_metrics
from eqtia.eyebench import EDGE, HIGH_UA, MAX_DELAY_BITS, Schedule, eye_bits, eye_light
from eqtia.stepeye import StepResponse, light_ramps, replay, replay_eye
from eqtia.prbs import prbs7

DARK, R = 0.3, 0.8          # the record's dark level and edge
HOLD = 1.5e-6
T_RISE = 0.2e-6
PLAN = Schedule(False)
BITS, READ, T_FIRST = eye_bits(PLAN)
LIGHT = eye_light(BITS, PLAN.bit, PLAN.prbs_start)
PHASES = 32


def parts_step(parts):
    """s(x) = 1 - sum c exp(-x/tau) over the (c, tau) parts (the c sum to 1), 0 before 0."""
    def s(x):
        x = np.asarray(x, dtype=float)
        out = 1.0 - sum(c * np.exp(-np.maximum(x, 0.0) / tau) for c, tau in parts)
        return np.where(x > 0, out, 0.0)
    return s


def parts_ramp(parts, edge=EDGE):
    """The response to the light ramping from 0 to 1 over `edge` from x = 0, in
    closed form: (S(x) - S(x - edge)) / edge, S the integral of s."""
    def big(x):
        x = np.maximum(np.asarray(x, dtype=float), 0.0)
        return x - sum(c * tau * (1.0 - np.exp(-x / tau)) for c, tau in parts)
    return lambda x: (big(x) - big(np.asarray(x, dtype=float) - edge)) / edge


def grid_record(hold=HOLD):
    """Record times: every 2 ps for 450 ns after each edge, every 500 ps elsewhere
    (as the simulator's steps fall: fine after the edges, coarse in the holds)."""
    t_fall, t_end = T_RISE + hold, T_RISE + 2 * hold
    coarse = np.arange(0.0, t_end + 1e-15, 500e-12)
    fine = [e + np.arange(0, 450e-9, 2e-12) for e in (T_RISE, t_fall)]
    t = np.unique(np.round(np.concatenate([coarse, *fine, [t_end]]) / 1e-15) * 1e-15)
    return t[t <= t_end * (1 + 1e-12)], t_fall, t_end


def step_record(rise_parts, fall_parts=None, hold=HOLD, dark=DARK, height=R):
    """A StepResponse of a step run: up by height at T_RISE with the rise's ramp
    response, down at T_RISE + hold with the fall's."""
    fall_parts = rise_parts if fall_parts is None else fall_parts
    t, t_fall, t_end = grid_record(hold)
    y = dark + height * (parts_ramp(rise_parts)(t - T_RISE) - parts_ramp(fall_parts)(t - t_fall))
    return StepResponse(t, y, T_RISE, t_fall, t_end)


# a fast part (150 ps), a 3% overshoot that decays in 2 ns, and a tenth of the
# step in a 300 ns tail that the three PRBS7 periods (381 ns) do not outlast
SHAPE = [(1.07, 150e-12), (-0.17, 2e-9), (0.10, 300e-9)]


def convolved(parts, dt=0.25e-12):
    """The output for LIGHT by numerical convolution: the light sampled every dt
    from its first change, its increments convolved with s at the middle of each
    step, on top of the output at rest under the first light level."""
    start = LIGHT[1][0]
    stop = T_FIRST + (len(READ) - 1 + MAX_DELAY_BITS) * PLAN.bit
    n = int(round((stop - start) / dt)) + 1
    grid = start + np.arange(n) * dt
    lt, lv = np.array(LIGHT).T
    d_light = np.diff(np.interp(grid, lt, lv))
    kernel = parts_step(parts)((np.arange(1, n) - 0.5) * dt)
    out = np.concatenate([[0.0], fftconvolve(d_light, kernel)[:n - 1]])
    return grid, DARK + R * (LIGHT[0][1] + out) / HIGH_UA


def test_replay_against_a_numerical_convolution():
    """A linear circuit with a fast part, an overshoot and a slow tail, driven by
    the eye run's stimulus: the replay from its step record is its own output,
    computed by convolution, within 5e-5 of the edge (the record read between
    its 2 ps samples), and the eye within 0.01 point, at the same instant."""
    step = step_record(SHAPE)
    grid, want = convolved(SHAPE)
    t = T_FIRST + np.arange((len(READ) - 1 + MAX_DELAY_BITS) * PHASES + 1) * (PLAN.bit / PHASES)
    got = replay(step, LIGHT, HIGH_UA, EDGE, t)
    assert np.max(np.abs(got - np.interp(t, grid, want))) < 5e-5 * R
    truth = eye_metrics(grid, want, READ, PLAN.bit, T_FIRST, max_delay_bits=MAX_DELAY_BITS)
    eye = replay_eye(step, LIGHT, HIGH_UA, EDGE, READ, PLAN.bit, T_FIRST, max_delay_bits=MAX_DELAY_BITS)
    assert eye["eye_pct"] == pytest.approx(truth["eye_pct"], abs=0.01)
    assert eye["delay_bits"] == truth["delay_bits"] and eye["t_sample"] == pytest.approx(truth["t_sample"])
    assert 60 < truth["eye_pct"] < 95
    # the convolution is not blind to the shape: without the overshoot the output is another by far
    plain = [(0.9, 150e-12), (0.10, 300e-9)]
    assert np.max(np.abs(got - np.interp(t, *convolved(plain)))) > 0.02 * R


def rc_parts(tau):
    return [(1.0, tau)]


def closed_form(rise_parts, fall_parts, t, linear_part=False):
    """The output for LIGHT in closed form: the rest level under the mean light,
    then each change of the light (a ramp of EDGE) adding its share of the rise's
    ramp response (a rise) or of the fall's (a fall); with linear_part, every
    change the mean of the two (the part that the rise and the fall turned over
    share)."""
    out = np.full(t.shape, DARK + R * LIGHT[0][1] / HIGH_UA)
    rise, fall = parts_ramp(rise_parts), parts_ramp(fall_parts)
    for (ta, la), (tb, lb) in zip(LIGHT, LIGHT[1:]):
        if la != lb:
            if linear_part:
                response = 0.5 * (rise(t - ta) + fall(t - ta))
            else:
                response = (rise if lb > la else fall)(t - ta)
            out += R * (lb - la) / HIGH_UA * response
    return out


def read_times():
    return T_FIRST + np.arange((len(READ) - 1 + MAX_DELAY_BITS) * PHASES + 1) * (PLAN.bit / PHASES)


def eye_of(wave):
    return eye_metrics(read_times(), wave, READ, PLAN.bit, T_FIRST, max_delay_bits=MAX_DELAY_BITS)["eye_pct"]


def test_known_answer_of_an_rc():
    """One RC of 400 ps: the replay is its closed-form output within 5e-5 of the
    edge and its eye within 0.01 point; an RC twice as slow reads points apart."""
    step = step_record(rc_parts(400e-12))
    t = read_times()
    want = closed_form(rc_parts(400e-12), rc_parts(400e-12), t)
    assert np.max(np.abs(replay(step, LIGHT, HIGH_UA, EDGE, t) - want)) < 5e-5 * R
    eye = replay_eye(step, LIGHT, HIGH_UA, EDGE, READ, PLAN.bit, T_FIRST, max_delay_bits=MAX_DELAY_BITS)["eye_pct"]
    assert eye == pytest.approx(eye_of(want), abs=0.01)
    assert abs(eye_of(closed_form(rc_parts(800e-12), rc_parts(800e-12), t)) - eye) > 2


def test_the_first_change_is_half_a_step_down_from_the_mean():
    """The eye run starts at the mean light (half the step run's light) and its
    first bit is a zero: the replay stands at dark + R/2 before the first change
    and falls to the dark level after it (a full step would reach dark - R/2)."""
    step = step_record(rc_parts(400e-12))
    first = LIGHT[1][0]
    assert BITS[0] == 0 and first == pytest.approx(PLAN.prbs_start - EDGE)
    assert light_ramps(LIGHT, HIGH_UA, EDGE)[0] == (pytest.approx(first), pytest.approx(-0.5))
    t = np.array([first - 1e-9, first, first + 5e-9])
    got = replay(step, LIGHT, HIGH_UA, EDGE, t)
    assert got[0] == pytest.approx(DARK + R / 2, abs=1e-9)
    assert got[1] == pytest.approx(DARK + R / 2, abs=1e-9)
    assert got[2] == pytest.approx(DARK, abs=1e-4 * R)


def test_inverted_output():
    """An output that falls as the light rises: the replay turned over."""
    step = step_record(rc_parts(400e-12), height=-R)
    t = read_times()
    want = 2 * DARK - closed_form(rc_parts(400e-12), rc_parts(400e-12), t)
    assert np.max(np.abs(replay(step, LIGHT, HIGH_UA, EDGE, t) - want)) < 5e-5 * R


@pytest.mark.parametrize("tr,tf", [(300e-12, 700e-12), (700e-12, 300e-12)])
def test_unequal_edges_replay_their_shared_part(tr, tf):
    """Rise and fall unequal, in both orders: every change of the light carries
    the mean of the rise's response and the fall's turned over (the module text
    says why not each its own), so the order of the edges does not matter; the
    replay is that closed form within 5e-5 of the edge and its eye within 0.01
    point, and far from the sum with each edge's own response."""
    step = step_record(rc_parts(tr), rc_parts(tf))
    t = read_times()
    want = closed_form(rc_parts(tr), rc_parts(tf), t, linear_part=True)
    got = replay(step, LIGHT, HIGH_UA, EDGE, t)
    assert np.max(np.abs(got - want)) < 5e-5 * R
    eye = replay_eye(step, LIGHT, HIGH_UA, EDGE, READ, PLAN.bit, T_FIRST, max_delay_bits=MAX_DELAY_BITS)["eye_pct"]
    assert eye == pytest.approx(eye_of(want), abs=0.01)
    assert np.max(np.abs(closed_form(rc_parts(tr), rc_parts(tf), t) - got)) > 0.05 * R


def test_an_even_part_that_would_drift_is_left_out():
    """A circuit whose fall to dark lags its rise by a slow 2% part (an even-order
    part, as a rise from dark and a fall to dark differ): with each edge's own
    response the replay would gather that part once per change, and its level
    would climb by 5.9% of the edge from the first PRBS7 period read to the
    second; the replay with the shared part holds it (the closed form of the
    shared part within 5e-5 of the edge)."""
    rise = [(1.0, 300e-12)]
    fall = [(0.98, 300e-12), (0.02, 100e-9)]
    step = step_record(rise, fall)
    t = read_times()
    got = replay(step, LIGHT, HIGH_UA, EDGE, t)
    assert np.max(np.abs(got - closed_form(rise, fall, t, linear_part=True))) < 5e-5 * R
    own = closed_form(rise, fall, t)
    period = 127 * PHASES
    drift = lambda w: (w[period:2 * period].mean() - w[:period].mean()) / R
    assert abs(drift(got)) < 1e-3                      # 6e-5 of the edge: the shared part's own 1% settling
    assert drift(own) > 0.05                           # each edge's own: 5.9% of the edge


def test_replay_past_the_record_fails():
    """The responses are read on the record: a replay that reaches past the usable
    hold after the light's first change is refused, not extrapolated."""
    step = step_record(rc_parts(400e-12), hold=1.1e-6)
    first = LIGHT[1][0]
    replay(step, LIGHT, HIGH_UA, EDGE, np.array([first + step.usable]))
    with pytest.raises(MeasureError, match="record"):
        replay(step, LIGHT, HIGH_UA, EDGE, np.array([first + step.usable + 1e-9]))
    plan = Schedule(False)
    bits = prbs7() * 9                      # nine periods: 1.14 us of light, more than the 1.08 us usable
    light = eye_light(bits, plan.bit, plan.prbs_start)
    with pytest.raises(MeasureError, match="record"):
        replay_eye(step, light, HIGH_UA, EDGE, bits[127:], plan.bit, plan.prbs_start + 127 * plan.bit)


@pytest.mark.parametrize("light,why", [
    ([(0.0, 10.0), (1e-9, 10.0), (1.2e-9, 0.0), (5e-9, 0.0)], "changes over 200 ps"),      # another edge
    ([(0.0, 10.0), (1e-9, 10.0), (1.05e-9, 0.0), (5e-9, 0.0)], "changes over 50 ps"),
    ([(0.0, 10.0), (2e-9, 10.0), (1e-9, 0.0), (5e-9, 0.0)], "back in time"),
    ([(0.0, 10.0), (1e-9, float("nan")), (5e-9, 0.0)], "PWL"),
    ([(0.0, 10.0)], "PWL"),
    ([(0.0, 10.0), (5e-9, 10.0)], "never changes"),
])
def test_garbled_light_fails(light, why):
    step = step_record(rc_parts(400e-12))
    with pytest.raises(MeasureError, match=why):
        replay(step, light, HIGH_UA, EDGE, np.array([3e-9, 4e-9]))


def test_garbled_times_and_bits_fail():
    step = step_record(rc_parts(400e-12))
    with pytest.raises(MeasureError):
        replay(step, LIGHT, HIGH_UA, EDGE, np.array([]))
    with pytest.raises(MeasureError):
        replay(step, LIGHT, HIGH_UA, EDGE, np.array([T_FIRST, np.nan]))
    with pytest.raises(MeasureError):
        replay(step, LIGHT, 0.0, EDGE, np.array([T_FIRST]))
    bad = list(READ)
    bad[5] = 2
    with pytest.raises(MeasureError):
        replay_eye(step, LIGHT, HIGH_UA, EDGE, bad, PLAN.bit, T_FIRST)


def test_the_eye_deck_draws_the_replayed_light():
    """The eye run's deck holds the light that the replay re-creates, point for point."""
    from pathlib import Path

    from eqtia.eyebench import Bench, deck_eye
    bench = Bench(Path("run"), Path("h.spice"), Path("n.spice"), Path("top.spice"), Path("/root"), 1.2)
    text = deck_eye(bench, 3, BITS, PLAN, 1e-6)
    start = text.index("vlight light 0 pwl(")
    body = text[start:text.index("+ )", start)]
    words = [w for line in body.splitlines()[1:] for w in line.lstrip("+ ").split()]
    pairs = np.array(words, dtype=float).reshape(-1, 2)
    assert np.allclose(pairs, np.array(LIGHT), rtol=1e-8, atol=1e-18)
    assert len(READ) == 254 and T_FIRST == pytest.approx(PLAN.prbs_start + 127 * PLAN.bit)
