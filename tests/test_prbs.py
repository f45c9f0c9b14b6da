"""Tests of eqtia.prbs: the PRBS7 and PRBS15 sequences and the PWL points of the light patterns."""

import numpy as np
import pytest

from eqtia import MeasureError
from eqtia.prbs import prbs7, prbs15, pwl


def test_prbs7_is_the_x7_x6_sequence():
    b = prbs7()
    assert len(b) == 127 and set(b) == {0, 1}
    assert sum(b) == 64                       # maximal length: 64 ones, 63 zeros
    # x^7 + x^6 + 1: b[n] = b[n-7] xor b[n-6], across the period's wrap too
    bb = b + b
    assert all(bb[n] == bb[n - 7] ^ bb[n - 6] for n in range(7, len(bb)))
    # runs: the longest is 7 ones and 6 zeros, each once
    s = "".join(map(str, b + b[:20]))
    assert "1111111" in s and "11111111" not in s
    assert "000000" in s and "0000000" not in s
    # all-ones seed: the register shifts in six zeros first
    assert b[:7] == [0, 0, 0, 0, 0, 0, 1]


def test_prbs7_seed_rotates_the_period():
    a, b = prbs7(), prbs7(0x01)
    assert a != b
    assert any(b == a[k:] + a[:k] for k in range(127))


@pytest.mark.parametrize("seed", [0, 0x80, -1])
def test_prbs7_bad_seed_fails(seed):
    with pytest.raises(MeasureError):
        prbs7(seed)


def test_prbs15_is_the_x15_x14_sequence():
    b = prbs15()
    assert len(b) == 32767 and set(b) == {0, 1}
    assert sum(b) == 16384                    # maximal length: 16384 ones, 16383 zeros
    # x^15 + x^14 + 1: b[n] = b[n-15] xor b[n-14], across the period's wrap too
    bb = b + b
    assert all(bb[n] == bb[n - 15] ^ bb[n - 14] for n in range(15, len(bb)))
    # runs: the longest is 15 ones and 14 zeros
    s = "".join(map(str, b + b[:40]))
    assert "1" * 15 in s and "1" * 16 not in s
    assert "0" * 14 in s and "0" * 15 not in s
    # all-ones seed: the register shifts in fourteen zeros first
    assert b[:15] == [0] * 14 + [1]
    # not PRBS7 repeated: every 15-bit window of the period differs
    assert len({s[i:i + 15] for i in range(32767)}) == 32767


def test_prbs15_seed_rotates_the_period():
    a, b = prbs15(), prbs15(0x0001)
    assert a != b
    k = "".join(map(str, a + a)).find("".join(map(str, b)))
    assert 0 < k < 32767


@pytest.mark.parametrize("seed", [0, 0x8000, -1])
def test_prbs15_bad_seed_fails(seed):
    with pytest.raises(MeasureError):
        prbs15(seed)


def test_pwl_points():
    pts = pwl([0, 1, 1, 0], 1e-9, 0.1e-9, 0.0, 20e-6, t0=5e-9)
    want = [(5e-9, 0.0), (6e-9, 0.0), (6.1e-9, 20e-6),
            (8e-9, 20e-6), (8.1e-9, 0.0), (9e-9, 0.0)]
    assert len(pts) == len(want)
    for (t, v), (tw, vw) in zip(pts, want):
        assert t == pytest.approx(tw, abs=1e-18) and v == vw


def test_pwl_reproduces_the_bits():
    bits = prbs7()
    tb, edge = 1e-9, 100e-12
    pts = pwl(bits, tb, edge, 0.0, 20.0)
    t, v = np.array(pts).T
    assert np.all(np.diff(t) > 0)
    late = np.interp((np.arange(127) + 0.5) * tb, t, v)    # mid-bit
    assert np.array_equal(late, 20.0 * np.array(bits))
    # a rising ramp is half-way edge/2 after its boundary
    i = bits.index(1)
    assert np.interp(i * tb + edge / 2, t, v) == pytest.approx(10.0)


@pytest.mark.parametrize("args", [([], 1e-9, 1e-10), ([0, 2], 1e-9, 1e-10),
                                  ([0, 1], 1e-9, 1e-9), ([0, 1], 1e-9, 0.0)])
def test_pwl_bad_input_fails(args):
    with pytest.raises(MeasureError):
        pwl(*args, 0.0, 1.0)
