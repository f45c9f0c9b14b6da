"""Tests of eqtia.eye.eye_metrics on synthetic eyes with known levels, delay and errors.

The received waveform passes through knots, one per bit, at t_first + lag + i*T:
bit i's knot holds +-1 plus 0.2 of the previous bit's sign (one bit of ISI) plus
a 0.05 offset, with straight lines between knots. At the knots the eye is exactly
known; off them every bit mixes with a neighbour, so the best instant is the
knot phase, wherever in the bit it lies.
"""

import numpy as np
import pytest

from eqtia import MeasureError
from eqtia.eye import eye_metrics
from eqtia.prbs import prbs7

TB = 1e-9
T_FIRST = 20e-9
SENT = prbs7() * 3


def knot_levels(bits):
    b = 2 * np.asarray(bits) - 1.0
    prev = np.concatenate([[b[-1]], b[:-1]])
    return b + 0.2 * prev + 0.05


def received(bits, lag, per_bit=64):
    """From 2 bits before the first to 18 after the last: every instant of the
    8-bit delay search lies inside, whatever the lag."""
    n = len(bits)
    knots = T_FIRST + lag + np.arange(n) * TB
    t = T_FIRST + np.arange(-2 * per_bit, (n + 18) * per_bit + 1) * (TB / per_bit)
    return t, np.interp(t, knots, knot_levels(bits))


def expected_eye(bits_sent, levels):
    s = np.asarray(bits_sent) == 1
    one, zero = levels[s], levels[~s]
    return 100 * (one.min() - zero.max()) / (one.mean() - zero.mean())


# the best phase early in the bit and late in it, near both ends of the search
@pytest.mark.parametrize("whole,phase", [(3, 7), (5, 25), (0, 2), (7, 31)])
def test_known_eye_and_delay(whole, phase):
    lag = (whole + phase / 32) * TB
    t, v = received(SENT, lag)
    m = eye_metrics(t, v, SENT, TB, T_FIRST)
    # ones at 1.25/0.85, zeros at -0.75/-1.15: opening 1.6 V
    want = expected_eye(SENT, knot_levels(SENT))
    assert want == pytest.approx(100 * 1.6 / (1.05 - (-0.95 + 0.2 * 1 / 63)), rel=1e-9)
    assert m["eye_pct"] == pytest.approx(want, rel=1e-6)
    assert m["delay_bits"] == whole
    assert m["t_sample"] == pytest.approx(phase / 32 * TB, abs=1e-15)
    assert m["bit_errors"] == 0
    assert m["n_bits"] == len(SENT)
    assert m["mean_one"] == pytest.approx(1.05, abs=1e-9)
    assert m["mean_zero"] == pytest.approx(-0.95 + 0.2 / 63, abs=1e-9)


def flipped(flips):
    got = list(SENT)
    for i in flips:
        got[i] ^= 1
    return got


LONE_ONES = [6, 145]   # 010 in the first and second period
LONE_ZERO = [299]      # 101 in the third


def test_flipped_bits_are_counted():
    # the receiver gets three isolated bits inverted, far apart
    s = "".join(map(str, SENT))
    assert all(s[i - 1:i + 2] == "010" for i in LONE_ONES)
    assert all(s[i - 1:i + 2] == "101" for i in LONE_ZERO)
    got = flipped(LONE_ONES + LONE_ZERO)
    lag = (4 + 11 / 32) * TB
    t, v = received(got, lag)
    m = eye_metrics(t, v, SENT, TB, T_FIRST)
    assert m["bit_errors"] == 3
    assert m["delay_bits"] == 4
    assert m["t_sample"] == pytest.approx(11 / 32 * TB, abs=1e-15)
    assert m["eye_pct"] == pytest.approx(expected_eye(SENT, knot_levels(got)), rel=1e-6)
    assert m["eye_pct"] < 0


@pytest.mark.xfail(strict=True, reason=(
    "closed eye: with bits 18 and 19 (neighbours) both inverted, eye_pct is largest "
    "(-100.8) one bit period early, at delay 3 + 31/32, where 25 bits slice wrong; at "
    "the true phase it is -101.4 with the 3 flipped bits wrong. bit_errors is taken at "
    "the largest-eye instant, so a closed eye can overcount."))
def test_flipped_neighbours_are_counted():
    got = flipped([6, 18, 19])
    t, v = received(got, (4 + 11 / 32) * TB)
    m = eye_metrics(t, v, SENT, TB, T_FIRST)
    assert m["bit_errors"] == 3


def test_every_bit_of_the_analysed_periods_counts():
    lag = 2.5 * TB
    t, v = received(SENT, lag)
    # the last two periods as sent: 254 bits
    m = eye_metrics(t, v, SENT[127:], TB, T_FIRST + 127 * TB)
    assert m["n_bits"] == 254
    assert m["delay_bits"] == 2 and m["t_sample"] == pytest.approx(0.5 * TB, abs=1e-15)


# a run stopped 40 bits into the analysed periods, one stopped 3 bits after the
# pattern (too early for the 8-bit delay search), and one that starts late
@pytest.mark.parametrize("keep", [
    lambda t: t <= T_FIRST + (127 + 40) * TB,
    lambda t: t <= T_FIRST + (3 * 127 + 3) * TB,
    lambda t: t >= T_FIRST + 130 * TB,
])
def test_truncated_waveform_fails(keep):
    t, v = received(SENT, 2.5 * TB)
    cut = keep(t)
    with pytest.raises(MeasureError, match="truncated"):
        eye_metrics(t[cut], v[cut], SENT[127:], TB, T_FIRST + 127 * TB)


def test_eye_centre_and_inner_edges():
    # ones at 1.25/0.85 and zeros at -0.75/-1.15 plus the 0.05 offset in the knots:
    # inner edges 0.85 and -0.75, centre 0.05
    t, v = received(SENT, 3 * TB)
    m = eye_metrics(t, v, SENT, TB, T_FIRST)
    assert m["inner_one"] == pytest.approx(0.85, abs=1e-9)
    assert m["inner_zero"] == pytest.approx(-0.75, abs=1e-9)
    assert m["centre"] == pytest.approx(0.05, abs=1e-9)
    # the same eye shifted down by 0.3: the centre follows, with its sign
    m = eye_metrics(t, v - 0.3, SENT, TB, T_FIRST)
    assert m["centre"] == pytest.approx(-0.25, abs=1e-9)


def test_missing_ones_fail():
    bits = [0] * 20 + [1]
    t = np.linspace(0, 30e-9, 301)
    with pytest.raises(MeasureError, match="2 ones and 2 zeros"):
        eye_metrics(t, np.sin(t * 1e9), bits, TB, 0.0, max_delay_bits=0)


def test_waveform_before_the_bits_fails():
    t, v = received(SENT, 0.0)
    with pytest.raises(MeasureError):
        eye_metrics(t, v, SENT, TB, t[-1] + 1e-9)


def test_nan_fails():
    t, v = received(SENT, TB)
    v[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        eye_metrics(t, v, SENT, TB, T_FIRST)


def test_flat_waveform_fails():
    t = np.linspace(0, 500e-9, 5001)
    with pytest.raises(MeasureError, match="no signal"):
        eye_metrics(t, np.full_like(t, 0.3), SENT, TB, T_FIRST)


def test_too_few_phases_fail():
    t, v = received(SENT, TB)
    with pytest.raises(MeasureError):
        eye_metrics(t, v, SENT, TB, T_FIRST, n_phases=16)
