"""Tests of the block shares of the noise bench (eqtia.noiseshare): known answers, both orders, bad input."""

import math

import pytest

from eqtia import MeasureError
from eqtia.noiseshare import block_of, main, read_totals, shares

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_known_shares():
    devices, overall = read_totals((CASES / "noise_contrib_known.txt").read_text())
    got = shares(devices, overall, 1000.0)
    # core_tia_main: sqrt(3^2 + 4^2) x 1e-4 V / 1 kOhm = 0.5 uA; post-amp 0.12 uA; parts not counted again
    assert got["core_tia_main"] == pytest.approx(0.5, rel=1e-3)
    assert got["pa"] == pytest.approx(0.12, rel=1e-3)
    assert got["bench"] == 0.0
    assert math.sqrt(sum(v * v for v in got.values())) == pytest.approx(0.5142, rel=1e-3)


def test_order_does_not_matter():
    lines = (CASES / "noise_contrib_known.txt").read_text().splitlines()
    forward = shares(*read_totals("\n".join(lines)), 1000.0)
    backward = shares(*read_totals("\n".join(reversed(lines))), 1000.0)
    assert forward == backward


def test_gain_scales_inversely():
    devices, overall = read_totals((CASES / "noise_contrib_known.txt").read_text())
    assert shares(devices, overall, 2000.0)["pa"] == pytest.approx(0.06, rel=1e-3)


def test_block_names():
    assert block_of("n.xdut.xcore.xtia_rep.xm2.nsg13_lv_pmos") == "core_tia_rep"
    assert block_of("n.xdut.xbias.xm1.nsg13_lv_nmos") == "bias"
    assert block_of("ribias") == "bench"


def test_totals_that_do_not_add_up_fail():
    text = (CASES / "noise_contrib_known.txt").read_text().replace("onoise_total = 5.141984e-04", "onoise_total = 1.0e-03")
    with pytest.raises(MeasureError):
        shares(*read_totals(text), 1000.0)


def test_garbled_value_fails():
    text = (CASES / "noise_contrib_known.txt").read_text().replace("1.200000e-04", "1.2x0e-04")
    with pytest.raises(MeasureError):
        read_totals(text)


def test_empty_and_missing_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_totals("no noise here\n")
    with pytest.raises(OSError):
        main(tmp_path)
    with pytest.raises(MeasureError):
        shares({"n.xdut.xpa.xm1": 1e-4}, 1e-4, 0.0)
