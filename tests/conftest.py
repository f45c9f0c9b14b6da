"""The shared helpers of the eqtia tests.

run_ngspice runs plain `ngspice -b` on a deck in a given folder and returns the
`name = value` figures the deck prints. A missing ngspice, a non-zero exit, an
error line or a missing figure is a test failure, never a skip.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

_FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_ngspice(deck, folder, names, exe="ngspice"):
    """Write `deck` to folder/deck.cir, run `exe -b` there, return {name: float}."""
    binary = shutil.which(exe)
    if binary is None:
        raise AssertionError(f"{exe} not found on PATH: the simulation check cannot run")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.cir").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    proc = subprocess.run([binary, "-b", "deck.cir"], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / "deck.log").write_text(log)
    if proc.returncode != 0:
        raise AssertionError(f"{exe} exited with {proc.returncode}:\n{log[-2000:]}")
    bad = [ln for ln in log.splitlines()
           if re.search(r"\berror\b|failed|not found|unknown", ln, re.IGNORECASE)]
    if bad:
        raise AssertionError(f"{exe} reported:\n" + "\n".join(bad[:20]))
    figures = {}
    for ln in log.splitlines():
        m = _FIGURE.match(ln)
        if m:
            figures[m.group(1).lower()] = float(m.group(2))
    missing = [n for n in names if n.lower() not in figures]
    if missing:
        raise AssertionError(f"{exe} printed no {', '.join(missing)}:\n{log[-2000:]}")
    return {n: figures[n.lower()] for n in names}


@pytest.fixture
def ngspice_run():
    return run_ngspice
