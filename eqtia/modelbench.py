"""The model bench of eqtia: model/eqtia.va fitted to the transistors at one corner, and its figures.

Run by signoff as a command bench (`python3 -m eqtia.modelbench`) once for
each corner, in the project's root, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set; the compiled model is loaded by the [spice] osdi entry of the
configuration. Nothing is read from another bench's run.

1. Block AC runs. The analog front end on transistors (the cells that signoff
   supplies: the extracted core, the other blocks' schematics), as the ac
   bench builds it: the photodiode as its 300 fF, an AC current out of PD, the
   pins held by benches/afe_pins.spice. Six runs, fast range and high gain at
   EQ codes 0, 4 and 7, each writing the TIA's differential output (vt - vr,
   the equalizer's input), the equalizer's output (VEP - VEN) and the
   post-amp's (OUTP - OUTN). At code 4 the deck also measures zt and the -3 dB
   bandwidth in each range with the ac bench's own statements.
2. Fit (eqtia/modelfit.py): the TIA on both ranges at code 4, the equalizer
   on all six runs (its banks scaled by the code), the post-amp on all six.
3. The model on the same AC bench (the model's instance in place of the front
   end, the same 300 fF and source, the same statements): zt, bandwidth and
   |Z| in both ranges at code 4. Prints bw_err_pct (|model - transistors| /
   transistors, fast range), model_fit_db (the largest |Z| difference over 1
   MHz-1.5 GHz in the fast range and 1 MHz-400 MHz in high gain) and
   model_fit_wide_db (1 MHz-3 GHz in both ranges).
4. Trim on the model, as the product does it (eqtia.eyebench's trim runs: the
   bench photodiode, dark, 20 uA for TRIM_HOLD, dark again; eqtia.trim's tail
   and pick): eq_code, tail_pct (the magnitude of the residual after the
   trim: the stretch row tail_model) and tail_signed_pct (creep < 0 <
   overshoot).
5. Calibration and the eye on the model at the kept code: the model's output
   at the mean light (its operating point) becomes its vcal, as the offset
   loop centres the product's output there; then from the mean-light state
   PRBS7 at 2 Gb/s, 20 uA pp, 100 ps edges, three periods, the last two read
   (eqtia.eye): eye_2g_pct (the stretch row eye_2g_model); and the same at
   1 Gb/s: eye_1g_pct, beside the transistors' eye bench.
With --records (the bench model_records, outside CI: make model-records)
it then runs every code's eyes on the model, PRBS7 by transient and PRBS15
by superposition, and PRBS15 by transient at the trim's code (records()).
Any failed simulation, measurement or fit exits non-zero.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from eqtia import MeasureError
from eqtia.eye import eye_metrics
from eqtia.eyebench import (MAX_DELAY_BITS, MEAN_UA, STEP_EDGES, STEP_END, STEP_FINE, STEP_STEP, TRIM_EDGES,
                            TRIM_END, TRIM_STEP, Bench, best_code, eye_light, parallel, run_ngspice, simulate, source,
                            step_light, write_top)
from eqtia.modelfit import CTLE, FIXED, PA, TIA, ctle_h, fit_stage, largest_error_db, pa_h, tia_z, worst_of
from eqtia.prbs import prbs7, prbs15
from eqtia.stepeye import StepResponse, pattern_eye
from eqtia.trim import pick_code, step_tail
from eqtia.waves import read_wrdata

CODES = (0, 4, 7)           # the codes of the block AC runs: both ends of the bank and the ac bench's
AC_CODE = 4                 # the code the ac bench holds
SWEEP = "ac dec 40 1k 20G"  # the ac bench's sweep
FAST_TO, HIGH_TO, WIDE_TO, FIT_FROM = 1.5e9, 400e6, 3e9, 1e6    # the comparison bands, Hz
PERIODS = 3                 # PRBS7 periods of the eye run; the last two are read
PRBS_START = 20e-9          # the light holds its mean until then
BITS_2G, BITS_1G = 0.5e-9, 1e-9
MODEL = "eqtia_model"       # the module of model/eqtia.va


def measure_lines(tag, high):
    """The ac bench's measurement of zt at 100 MHz and the -3 dB bandwidth, on the
    sweep just run, printed as TAG_zt_RANGE_dbohm and TAG_bw_RANGE_mhz."""
    r = "high" if high else "fast"
    return [
        f"let zdb_{tag}_{r} = db(v(outp) - v(outn))",
        f"meas ac {tag}_zt_{r}_dbohm find zdb_{tag}_{r} at=100e6",
        f"meas ac {tag}_zref_{r} max zdb_{tag}_{r} from=1e3 to=100e6",
        f"let zrel_{tag}_{r} = zdb_{tag}_{r} - {tag}_zref_{r}",
        f"meas ac {tag}_bw_{r} when zrel_{tag}_{r}=-3 fall=1",
        f"let {tag}_bw_{r}_mhz = {tag}_bw_{r} / 1e6",
        f"echo {tag}_bw_{r}_mhz = $&{tag}_bw_{r}_mhz",
    ]


def deck_transistors(bench):
    """The block AC runs on the transistors (see the module text)."""
    lines = ["eqtia model bench: block AC runs of the front end",
             f".include {bench.header}", f".include {bench.netlist}", f".include {bench.top}",
             f".include {bench.root}/benches/harness.spice", f".include {bench.root}/benches/afe_pins.spice",
             ".param high_gain=0 eq_code=4", "vdd VDD 0 {vdd}",
             "xdut PD PD rin rin OUTP OUTN HG EQ2 EQ1 EQ0 d0 d1 d2 d3 d4 d5 dh",
             "+ db0 db1 db2 db3 db4 db5 dbh cclk swp q IBIAS VDD 0 eqtia_afe",
             "cpd PD 0 300f", "ilight PD 0 dc 0 ac 1",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for high in (0, 1):
        for code in CODES:
            lines += [f"alterparam high_gain={high}", f"alterparam eq_code={code}", "reset", SWEEP,
                      "let tr = real(v(xdut.xcore.vt) - v(xdut.xcore.vr))",
                      "let ti = imag(v(xdut.xcore.vt) - v(xdut.xcore.vr))",
                      "let er = real(v(xdut.vep) - v(xdut.ven))", "let ei = imag(v(xdut.vep) - v(xdut.ven))",
                      "let pr = real(v(outp) - v(outn))", "let pim = imag(v(outp) - v(outn))",
                      f"wrdata tr_{high}_{code}.txt tr ti er ei pr pim"]
            if code == AC_CODE:
                lines += measure_lines("tr", high)
    return "\n".join(lines + [".endc", ".end", ""])


def model_card(params, vcal=0.0):
    """The model's .model card with the fitted values and the calibration's vcal."""
    words = [f"{k}={v:.6g}" for k, v in params.items()] + [f"vcal={vcal:.6g}"]
    return "\n".join([f".model eqtia_fit {MODEL}"] + ["+ " + " ".join(words[i:i + 4]) for i in range(0, len(words), 4)])


def model_lines(bench, params, code, vcal=0.0):
    """Models, the model's instance with the bench photodiode's pins, its range pin
    from the parameter high_gain and its trim pins at `code`, each through 100 ohm."""
    eq = [(code >> k) & 1 for k in (2, 1, 0)]
    return [f".include {bench.header}", f".include {bench.root}/benches/harness.spice", model_card(params, vcal),
            f".param vdd={bench.vdd}", ".param high_gain=0", "nmodel PD OUTP OUTN HG EQ2 EQ1 EQ0 0 eqtia_fit",
            "xhg HG logic_in level={high_gain}",
            *(f"x{name} {name.upper()} logic_in level={level}" for name, level in zip(("eq2", "eq1", "eq0"), eq))]


def deck_model_ac(bench, params):
    """The model on the ac bench at code 4, both ranges: Z written, zt and bandwidth measured."""
    lines = ["eqtia model bench: the model on the ac bench", *model_lines(bench, params, AC_CODE),
             "cpd PD 0 300f", "ilight PD 0 dc 0 ac 1", ".control", "set wr_singlescale", "set wr_vecnames"]
    for high in (0, 1):
        lines += [f"alterparam high_gain={high}", "reset", SWEEP,
                  "let zr = real(v(outp) - v(outn))", "let zi = imag(v(outp) - v(outn))",
                  f"wrdata model_{high}.txt zr zi", *measure_lines("model", high)]
    return "\n".join(lines + [".endc", ".end", ""])


def read_echo(words, name):
    """The last 'name = number' line of an ngspice log."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", words, flags=re.MULTILINE)
    try:
        value = float(values[-1])
    except (IndexError, ValueError):
        raise MeasureError(f"model bench: ngspice printed no {name}")
    if not np.isfinite(value):
        raise MeasureError(f"model bench: {name} = {value}")
    return value


def read_complex(path, ncols):
    """The frequency and ncols // 2 complex columns of a wrdata file written as real, imaginary pairs."""
    f, cols = read_wrdata(path, ncols)
    return f, [cols[k] + 1j * cols[k + 1] for k in range(0, ncols, 2)]


def transistor_runs(bench):
    """Runs the block AC deck; returns ({(high, code): (f, tia, ctle, pa)}, {figure: value})."""
    folder = bench.folder
    deck = folder / "ac_transistors.sp"
    deck.write_text(deck_transistors(bench))
    words = run_ngspice(folder, deck)
    runs = {}
    for high in (0, 1):
        for code in CODES:
            f, (vd, e, p) = read_complex(folder / f"tr_{high}_{code}.txt", 6)
            runs[high, code] = (f, vd, e / vd, p / e)
    figures = {f"tr_bw_{r}_mhz": read_echo(words, f"tr_bw_{r}_mhz") for r in ("fast", "high")}
    figures.update({f"tr_zt_{r}_dbohm": read_echo(words, f"tr_zt_{r}_dbohm") for r in ("fast", "high")})
    return runs, figures


def fit(runs):
    """The model's parameters from the block runs; prints each stage's worst fit error."""
    tia, e_tia = fit_stage(tia_z, TIA, [((high,), runs[high, AC_CODE][0], runs[high, AC_CODE][1])
                                         for high in (0, 1)], "TIA")
    ctle, e_ctle = fit_stage(ctle_h, CTLE, [((key[1],), runs[key][0], runs[key][2]) for key in sorted(runs)], "CTLE")
    pa, e_pa = fit_stage(pa_h, PA, [((), runs[key][0], runs[key][3]) for key in sorted(runs)], "post-amp")
    print(f"fit_tia_db = {e_tia:.4g}")
    print(f"fit_ctle_db = {e_ctle:.4g}")
    print(f"fit_pa_db = {e_pa:.4g}")
    return {**FIXED, **tia, **ctle, **pa}


def model_ac(bench, params):
    """The model on the ac bench: ({high: (f, Z)}, {figure: value})."""
    folder = bench.folder
    deck = folder / "ac_model.sp"
    deck.write_text(deck_model_ac(bench, params))
    words = run_ngspice(folder, deck)
    z = {}
    for high in (0, 1):
        f, (zz,) = read_complex(folder / f"model_{high}.txt", 2)
        z[high] = (f, zz)
    figures = {f"model_bw_{r}_mhz": read_echo(words, f"model_bw_{r}_mhz") for r in ("fast", "high")}
    figures.update({f"model_zt_{r}_dbohm": read_echo(words, f"model_zt_{r}_dbohm") for r in ("fast", "high")})
    return z, figures


def agreement(runs, z):
    """The model's |Z| against the transistors' at code 4: {figure: dB} over the bands."""
    got = {}
    for high, (to, wide) in ((0, (FAST_TO, WIDE_TO)), (1, (HIGH_TO, WIDE_TO))):
        f_tr, z_tr = runs[high, AC_CODE][0], runs[high, AC_CODE][1] * runs[high, AC_CODE][2] * runs[high, AC_CODE][3]
        f_m, z_m = z[high]
        if f_m.shape != f_tr.shape or not np.allclose(f_m, f_tr, rtol=1e-9):
            raise MeasureError("model bench: the model's sweep and the transistors' differ in frequency")
        r = "high" if high else "fast"
        got[f"fit_{r}"] = largest_error_db(f_tr, z_m, z_tr, FIT_FROM, to)
        got[f"wide_{r}"] = largest_error_db(f_tr, z_m, z_tr, FIT_FROM, wide)
    return got


def deck_light(bench, params, code, title, name, light, stop, largest_step, vcal=0.0):
    """A transient of the model under the bench photodiode with the light PWL
    points `light`; writes NAME.txt, vd = v(outp) - v(outn)."""
    return "\n".join([title, *model_lines(bench, params, code, vcal),
                      f".include {bench.root}/benches/photodiode.spice", "xpd PD 0 light photodiode",
                      source("vlight", "light", light), ".control", "save v(outp) v(outn)",
                      f"tran 5p {stop:.6g} 0 {largest_step:.3g}", "let vd = v(outp) - v(outn)",
                      "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt vd", ".endc", ".end", ""])


def trim(bench, params):
    """The trim runs on the model at every code: {code: (tail, edge, at)}; prints each code's tail."""
    def one(code):
        name = f"trim{code}"
        deck = deck_light(bench, params, code, f"eqtia model trim run, EQ code {code}", name,
                          step_light(TRIM_EDGES, TRIM_END, 0.0), TRIM_END, TRIM_STEP)
        t, (y,) = simulate(bench.folder, name, deck, 1, TRIM_END)
        return code, step_tail(StepResponse(t, y, *TRIM_EDGES, TRIM_END))
    got = dict(parallel(one, range(8)))
    for code in range(8):
        print(f"tail_code{code}_pct = {100 * got[code][0]:.4g}", flush=True)
    return got


def calibrate(bench, params, code, name="cal"):
    """The model's differential output under the mean light (its operating point), V."""
    deck = bench.folder / f"{name}.sp"
    deck.write_text("\n".join([f"eqtia model bench: the output at the mean light, EQ code {code}",
                               *model_lines(bench, params, code),
                               f".include {bench.root}/benches/photodiode.spice", "xpd PD 0 light photodiode",
                               f"vlight light 0 dc {MEAN_UA}", ".control", "op",
                               "let vd_mean = v(outp) - v(outn)", "echo vd_mean = $&vd_mean", ".endc", ".end", ""]))
    return read_echo(run_ngspice(bench.folder, deck), "vd_mean")


def eye(bench, params, code, vcal, bit, name, pattern=prbs7, periods=PERIODS, step=50):
    """The calibrated model's eye of a PRBS at one bit period, from the
    mean-light state (see the module text): `periods` periods sent, eye_metrics
    of all but the first; `step` time steps a bit at the most."""
    one = pattern()
    bits = one * periods
    stop = PRBS_START + (len(bits) + MAX_DELAY_BITS + 1) * bit
    light = eye_light(bits, bit, PRBS_START)
    deck = deck_light(bench, params, code, f"eqtia model eye run, EQ code {code}, {1e-9 / bit:g} Gb/s",
                      name, light, stop, bit / step, vcal)
    t, (vd,) = simulate(bench.folder, name, deck, 1, stop)
    return eye_metrics(t, vd, bits[len(one):], bit, PRBS_START + len(one) * bit, max_delay_bits=MAX_DELAY_BITS)


def step_eyes(bench, params, code, name):
    """The model's step record at one code (the eye bench's step run: dark, 20 uA
    for STEP_HOLD, dark again, fine light points after each edge), and from it by
    superposition (eqtia.stepeye) PRBS15's eye at 1 Gb/s, every bit counted."""
    deck = deck_light(bench, params, code, f"eqtia model step run, EQ code {code}", name,
                      step_light(STEP_EDGES, STEP_END, STEP_FINE), STEP_END, STEP_STEP)
    t, (y,) = simulate(bench.folder, name, deck, 1, STEP_END)
    return pattern_eye(StepResponse(t, y, *STEP_EDGES, STEP_END), prbs15(), BITS_1G,
                       max_delay_bits=MAX_DELAY_BITS)["eye_pct"]


def records(bench, params, code):
    """Every code's eyes on the model (make model-records, outside CI), each
    calibrated at its code: PRBS7 at 1 Gb/s by transient (three periods, the
    last two read) and PRBS15 at 1 Gb/s by superposition of the model's step
    record; and at the trim's code PRBS15 by transient, two periods sent and the
    second read (20 steps a bit), beside its superposed figure. Prints
    eye_codeN_pct and eye15_codeN_pct, each pattern's best code and how far the
    trim's code lies under it, eye15_tran_pct and eye15_tran_minus_sup_pts."""
    def one(job):
        kind, c = job
        if kind == "15":
            return step_eyes(bench, params, c, f"step{c}")
        vcal = calibrate(bench, params, c, f"cal{c}")
        if kind == "7":
            return eye(bench, params, c, vcal, BITS_1G, f"eye7_{c}")["eye_pct"]
        return eye(bench, params, c, vcal, BITS_1G, "eye15_tran", prbs15, 2, 20)["eye_pct"]
    jobs = [("15tran", code)] + [(kind, c) for c in range(8) for kind in ("7", "15")]
    got = dict(zip(jobs, parallel(one, jobs)))
    for kind, tag in (("7", "eye"), ("15", "eye15")):
        eyes = {c: got[kind, c] for c in range(8)}
        for c in range(8):
            print(f"{tag}_code{c}_pct = {eyes[c]:.4g}")
        best, loss = best_code(eyes, code)
        print(f"{tag}_best_code = {best}")
        print(f"{tag}_loss_pct = {loss:.4g}")
    print(f"eye15_tran_pct = {got['15tran', code]:.4g}")
    print(f"eye15_tran_minus_sup_pts = {got['15tran', code] - got['15', code]:.4g}")


def main(long_records=False):
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    bench = Bench(folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                  write_top(root, folder), root, float(os.environ["SIGNOFF_VDD"]))

    runs, tr = transistor_runs(bench)
    params = fit(runs)
    for k, v in params.items():
        print(f"{k} = {v:.6g}")
    z, mo = model_ac(bench, params)
    for k, v in {**tr, **mo}.items():
        print(f"{k} = {v:.6g}")
    print(f"bw_fast_mhz = {mo['model_bw_fast_mhz']:.6g}")
    print(f"bw_err_pct = {100 * abs(mo['model_bw_fast_mhz'] - tr['tr_bw_fast_mhz']) / tr['tr_bw_fast_mhz']:.4g}")
    errors = agreement(runs, z)
    name, worst = worst_of({k: v for k, v in errors.items() if k.startswith("fit_")})
    print(f"model_fit_db = {worst:.4g}")
    print(f"model_fit_range = {1 if name == 'fit_high' else 0}")
    print(f"model_fit_wide_db = {worst_of({k: v for k, v in errors.items() if k.startswith('wide_')})[1]:.4g}")

    tails = trim(bench, params)
    code = pick_code({c: tails[c][0] for c in tails})
    print(f"eq_code = {code}")
    print(f"tail_pct = {100 * abs(tails[code][0]):.4g}")
    print(f"tail_signed_pct = {100 * tails[code][0]:.4g}")
    vcal = calibrate(bench, params, code)
    print(f"vd_mean_mv = {1e3 * vcal:.4g}")
    for bit, tag in ((BITS_2G, "2g"), (BITS_1G, "1g")):
        got = eye(bench, params, code, vcal, bit, f"eye{tag}")
        print(f"eye_{tag}_pct = {got['eye_pct']:.4g}")
        print(f"bit_errors_{tag} = {got['bit_errors']}")
    if long_records:
        records(bench, params, code)


if __name__ == "__main__":
    try:
        main(long_records="--records" in sys.argv[1:])
    except (MeasureError, OSError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
