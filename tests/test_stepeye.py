"""Tests of eqtia.stepeye on step records with known answers.

The records are ideal light steps (the edge at t_rise and t_fall, no ramp)
through single time constants, sampled on a grid that holds every instant the
superposition reads, so the expected eyes are exact. The expected waveforms
are computed here apart from stepeye: the RC square wave in closed form, and
a sum in the time domain over every edge of many periods, each edge's own
response evaluated where it falls; the eye of each by its own delay and phase
search, the same definition as eqtia.eye (every bit, the best instant).
"""

import numpy as np
import pytest

from eqtia import MeasureError
from eqtia.prbs import prbs7, prbs15
from eqtia.stepeye import StepResponse, longest_run, pattern_eye, superpose
from eqtia.waves import read_wrdata

T = 1e-9                 # bit period
PHASES = 32
DELAYS = 8
DT = T / PHASES / 8      # record grid: every instant the superposition reads lies on it
DARK, R = 0.3, 0.8       # dark level and edge height of the records
HOLD = 1.5e-6


def record(rise, fall, hold=HOLD, dark=DARK):
    """(t, y, t_rise, t_fall, t_end): dark, a rise at hold/2 with response
    rise(x) (a share of R), a fall one hold later with fall(x) (from the light
    level down), hold again."""
    n = int(round(2.5 * hold / DT))
    t = np.arange(n + 1) * DT
    t_rise, t_fall, t_end = 0.5 * hold, 1.5 * hold, 2.5 * hold
    y = np.full(t.shape, float(dark))
    x = t - t_rise
    y[x > 0] += R * rise(x[x > 0])
    x = t - t_fall
    y[x > 0] -= R * fall(x[x > 0])
    return t, y, t_rise, t_fall, t_end


def rc(tau):
    return lambda x: 1.0 - np.exp(-x / tau)


def eye_of(y, bits):
    """The best eye (%) of a periodic waveform (t = 0 the start of bit 0) over the
    delays 0..DELAYS bits in steps of T/PHASES: at each instant every bit of the
    period is sampled and split by its sent value. y is a function of time or one
    period's samples at PHASES a bit."""
    b = np.asarray(bits)
    ones = b == 1
    best = -np.inf
    for k in range(PHASES * DELAYS + 1):
        if callable(y):
            s = y(np.arange(b.size) * T + k * T / PHASES)
        else:
            s = y[(np.arange(b.size) * PHASES + k) % y.size]
        spread = abs(s[ones].mean() - s[~ones].mean())
        best = max(best, 100 * (s[ones].min() - s[~ones].max()) / spread)
    return best


def rc_square(tau, high, period):
    """The periodic response of an RC (time constant tau) to a square wave from
    DARK to DARK + R, high for `high` from t = 0 each period: closed form."""
    y0 = (1 - np.exp(-high / tau)) * np.exp(-(period - high) / tau) / (1 - np.exp(-period / tau))
    y1 = 1 - (1 - y0) * np.exp(-high / tau)

    def y(t):
        t = np.mod(t, period)
        return DARK + R * np.where(t < high, 1 - (1 - y0) * np.exp(-t / tau), y1 * np.exp(-(t - high) / tau))
    return y


@pytest.mark.parametrize("tau,want", [(0.7e-9, 90.995), (2e-9, 78.057)])
def test_rc_square_wave_eye(tau, want):
    bits = [1, 1, 1, 0, 0]
    step = StepResponse(*record(rc(tau), rc(tau)))
    closed = rc_square(tau, 3 * T, 5 * T)
    got = pattern_eye(step, bits, T)
    assert eye_of(closed, bits) == pytest.approx(want, abs=1e-3)
    assert got["eye_pct"] == pytest.approx(eye_of(closed, bits), abs=1e-6)
    # the waveform itself, over one period and the delay search
    t, v = superpose(step, bits, T)
    assert t[1] == pytest.approx(T / PHASES) and t.size == (5 + DELAYS + 1) * PHASES
    assert np.max(np.abs(v - closed(t))) < 1e-9
    assert step.dark == pytest.approx(DARK, abs=1e-12) and step.height == pytest.approx(R, abs=1e-12)
    assert step.asymmetry() < 1e-9
    # a factor of 2 in tau moves the eye by points, far beyond the tolerance
    assert abs(eye_of(rc_square(2 * tau, 3 * T, 5 * T), bits) - got["eye_pct"]) > 2


def brute(rise, fall, bits, periods=40):
    """The output in the time domain: dark before the pattern, repeated `periods`
    times before the period t >= 0; every rise adds R rise(t - t_e), every fall
    subtracts R fall(t - t_e), each edge evaluated where it falls."""
    b = list(bits)
    n = len(b)
    stream = [0] + b * (periods + 1)
    edges = [(i - 1 - periods * n) * T for i in range(1, len(stream)) if stream[i] != stream[i - 1]]
    kinds = [stream[i] for i in range(1, len(stream)) if stream[i] != stream[i - 1]]

    def y(t):
        t = np.mod(np.asarray(t, dtype=float), n * T)
        out = np.full(t.shape, DARK)
        for te, up in zip(edges, kinds):
            x = t - te
            on = x > 1e-18
            out[on] += R * rise(x[on]) if up else -R * fall(x[on])
        return out
    return y


SHORT = [1, 1, 0, 1, 0, 0, 0, 1, 0, 1, 1, 1, 1, 0, 0]


def rise_fall_asymmetry(tr, tf):
    """max |r(x) + f(x)| / R for r = R(1 - e^(-x/tr)), f = -R(1 - e^(-x/tf))."""
    x = np.log(tf / tr) * tr * tf / (tf - tr)
    return abs(np.exp(-x / tf) - np.exp(-x / tr))


@pytest.mark.parametrize("tr,tf", [(0.7e-9, 1.5e-9), (1.5e-9, 0.7e-9)])
def test_unequal_edges_against_the_time_domain_sum(tr, tf):
    step = StepResponse(*record(rc(tr), rc(tf)))
    want = brute(rc(tr), rc(tf), SHORT)
    t, v = superpose(step, SHORT, T)
    assert np.max(np.abs(v - want(t))) < 1e-9
    assert pattern_eye(step, SHORT, T)["eye_pct"] == pytest.approx(eye_of(want, SHORT), abs=1e-6)
    # the rise carries the rise's response: with the edges swapped the eye is another
    other = brute(rc(tf), rc(tr), SHORT)
    assert abs(eye_of(other, SHORT) - eye_of(want, SHORT)) > 1
    assert step.asymmetry() == pytest.approx(rise_fall_asymmetry(tr, tf), abs=2e-4)
    assert rise_fall_asymmetry(tr, tf) == pytest.approx(0.2738, abs=1e-4)


def test_unequal_edges_on_an_inverted_output():
    """A negative edge (the output falls as the light rises): the same sum."""
    tr, tf = 0.7e-9, 1.5e-9
    t, y, *times = record(rc(tr), rc(tf))
    step = StepResponse(t, 2 * DARK - y, *times)
    want = brute(rc(tr), rc(tf), SHORT)
    t, v = superpose(step, SHORT, T)
    assert step.height == pytest.approx(-R, abs=1e-12)
    assert np.max(np.abs(v - (2 * DARK - want(t)))) < 1e-9


def test_longest_run():
    assert longest_run(prbs7()) == 7
    assert longest_run(prbs15()) == 15
    assert longest_run([1, 1, 0, 0, 0, 1]) == 3        # the run of ones wraps the period
    assert longest_run([1, 0, 1, 1, 1, 1]) == 5


def test_hold_too_short_for_the_pattern_fails():
    """A 1.2 us hold (1179 ns usable) at 60 ns bits carries PRBS7's 7-bit runs and
    the 8-bit delay search (960 ns), not PRBS15's 15-bit runs (1440 ns)."""
    step = StepResponse(*record(rc(0.7e-9), rc(0.7e-9), hold=1.2e-6))
    assert pattern_eye(step, prbs7(), 60e-9)["eye_pct"] > 90
    with pytest.raises(MeasureError, match="longest run"):
        superpose(step, prbs15(), 60e-9)


def test_hold_too_short_to_read_a_level_fails():
    """The approach's fit over the last 500 ns and the level 500 ns before the last
    need a hold of 1041 ns (the edge's first 500 ns left out)."""
    with pytest.raises(MeasureError, match="too short"):
        StepResponse(*record(rc(0.7e-9), rc(0.7e-9), hold=1.0e-6))


def slow(tau_fast, tau_slow, share):
    """A response with a slow part: (1 - share) fast and `share` slow."""
    return lambda x: 1.0 - (1 - share) * np.exp(-x / tau_fast) - share * np.exp(-x / tau_slow)


@pytest.mark.parametrize("rise_slow,fall_slow", [(True, False), (False, True)])
def test_level_still_drifting_fails(rise_slow, fall_slow):
    """A 10% part of 1 us time constant still moves by 1.4% of the edge over the
    last 500 ns of a 1.5 us hold; either hold's drift stops the measure."""
    fast, drift = rc(0.7e-9), slow(0.7e-9, 1e-6, 0.1)
    with pytest.raises(MeasureError, match="still moves"):
        StepResponse(*record(drift if rise_slow else fast, drift if fall_slow else fast, hold=1.5e-6))
    # the same part over 5 us holds has settled
    StepResponse(*record(drift, drift, hold=5e-6))


SLOW = [(0.9, 0.7e-9), (0.1, 0.84e-6)]     # a tenth of the step in a 0.84 us tail


def linear(parts):
    """The step response 1 - sum a exp(-x/tau) of the (share a, tau) parts (shares sum to 1)."""
    return lambda x: 1.0 - sum(a * np.exp(-x / tau) for a, tau in parts)


def linear_truth(parts, bits):
    """The periodic response of that linear circuit to the pattern, at PHASES samples
    a bit from bit 0's start: DARK + R sum a u, u each part's RC low-pass of the
    square wave, stepped exactly from bit to bit (the periods before the last
    settle it: 40 time constants)."""
    b = np.asarray(bits, dtype=float)
    s = np.arange(PHASES) * T / PHASES
    y = np.zeros((b.size, PHASES))
    for a, tau in parts:
        u, start, k = 0.0, np.empty(b.size), np.exp(-T / tau)
        for _ in range(2 + int(40 * tau / (b.size * T))):
            for i, bit in enumerate(b):
                start[i] = u
                u = bit + (u - bit) * k
        y += a * (b[:, None] + (start - b)[:, None] * np.exp(-s / tau))
    return DARK + R * y.ravel()


@pytest.mark.parametrize("bits,hold,eye", [(prbs15(), 2.5e-6, 67.258), (prbs15(), 4e-6, 67.258),
                                           (prbs7(), 2.5e-6, 68.596)])
def test_slow_tail_on_a_long_pattern(bits, hold, eye):
    """A linear circuit with a tenth of its step in a 0.84 us tail: the hold ends
    0.5% (2.5 us) or 0.09% (4 us) short of the final level, and each of the edges
    of the last microseconds adds its tail (over PRBS7's 127 ns period, the
    tails of many periods); the superposed waveform is the circuit's own within
    0.01% of the edge and the eye within 0.01 point."""
    step = StepResponse(*record(linear(SLOW), linear(SLOW), hold=hold))
    want = linear_truth(SLOW, bits)
    t, v = superpose(step, bits, T)
    assert np.max(np.abs(v[:want.size] - want)) < 1e-4 * R
    assert eye_of(want, bits) == pytest.approx(eye, abs=2e-3)
    assert pattern_eye(step, bits, T)["eye_pct"] == pytest.approx(eye_of(want, bits), abs=0.01)
    assert step.light == pytest.approx(DARK + R, abs=1e-6 * R)     # the final value, not the level at the hold's end
    assert step.rise.tau == pytest.approx(0.84e-6, rel=1e-3) and step.fall.tau == pytest.approx(0.84e-6, rel=1e-3)


@pytest.mark.parametrize("wrong", [
    lambda x: 1.0 - np.exp(-x / 0.7e-9) + 4e-4 * (1 - np.exp(-x / 10e-6)),        # creeps at 10 us
    lambda x: 1.0 - np.exp(-x / 0.7e-9) + 4e-4 * np.sin(2 * np.pi * x / 1e-6 + 1.0),   # moves to and fro
    lambda x: 1.0 - np.exp(-x / 0.7e-9) + 1e-3 * (x > 1.2e-6)])                       # still, then a step
def test_approach_not_one_exponential_fails(wrong):
    """A level that creeps too slowly for the 5 us bound, moves to and fro, or
    stands still and then steps, within the 0.5% drift: no exponential to
    extrapolate, refused."""
    with pytest.raises(MeasureError, match="one decaying exponential"):
        StepResponse(*record(wrong, rc(0.7e-9)))


def test_clean_single_exponential_final_recovered():
    """An approach that is one exponential (5% of the edge at 600 ns beside a 1 ns
    fast part, 2 us holds: 0.18% of the edge still to come when each hold ends):
    the least-squares fit on the samples gives its final value, what is left and
    its time constant."""
    part = linear([(0.95, 1e-9), (0.05, 600e-9)])
    step = StepResponse(*record(part, part, hold=2e-6))
    assert step.light == pytest.approx(DARK + R, abs=1e-8 * R)
    assert step.dark == pytest.approx(DARK, abs=1e-12)
    assert step.rise.tau == pytest.approx(600e-9, rel=1e-5) and step.fall.tau == pytest.approx(600e-9, rel=1e-5)
    t_end = 1.5 * 2e-6 - 1e-9                                    # the rise's hold ends 1 ns before the fall
    left = 0.05 * R * np.exp(-(t_end - 0.5 * 2e-6) / 600e-9)
    assert step.rise.left == pytest.approx(left, rel=1e-5)
    assert step.rise.misfit < 1e-9
    # read where the hold ends, the level is 0.18% short: the fit is what takes it
    assert abs(step.rise.level - (DARK + R)) > 0.0015 * R


def test_two_exponentials_of_very_different_time_constants_fail():
    """A fifth of the edge at 0.2 us and 2% at 4 us (20 times slower), 1.5 us
    holds: no one exponential fits the last 500 ns (1.2e-5 of the edge rms, over
    the 5e-6 bound), so its final level is not extrapolated; on either edge."""
    two = linear([(0.78, 0.7e-9), (0.2, 0.2e-6), (0.02, 4e-6)])
    for rise, fall in ((two, rc(0.7e-9)), (rc(0.7e-9), two)):
        with pytest.raises(MeasureError, match="one decaying exponential.*misses"):
            StepResponse(*record(rise, fall))


@pytest.mark.xfail(strict=True, reason="a weak fast part (8% of the edge at 0.25 us) beside 2% at 4 us on the "
                   "fall: over the last 500 ns of a 2 us hold one exponential misses them by 1.6e-6 of the edge "
                   "rms, as little as the photodiode's own two modes, so the fit is taken and the final level "
                   "stands 0.7% of the edge off; the misfit bound cannot tell them apart")
def test_weak_second_exponential_is_refused():
    two = linear([(0.9, 0.7e-9), (0.08, 0.25e-6), (0.02, 4e-6)])
    with pytest.raises(MeasureError):
        StepResponse(*record(rc(0.7e-9), two, hold=2e-6))


def test_fall_that_does_not_return_fails():
    with pytest.raises(MeasureError, match="returns"):
        StepResponse(*record(rc(0.7e-9), lambda x: 0.95 * rc(0.7e-9)(x)))
    # within the 1% the fall is taken
    StepResponse(*record(rc(0.7e-9), lambda x: 0.995 * rc(0.7e-9)(x)))


def test_step_with_no_height_fails():
    with pytest.raises(MeasureError, match="no height"):
        StepResponse(*record(lambda x: 0 * x, lambda x: 0 * x))


def test_garbled_record_fails():
    t, y, *times = record(rc(0.7e-9), rc(0.7e-9))
    bad = y.copy()
    bad[1000] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        StepResponse(t, bad, *times)
    back = t.copy()
    back[1000], back[1001] = back[1001], back[1000]
    with pytest.raises(MeasureError, match="does not increase"):
        StepResponse(back, y, *times)
    with pytest.raises(MeasureError):
        StepResponse(t[:-5], y, *times)                     # unequal lengths


def test_record_not_covering_its_spans_fails():
    t, y, t_rise, t_fall, t_end = record(rc(0.7e-9), rc(0.7e-9))
    with pytest.raises(MeasureError):
        StepResponse(t, y, t_rise, t_fall, t_end + 10e-9)    # the run stopped before t_end
    with pytest.raises(MeasureError):
        StepResponse(t, y, t_fall, t_rise, t_end)            # edges out of order


def test_missing_record_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_wrdata(tmp_path / "step.txt", 1)


def test_garbled_record_file_fails(tmp_path):
    t, y, *times = record(rc(0.7e-9), rc(0.7e-9))
    path = tmp_path / "step.txt"
    rows = [f"{a:.9e} {b:.9e}" for a, b in zip(t[::50], y[::50])]
    path.write_text("time vd\n" + "\n".join(rows) + "\n")
    got_t, (got_y,) = read_wrdata(path, 1)
    StepResponse(got_t, got_y, *times)                      # the file as written is taken
    rows[300] = rows[300].split()[0] + " nan"
    path.write_text("time vd\n" + "\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, 1)
    rows[300] = rows[299]
    path.write_text("time vd\n" + "\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="does not increase"):
        read_wrdata(path, 1)


@pytest.mark.parametrize("bits", [[1] * 20, [0] * 20, [1, 0, 2, 0, 1], [1, 0, 1]])
def test_bad_pattern_fails(bits):
    step = StepResponse(*record(rc(0.7e-9), rc(0.7e-9)))
    with pytest.raises(MeasureError, match="pattern"):
        pattern_eye(step, bits, T)
