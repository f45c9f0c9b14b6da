"""The datasheet's plots (docs/*.png), drawn from the run folders of signoff runs.

    python3 docs/plots.py [RUN [CODES]]
        RUN: build/signoff/eqtia (signoff run) by default
        CODES: build/eye-vs-code (make eye-vs-code) by default

Reads, at each corner found: RUN/spec/ac/CORNER/ac_fast.txt and ac_high.txt
(|Z| in dBohm against frequency, written by benches/ac.spice) and
RUN/spec/eye/CORNER/eye.txt (the eye run of eqtia.eyebench); and the tail and
both eyes of each EQ code from CODES/spec/eye_codes/CORNER/command.log. The runs
simulate the extracted core with the other blocks as schematics. Writes
docs/ac_response.png, docs/eye_tt.png and docs/tail_vs_code.png.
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
    for corner in CORNERS:
        for name, style in (("fast", "-"), ("high", "--")):
            path = run / "spec" / "ac" / corner / f"ac_{name}.txt"
            if path.exists():
                f, (zdb,) = read_wrdata(path, 1)
                ax.semilogx(f, zdb, style, label=f"{name}, {corner}")
    ax.set_xlim(1e5, 2e10)
    ax.set_ylim(40, 80)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|Z| (dBohm)")
    ax.set_title("Differential transimpedance, EQ code 4 (extracted core)")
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


def tails(codes):
    """Residual tail and both eyes against EQ code at each corner, with the trim's pick."""
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5.6), sharex=True)
    for k, corner in enumerate(CORNERS):
        path = codes / "spec" / "eye_codes" / corner / "command.log"
        if not path.exists():
            continue
        log = path.read_text()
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
    top.set_title("Trim: tail and eyes against code (squares: the pick)")
    bottom.set_ylabel("eye, 1 Gb/s (%)\nsolid PRBS7, dashed PRBS15", fontsize=8)
    bottom.set_xlabel("EQ code")
    for ax in (top, bottom):
        ax.grid(True, alpha=0.3)
    top.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(DOCS / "tail_vs_code.png", dpi=90)


if __name__ == "__main__":
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/eqtia")
    codes = Path(sys.argv[2] if len(sys.argv) > 2 else "build/eye-vs-code")
    ac_response(run)
    eye(run)
    tails(codes)
