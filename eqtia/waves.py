"""Reading ngspice waveforms, and the check that the eye and trim measures make of one.

read_wrdata reads what `wrdata FILE v1 v2 ...` writes. The benches write it with
`set wr_singlescale` and `set wr_vecnames`: one header line of names, then one row
per time point, `time v1 v2 ...`. The default form (no wr_singlescale), where every
vector brings its own time column (`time v1 time v2 ...`), is read as well; there
every time column must equal the first. The header line is optional in both forms.
"""

import math
import os

import numpy as np

from . import MeasureError


def waveform(t, y, who):
    """t and y as float arrays, checked as one waveform for the measure named
    who: equal 1-D arrays of two points or more, every sample finite, time
    increasing. Raises MeasureError otherwise."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise MeasureError(f"{who}: time and signal must be equal 1-D arrays of >= 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{who}: NaN or infinite sample in the waveform")
    if not np.all(np.diff(t) > 0):
        raise MeasureError(f"{who}: time does not increase")
    return t, y


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, ncols):
    """Read an ngspice wrdata file holding ncols vectors against time.

    Returns (t, [col1, ..., colN]) as numpy float arrays. Raises MeasureError
    on a missing file, no data rows (fewer than two), a non-numeric, NaN or
    infinite field, a row with a column count other than the form's, or a time
    column that does not strictly increase.
    """
    if ncols < 1:
        raise MeasureError(f"read_wrdata: ncols must be >= 1, got {ncols}")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform file")
    with open(path, "r", encoding="ascii", errors="replace") as fh:
        lines = [ln.split() for ln in fh]
    lines = [ln for ln in lines if ln]
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")

    single, paired = ncols + 1, 2 * ncols
    header = None
    if not any(_is_number(tok) for tok in lines[0]):
        header = lines.pop(0)  # names only: `set wr_vecnames`
    if not lines:
        raise MeasureError(f"{path}: header only, no data rows")

    width = len(header) if header is not None else len(lines[0])
    if width == single:
        form = "single"
    elif width == paired:
        form = "paired"
    else:
        raise MeasureError(
            f"{path}: {width} columns; {ncols} vectors need {single} "
            f"(wr_singlescale) or {paired} (time per vector)")

    rows = []
    for n, fields in enumerate(lines, start=2 if header else 1):
        if len(fields) != width:
            raise MeasureError(f"{path}:{n}: {len(fields)} columns, expected {width}")
        try:
            vals = [float(f) for f in fields]
        except ValueError:
            raise MeasureError(f"{path}:{n}: non-numeric field in {' '.join(fields)!r}")
        if not all(math.isfinite(v) for v in vals):
            raise MeasureError(f"{path}:{n}: NaN or infinite field")
        rows.append(vals)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data row(s), need at least 2")

    data = np.array(rows, dtype=float)
    t = data[:, 0]
    if form == "single":
        cols = [data[:, 1 + k] for k in range(ncols)]
    else:
        for k in range(1, ncols):
            if not np.array_equal(data[:, 2 * k], t):
                raise MeasureError(f"{path}: time column {k + 1} differs from the first")
        cols = [data[:, 2 * k + 1] for k in range(ncols)]
    if not np.all(np.diff(t) > 0):
        i = int(np.argmin(np.diff(t) > 0))
        raise MeasureError(f"{path}: time does not increase after t = {t[i]:.6g} s")
    return t, cols
