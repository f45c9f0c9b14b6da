"""The model's parameters from AC runs of the blocks: the responses of model/eqtia.va and their fit.

Each function below is the small-signal response of one stage of
model/eqtia.va, written from the same nodes and elements (the .va file's
text says what each element is):

    tia_z(p, f, high)      (vt - vr) / I: the TIA's transimpedance into the
                           equalizer's differential input, with the bench
                           photodiode's 300 fF on PD (I is the current pulled
                           out of PD, as light pulls it)
    ctle_h(p, f, code)     ve / (vt - vr): the equalizer at EQ code 0..7
    pa_h(p, f)             vo / ve: the post-amp

and the model's transimpedance is their product. The TIA is solved on its
four nodes (PD, leg, vt, vl); the two pair stages in closed form.

fit_stage fits one stage's parameters to the transistors' AC responses
(several runs at once: both ranges, several codes) by least squares on
log(H_model / H_transistors), its real part (the magnitude, in nepers) and
half its imaginary part (the phase, in radians), over FIT_FROM to FIT_TO, in
log-parameters within bounds. The fit is refused (MeasureError) when its
largest magnitude error over that band exceeds FIT_TOL_DB: a stage whose
structure lacks an element that shapes the response (CHF, say) shows there
and does not pass as a fit.
"""

import numpy as np
from scipy.optimize import least_squares

from . import MeasureError

CPD = 300e-15           # the bench photodiode's junction capacitance on PD, in every AC run
FIT_FROM = 1e4          # the band the stages are fitted over, Hz
FIT_TO = 3e9
FIT_TOL_DB = 1.0        # a stage's fit is refused when it misses by more than this anywhere in the band

# Each stage: its parameters in the order the response takes them, a start
# (the circuit's drawn values where it has them: tt, code 4) and bounds.
TIA = {
    "tia_gm": (0.05, 5e-3, 0.5),        # inverter gm + gm (A/V)
    "tia_go": (4e-3, 1e-5, 0.05),       # its output conductance
    "tia_cin": (400e-15, 10e-15, 3e-12),    # gates and wiring on PD
    "tia_co": (300e-15, 10e-15, 5e-12),     # inverter output node
    "tia_cgd": (50e-15, 1e-15, 500e-15),    # inverter Cgd, PD to vt
    "tia_rf": (930.0, 300.0, 3000.0),       # fast leg RF (+ the switch's Ron)
    "tia_rh": (4230.0, 2000.0, 8000.0),     # high-gain RH
    "tia_csw": (200e-15, 1e-15, 3e-12),     # the range switch's capacitance at leg
    "tia_rl": (200.0, 1.0, 1e5),            # the equalizer pair's input: series R ...
    "tia_cl": (1e-12, 1e-15, 10e-12),       # ... and C
}
CTLE = {
    "ctle_gm": (12e-3, 1e-3, 0.2),          # the pair's gm + gmb
    "ctle_rs": (5.4e3, 1e3, 3e4),           # Rs between the sources
    "ctle_rsl": (3.6e3, 700.0, 2e4),        # slow branch RSL
    "ctle_rf": (1.1e3, 200.0, 6e3),         # fast branch RF
    "ctle_cul": (2.57e-12, 0.5e-12, 13e-12),    # a unit of the slow bank
    "ctle_cuf": (0.5e-12, 0.1e-12, 2.5e-12),    # a unit of the fast bank
    "ctle_chf": (0.83e-12, 0.05e-12, 5e-12),    # CHF (with the sources' own capacitance, which acts alike)
    "ctle_cgs": (0.3e-12, 1e-15, 10e-12),   # the pair's Cgs
    "ctle_co": (0.3e-12, 10e-15, 3e-12),    # the output node: drains and the post-amp's input
    "ctle_cgd": (50e-15, 1e-15, 1e-12),     # the pair's Cgd
}
PA = {
    "pa_gm": (18e-3, 1e-3, 0.2),
    "pa_rdeg": (381.0, 50.0, 4000.0),       # Rdeg
    "pa_cdeg": (0.6e-12, 10e-15, 6e-12),    # Cdeg (with the sources' own capacitance)
    "pa_cgs": (0.3e-12, 1e-15, 10e-12),
    "pa_co": (0.3e-12, 10e-15, 3e-12),      # the output node: pins, comparator, IDAC
    "pa_cgd": (30e-15, 1e-15, 1e-12),
}
# Held at the circuit's drawn values, not fitted: each acts only together with
# a fitted element (a load with gm, a switch with its branch's rppd, a tail's
# conductance with Rs or Rdeg), so a fit could not tell them apart.
FIXED = {
    "ron": 1.0,             # the range switch in the model (the circuit's Ron is inside tia_rf)
    "ctle_rl": 500.0,       # the CTLE's loads RL1, RL2
    "ctle_rswl": 60.0,      # a slow-bank switch's on-resistance (w 10 u at VGS ~0.8 V)
    "ctle_rswf": 120.0,     # a fast-bank switch's (w 5 u)
    "ctle_gt": 1 / 3.8e3,   # the CTLE's tails' output conductance (ro ~3.8 kOhm)
    "pa_rl": 400.0,         # the post-amp's load: RL with its triode PMOS across it
    "pa_gt": 1 / 10e3,      # the post-amp's tails (75 units of w 2 l 2)
}


def tia_z(p, f, high):
    """(vt - vr) / I of the model's TIA; p: TIA's values in order; high: the range."""
    gm, go, cin, co, cgd, rf, rh, csw, rl, cl = p
    s = 2j * np.pi * np.asarray(f, dtype=float)
    n = s.size
    gf = 0.0 if high else 1.0 / FIXED["ron"]
    yl = 1.0 / (rl + 1.0 / (s * cl))
    y = np.zeros((n, 3, 3), dtype=complex)       # nodes PD, leg, vt (vl folded into yl)
    yfb = 1.0 / rh + s * cgd
    y[:, 0, 0] = s * (CPD + cin) + yfb + 1.0 / rf
    y[:, 0, 1] = y[:, 1, 0] = -1.0 / rf
    y[:, 0, 2] = -yfb
    y[:, 2, 0] = -yfb + gm
    y[:, 1, 1] = 1.0 / rf + s * csw + gf
    y[:, 1, 2] = y[:, 2, 1] = -gf
    y[:, 2, 2] = yfb + gf + go + s * co + yl
    rhs = np.zeros((n, 3), dtype=complex)
    rhs[:, 0] = -1.0                              # 1 A pulled out of PD
    return np.linalg.solve(y, rhs[..., None])[:, 2, 0]


def _pair(gm, ys, cgs, yl, cgd, s):
    """A differential pair's half circuit: source admittance ys, load yl, the
    output taken rising with the input."""
    return (gm * ys / (gm + s * cgs + ys) - s * cgd) / (yl + s * cgd)


def ctle_h(p, f, code):
    """ve / (vt - vr) of the model's CTLE at EQ code `code`."""
    gm, rs, rsl, rf, cul, cuf, chf, cgs, co, cgd = p
    s = 2j * np.pi * np.asarray(f, dtype=float)
    n = 5 + code
    rswl, rswf = FIXED["ctle_rswl"], FIXED["ctle_rswf"]
    ys = (2 / rs + 2 / (rsl + rswl + 1 / (s * n * cul)) + 2 / (rf + rswf + 1 / (s * n * cuf))
          + 2 * s * chf + FIXED["ctle_gt"])
    return _pair(gm, ys, cgs, 1 / FIXED["ctle_rl"] + s * co, cgd, s)


def pa_h(p, f):
    """vo / ve of the model's post-amp."""
    gm, rdeg, cdeg, cgs, co, cgd = p
    s = 2j * np.pi * np.asarray(f, dtype=float)
    ys = 2 / rdeg + 2 * s * cdeg + FIXED["pa_gt"]
    return _pair(gm, ys, cgs, 1 / FIXED["pa_rl"] + s * co, cgd, s)


def fit_stage(response, stage, runs, what, fixed=None):
    """Least-squares fit of one stage (see the module text).

    response: tia_z, ctle_h or pa_h; stage: TIA, CTLE or PA; runs: a list of
    (args, f, h): the response's extra arguments (range or code), the
    frequencies and the transistors' complex response; fixed: {name: value}
    held out of the fit. Returns ({name: value}, the largest magnitude error
    in dB over the band)."""
    names = list(stage)
    fixed = dict(fixed or {})
    free = [k for k in names if k not in fixed]
    if not runs:
        raise MeasureError(f"modelfit: no AC runs to fit the {what}")
    bands = []
    for args, f, h in runs:
        f, h = np.asarray(f, dtype=float), np.asarray(h, dtype=complex)
        band = (f >= FIT_FROM) & (f <= FIT_TO)
        if f.shape != h.shape or np.count_nonzero(band) < 20:
            raise MeasureError(f"modelfit: the {what}'s run {args} has {np.count_nonzero(band)} points in "
                               f"{FIT_FROM:g}-{FIT_TO:g} Hz (need 20) or unequal columns")
        if not np.all(np.isfinite(h[band])) or np.any(h[band] == 0):
            raise MeasureError(f"modelfit: the {what}'s run {args} has a zero or non-finite response")
        bands.append((args, f[band], h[band]))

    def values(x):
        got = dict(fixed)
        got.update(zip(free, np.exp(x)))
        return [got[k] for k in names]

    def residual(x):
        p = values(x)
        out = []
        for args, f, h in bands:
            q = np.log(response(p, f, *args) / h)
            out += [q.real, 0.5 * q.imag]
        return np.concatenate(out)

    start = np.log([stage[k][0] for k in free])
    lower = np.log([stage[k][1] for k in free])
    upper = np.log([stage[k][2] for k in free])
    got = least_squares(residual, start, bounds=(lower, upper), max_nfev=4000, x_scale=1.0)
    if got.status <= 0:
        raise MeasureError(f"modelfit: the {what}'s fit did not converge ({got.message})")
    p = values(got.x)
    worst = max(float(np.max(np.abs(20 * np.log10(np.abs(response(p, f, *args) / h))))) for args, f, h in bands)
    if not worst <= FIT_TOL_DB:
        raise MeasureError(f"modelfit: the {what}'s fit misses the transistors by {worst:.3g} dB within "
                           f"{FIT_FROM:g}-{FIT_TO:g} Hz (at most {FIT_TOL_DB:g}): its structure lacks what shapes them")
    return dict(zip(names, p)), worst


def largest_error_db(f, z_model, z_ref, f_from, f_to):
    """The largest |20 log10 |z_model / z_ref|| over f_from..f_to (dB); both on the frequencies f."""
    f = np.asarray(f, dtype=float)
    band = (f >= f_from) & (f <= f_to)
    if np.count_nonzero(band) < 2:
        raise MeasureError(f"modelfit: fewer than 2 points in {f_from:g}-{f_to:g} Hz")
    a, b = np.abs(np.asarray(z_model)[band]), np.abs(np.asarray(z_ref)[band])
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b)) and np.all(a > 0) and np.all(b > 0)):
        raise MeasureError("modelfit: a zero or non-finite |Z| in the comparison band")
    return float(np.max(np.abs(20 * np.log10(a / b))))


def worst_of(figures):
    """(name, value) of the largest value in {name: value}; on a tie the first name in sorted order."""
    if not figures:
        raise MeasureError("modelfit: nothing to pick the worst of")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"modelfit: {name} is {value}")
    best = None
    for name in sorted(figures):
        if best is None or figures[name] > figures[best]:
            best = name
    return best, figures[best]
