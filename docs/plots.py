"""The datasheet's plots (docs/*.png), drawn from the run folders of signoff runs.

    python3 docs/plots.py [--run RUN] [--codes CODES] [--records RECORDS]
        RUN: a `signoff run` folder (build/signoff/eqtia)
        CODES: `make eye-vs-code`'s folder (build/eye-vs-code)
        RECORDS: `make model-records`'s folder (build/model-records)
    Each plot is drawn from the folder named for it; a folder not named draws
    nothing, and a named folder with a file missing stops the script.

Reads, at each corner: RUN/spec/ac/CORNER/ac_fast.txt and ac_high.txt
(|Z| in dBohm against frequency, written by benches/ac.spice) and the model's
Z in both ranges from RUN/spec/model/CORNER/model_0.txt and model_1.txt (the
model bench); RUN/spec/eye/tt/eye.txt (the eye run of eqtia.eyebench); the
offset before and after calibration of every mismatch sample,
RUN/spec/offset/tt_sample_N/run.log; and the tail and both eyes of each EQ
code from CODES/spec/eye_codes/CORNER/command.log. The transistor runs
simulate the extracted core with the other blocks as schematics. Writes
docs/ac_response.png, docs/eye_tt.png, docs/offset_seeds.png and
docs/tail_vs_code.png; and from the model's records at the four corners
(RECORDS/corners/spec/model_records/CORNER/command.log) the model's tail and
both eyes against code, docs/model_vs_code.png.
"""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from eqtia.eye import eye_metrics
from eqtia.prbs import prbs7
from eqtia.waves import read_wrdata

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
DOCS = Path(__file__).parent


def ac_response(run):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for k, corner in enumerate(CORNERS):
        for high, (name, style) in enumerate((("fast", "-"), ("high", "--"))):
            f, (zdb,) = read_wrdata(run / "spec" / "ac" / corner / f"ac_{name}.txt", 1)
            ax.semilogx(f, zdb, style, color=f"C{k}", label=f"{name}, {corner}")
            fm, (zr, zi) = read_wrdata(run / "spec" / "model" / corner / f"model_{high}.txt", 2)
            ax.semilogx(fm, 20 * np.log10(np.hypot(zr, zi)), ":", color="k", lw=0.8,
                        label="model" if k == 0 and high == 0 else None)
    ax.set_xlim(1e5, 2e10)
    ax.set_ylim(40, 80)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|Z| (dBohm)")
    ax.set_title("Differential transimpedance, EQ code 4 (extracted core; dotted: the model)", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(DOCS / "ac_response.png", dpi=90)


def eye(run, corner="tt"):
    t, (vp, vn, *_rest) = read_wrdata(run / "spec" / "eye" / corner / "eye.txt", 10)
    log = (run / "spec" / "eye" / corner / "command.log").read_text()
    done = float(re.search(r"done_ns = (\S+)", log)[1]) * 1e-9
    bit = 1e-9
    # the PRBS starts after DONE's deadline, as eqtia.eyebench schedules it
    from eqtia.eyebench import Schedule
    start = Schedule(False).prbs_start
    bits = prbs7()
    m = eye_metrics(t, vp - vn, bits + bits, bit, start + 127 * bit)
    shift = start + 127 * bit + m["t_sample"] - 0.5 * bit
    fig, ax = plt.subplots(figsize=(5, 3.6))
    for k in range(254):
        t0 = shift + k * bit
        sel = (t >= t0 - 0.5 * bit) & (t <= t0 + 1.5 * bit)
        ax.plot((t[sel] - t0) * 1e12, (vp - vn)[sel] * 1e3, color="C0", alpha=0.15, lw=0.7)
    ax.set_xlabel("time in the bit (ps)")
    ax.set_ylabel("V(OUTP) - V(OUTN) (mV)")
    ax.set_title(f"PRBS7, 1 Gb/s, 0/20 uA, {corner}: eye {m['eye_pct']:.0f}% (extracted core)")
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(DOCS / f"eye_{corner}.png", dpi=90)
    return done


def offset_seeds(run, samples=30):
    """The output offset before and after calibration over the mismatch samples at tt."""
    raw, cal = [], []
    for n in range(1, samples + 1):
        log = (run / "spec" / "offset" / f"tt_sample_{n}" / "run.log").read_text()
        raw.append(float(re.search(r"^vos_raw_mv = (\S+)", log, re.M)[1]))
        cal.append(float(re.search(r"^vos_cal_mv = (\S+)", log, re.M)[1]))
    fig, ax = plt.subplots(figsize=(5, 3.2))
    n = np.arange(1, samples + 1)
    ax.plot(n, raw, "o", mfc="none", label="before calibration (DAC mid code)")
    ax.plot(n, cal, "s", ms=4, label="after calibration")
    ax.axhline(0, color="k", lw=0.6)
    ax.set_xlabel("mismatch sample (fixed seeds)")
    ax.set_ylabel("output offset (mV)")
    ax.set_title("Offset over 30 seeds, tt, dark (extracted core)", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(DOCS / "offset_seeds.png", dpi=90)


def tails(codes, name="tail_vs_code.png", where="transistors, extracted core", bench="eye_codes"):
    """Residual tail and both eyes against EQ code at each corner, with the trim's pick."""
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5.6), sharex=True)
    for k, corner in enumerate(CORNERS):
        log = (codes / "spec" / bench / corner / "command.log").read_text()
        read = lambda key: dict((int(c), float(v)) for c, v in re.findall(key + r"(\d)_pct = (\S+)", log))
        tail, eye7, eye15 = read("tail_code"), read("eye_code"), read("eye15_code")
        pick = int(re.search(r"eq_code = (\d)", log)[1])
        for ax, values, style, label in ((top, tail, "o-", corner), (bottom, eye7, "o-", corner),
                                         (bottom, eye15, ".--", None)):
            if values:
                order = sorted(values)
                ax.plot(order, [values[c] for c in order], style, color=f"C{k}", label=label)
                if pick in values:
                    ax.plot([pick], [values[pick]], "s", ms=9, mfc="none", color=f"C{k}")
    top.axhline(0, color="k", lw=0.6)
    top.set_ylabel("tail: largest residual\n20-300 ns (%)", fontsize=8)
    top.set_title(f"Trim: tail and eyes against code (squares: the pick)\n{where}", fontsize=9)
    bottom.set_ylabel("eye, 1 Gb/s (%)\nsolid PRBS7, dashed PRBS15", fontsize=8)
    bottom.set_xlabel("EQ code")
    for ax in (top, bottom):
        ax.grid(True, alpha=0.3)
    top.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(DOCS / name, dpi=90)


if __name__ == "__main__":
    import argparse
    parser = argparse.ArgumentParser(description="The datasheet's plots from the named run folders.")
    parser.add_argument("--run", type=Path)
    parser.add_argument("--codes", type=Path)
    parser.add_argument("--records", type=Path)
    args = parser.parse_args()
    if not (args.run or args.codes or args.records):
        parser.error("name at least one folder")
    if args.run:
        ac_response(args.run)
        eye(args.run)
        offset_seeds(args.run)
    if args.codes:
        tails(args.codes)
    if args.records:
        # the model's records hold the same keys in the bench model_records's logs
        tails(args.records / "corners", "model_vs_code.png", "the model, fitted at each corner (make model-records)",
              "model_records")
