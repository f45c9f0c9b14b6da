"""Tests of eqtia.modelfit: known networks recovered, a structure without CHF refused, worst picks, bad inputs."""

import numpy as np
import pytest

from eqtia import MeasureError
from eqtia.modelfit import (CTLE, FIXED, PA, TIA, ctle_h, fit_stage, largest_error_db, pa_h, tia_z,
                            worst_of)

F = np.logspace(4, np.log10(3e9), 240)
S = 2j * np.pi * F


def source_network(rs, rsl, cl, rf, cf, chf):
    """The impedance between the CTLE pair's sources, from its elements (Rs; RSL in
    series with the slow bank; RF in series with the fast bank; CHF), written out here
    apart from eqtia.modelfit."""
    y = (1 / rs + 1 / (rsl + FIXED["ctle_rswl"] + 1 / (S * cl)) + 1 / (rf + FIXED["ctle_rswf"] + 1 / (S * cf))
         + S * chf)
    return 1 / y


def degenerated_pair(gm, z_sources, rl, co):
    """A degenerated differential pair without Cgs and Cgd, by the textbook
    formula: Gm = gm / (1 + gm (Zs/2 || 1/gt)), gain Gm (RL || 1/(s co))."""
    zhalf = 1 / (2 / z_sources + FIXED["ctle_gt"])
    return gm / (1 + gm * zhalf) * rl / (1 + S * rl * co)


KNOWN = dict(gm=14e-3, rs=6.0e3, rsl=4.0e3, cul=2.4e-12, rf=1.3e3, cuf=0.45e-12, chf=0.9e-12, co=0.7e-12)
HOLD = {"ctle_cgs": 1e-15, "ctle_cgd": 1e-15}     # at the bounds' floor: the textbook pair has neither


def known_runs(chf):
    k = KNOWN
    runs = []
    for code in (0, 4, 7):
        n = 5 + code
        z = source_network(k["rs"], k["rsl"], n * k["cul"], k["rf"], n * k["cuf"], chf)
        runs.append(((code,), F, degenerated_pair(k["gm"], z, FIXED["ctle_rl"], k["co"])))
    return runs


def test_source_network_with_chf_recovered():
    got, worst = fit_stage(ctle_h, CTLE, known_runs(KNOWN["chf"]), "CTLE", fixed=HOLD)
    assert worst < 0.05
    for name in ("gm", "rs", "rsl", "cul", "rf", "cuf", "chf", "co"):
        assert got[f"ctle_{name}"] == pytest.approx(KNOWN[name], rel=0.03), name


def test_the_same_network_without_chf_is_refused():
    # the stage's structure with CHF held at nothing cannot pass as a fit of the network with it
    with pytest.raises(MeasureError, match="misses the transistors"):
        fit_stage(ctle_h, CTLE, known_runs(KNOWN["chf"]), "CTLE", fixed={**HOLD, "ctle_chf": 1e-18})


def test_known_rc_poles_and_zero_recovered():
    # the post-amp as a degenerated pair: zero 1/(2 pi Rdeg Cdeg) = 0.66 GHz, pole at
    # (gm + 2/Rdeg + gt)/(2 pi 2 Cdeg), output pole 1/(2 pi RL co) = 1.3 GHz
    gm, rdeg, cdeg, co = 16e-3, 480.0, 0.5e-12, 0.3e-12
    ys = 2 / rdeg + 2 * S * cdeg + FIXED["pa_gt"]
    h = gm * ys / (gm + ys) * FIXED["pa_rl"] / (1 + S * FIXED["pa_rl"] * co)
    zero = 1 / (2 * np.pi * rdeg * cdeg)
    assert abs(h[np.argmin(abs(F - 100e6))]) == pytest.approx(gm * (2 / rdeg + FIXED["pa_gt"]) /
                                                              (gm + 2 / rdeg + FIXED["pa_gt"]) * FIXED["pa_rl"], rel=0.02)
    got, worst = fit_stage(pa_h, PA, [((), F, h)], "post-amp", fixed={"pa_cgs": 1e-15, "pa_cgd": 1e-15})
    assert worst < 0.05
    assert got["pa_gm"] == pytest.approx(gm, rel=0.03)
    assert got["pa_rdeg"] == pytest.approx(rdeg, rel=0.03)
    assert 1 / (2 * np.pi * got["pa_rdeg"] * got["pa_cdeg"]) == pytest.approx(zero, rel=0.03)
    assert 1 / (2 * np.pi * FIXED["pa_rl"] * got["pa_co"]) == pytest.approx(1 / (2 * np.pi * FIXED["pa_rl"] * co), rel=0.03)


def test_tia_matches_the_closed_loop_formula():
    # with its load branch open, the model's TIA is the textbook shunt-feedback inverter:
    # Z = (gm - Yf) / ((go + s co)(s Ci + Yf) + s Ci Yf + gm Yf)
    gm, go, cin, co, cgd, rf, rh = 0.05, 3e-3, 400e-15, 300e-15, 60e-15, 930.0, 4230.0
    p = [gm, go, cin, co, cgd, rf, rh, 200e-15, 1e12, 1e-21]
    ci = 300e-15 + cin
    yh = 1 / rh + S * cgd
    z_high = (gm - yh) / ((go + S * co) * (S * ci + 1 / (rf + 1 / (S * 200e-15)) + yh)
                          + (S * ci + 1 / (rf + 1 / (S * 200e-15))) * yh + gm * yh)
    assert np.allclose(tia_z(p, F, 1), z_high, rtol=1e-6)
    # fast range: RF joined to the output through the model's switch (1 ohm), its capacitance on leg
    z_fast = tia_z(p, F, 0)
    dc = rh * (rf + FIXED["ron"]) / (rh + rf + FIXED["ron"])
    assert abs(z_fast[0]) == pytest.approx(dc * (gm - 1 / dc) / (gm + go), rel=1e-3)
    assert abs(z_high[0]) > 4 * abs(z_fast[0])      # the ranges are not swapped


def test_tia_fit_recovers_its_own_response():
    truth = dict(zip(TIA, [0.06, 4e-3, 450e-15, 500e-15, 40e-15, 950.0, 4400.0, 300e-15, 150.0, 1.5e-12]))
    runs = [((high,), F, tia_z(list(truth.values()), F, high)) for high in (0, 1)]
    got, worst = fit_stage(tia_z, TIA, runs, "TIA")
    assert worst < 0.05
    for name in ("tia_rf", "tia_rh"):
        assert got[name] == pytest.approx(truth[name], rel=0.03), name


def test_largest_error_db_known_answer_and_band():
    ref = np.ones_like(F, dtype=complex)
    model = ref.copy()
    model[F < 1e6] *= 10 ** (3 / 20)        # 3 dB high below the band: not counted
    model[np.argmin(abs(F - 1e8))] *= 10 ** (-0.5 / 20)
    assert largest_error_db(F, model, ref, 1e6, 1.5e9) == pytest.approx(0.5, abs=1e-9)
    assert largest_error_db(F, model, ref, 1e4, 1.5e9) == pytest.approx(3.0, abs=1e-9)


def test_worst_of_picks_the_larger_in_both_orders():
    assert worst_of({"fit_fast": 0.3, "fit_high": 0.7}) == ("fit_high", 0.7)
    assert worst_of({"fit_high": 0.3, "fit_fast": 0.7}) == ("fit_fast", 0.7)
    assert worst_of({"fit_high": 0.5, "fit_fast": 0.5}) == ("fit_fast", 0.5)


def test_bad_inputs_fail():
    with pytest.raises(MeasureError):
        worst_of({})
    with pytest.raises(MeasureError):
        worst_of({"fit_fast": float("nan")})
    with pytest.raises(MeasureError):
        largest_error_db(F, np.zeros_like(F), np.ones_like(F), 1e6, 1e9)
    with pytest.raises(MeasureError):
        fit_stage(pa_h, PA, [], "post-amp")
    h = pa_h([16e-3, 480.0, 0.5e-12, 0.3e-12, 0.3e-12, 30e-15], F)
    h[100] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        fit_stage(pa_h, PA, [((), F, h)], "post-amp")
    with pytest.raises(MeasureError, match="points"):
        fit_stage(pa_h, PA, [((), F[:10], h[:10])], "post-amp")
