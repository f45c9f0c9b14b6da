"""Tests of eqtia.modelbench's readers and comparison: known files, a missing or garbled AC file, a sweep that differs."""

from pathlib import Path

import numpy as np
import pytest

from eqtia import MeasureError
from eqtia.modelbench import agreement, read_complex, read_echo

CASES = Path(__file__).parent / "cases"


def test_read_complex_known_file():
    f, (z,) = read_complex(CASES / "ac_model_ok.txt", 2)
    assert list(f) == [1e6, 1e7, 1e8]
    assert z[2] == 500 - 500j


def test_missing_or_garbled_ac_file_fails():
    with pytest.raises(MeasureError):
        read_complex(CASES / "no_such_ac_file.txt", 2)
    with pytest.raises(MeasureError):
        read_complex(CASES / "ac_model_garbled.txt", 2)


def test_read_echo_takes_the_last_value_and_refuses_a_missing_one():
    words = "tr_bw_fast          =  1.103992e+09\ntr_bw_fast_mhz = 1103.99\ntr_bw_fast_mhz = 1105.5\n"
    assert read_echo(words, "tr_bw_fast_mhz") == 1105.5
    assert read_echo(words, "tr_bw_fast") == 1.103992e9
    with pytest.raises(MeasureError):
        read_echo(words, "tr_bw_high_mhz")
    with pytest.raises(MeasureError):
        read_echo("tr_bw_fast_mhz = nan\n", "tr_bw_fast_mhz")


def runs_and_model(scale_fast, scale_high, f_model=None):
    f = np.logspace(6, np.log10(3e9), 50)
    one = np.ones_like(f, dtype=complex)
    runs = {(high, 4): (f, 100 * one, 0.5 * one, 2 * one) for high in (0, 1)}
    fm = f if f_model is None else f_model
    z = {0: (fm, 100 * scale_fast * one), 1: (fm, 100 * scale_high * one)}
    return runs, z


def test_agreement_known_answers_in_both_ranges():
    runs, z = runs_and_model(10 ** (0.4 / 20), 10 ** (-0.9 / 20))
    got = agreement(runs, z)
    assert got["fit_fast"] == pytest.approx(0.4)
    assert got["fit_high"] == pytest.approx(0.9)
    runs, z = runs_and_model(10 ** (-0.9 / 20), 10 ** (0.4 / 20))
    got = agreement(runs, z)
    assert got["fit_fast"] == pytest.approx(0.9)
    assert got["fit_high"] == pytest.approx(0.4)


def test_agreement_refuses_a_different_sweep():
    runs, z = runs_and_model(1.0, 1.0, f_model=np.logspace(6, np.log10(3e9), 50) * 1.01)
    with pytest.raises(MeasureError):
        agreement(runs, z)
