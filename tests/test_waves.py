"""Tests of eqtia.waves.read_wrdata on written cases and on a file ngspice writes."""

import numpy as np
import pytest

from conftest import CASES, run_ngspice
from eqtia import MeasureError
from eqtia.waves import read_wrdata

T = [0.0, 1e-9, 2e-9, 3e-9]
V = [0.1, 0.2, 0.4, 0.8]
I = [-2e-6, -3e-6, -5e-6, -9e-6]


@pytest.mark.parametrize("case", ["wr_single.txt", "wr_paired.txt"])
def test_reads_both_forms(case):
    t, (v, i) = read_wrdata(CASES / case, 2)
    assert np.array_equal(t, T)
    assert np.array_equal(v, V)          # columns in order, not swapped
    assert np.array_equal(i, I)


@pytest.mark.parametrize("case,ncols,why", [
    ("wr_garbled.txt", 2, "non-numeric"),
    ("wr_nan.txt", 2, "NaN"),
    ("wr_cut_row.txt", 2, "columns"),
    ("wr_one_vector.txt", 2, "columns"),     # too few columns for two vectors
    ("wr_time_back.txt", 2, "does not increase"),
    ("wr_paired_skew.txt", 2, "differs"),
    ("wr_empty.txt", 2, "empty"),
    ("wr_header_only.txt", 2, "no data"),
    ("wr_one_row.txt", 2, "need at least 2"),
    ("no_such_file.txt", 2, "no such"),
])
def test_bad_files_fail(case, ncols, why):
    with pytest.raises(MeasureError, match=why):
        read_wrdata(CASES / case, ncols)


def test_reads_what_ngspice_writes(tmp_path):
    # an RC step: v(b) = 1 - exp(-t/1ns) after the 10 ps ramp
    deck = """wrdata form check
v1 a 0 pwl(0 0 10p 1)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
tran 10p 5n
set wr_singlescale
set wr_vecnames
wrdata out.txt v(a) v(b)
let done = 1
echo done = $&done
.endc
.end
"""
    run_ngspice(deck, tmp_path, ["done"])
    t, (va, vb) = read_wrdata(tmp_path / "out.txt", 2)
    assert t[0] == 0.0 and t[-1] == pytest.approx(5e-9)
    assert va[-1] == pytest.approx(1.0)
    k = np.searchsorted(t, 2e-9)
    assert vb[k] == pytest.approx(1 - np.exp(-(t[k] - 5e-12) / 1e-9), abs=0.01)
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(tmp_path / "out.txt", 3)
