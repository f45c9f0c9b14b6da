"""The generator of the datasheet's corner tables, from a sign-off run's values.csv.

    python3 docs/tables.py [VALUES] [--config CONFIG] [--datasheet FILE]
                           [--readme FILE] [--run TEXT] [--bench NAME ...]

VALUES is the spec/values.csv that `signoff run CONFIG` leaves in its folder
(build/signoff/eqtia/spec/values.csv for signoff/eqtia.toml; `make tables`).
Every row of the configuration (CONFIG and the files it includes, read with
tomllib: the limits and units are the configuration's, not typed here) becomes
a line of the datasheet's table: the row and its figure, the limit, the unit,
the value at each corner, whether it is met, and what it was simulated on:

    extracted core  a transistor bench of a configuration that extracts the
                    core (a [[cell]] or [library] with `extracted`:
                    signoff/eqtia.toml, signoff/core.toml)
    schematic       a transistor bench of any other configuration
    model           the model bench, `model`
    logic           a bench that no corner bears on (no_corners: the logic's
                    RTL bench and its flow)

README.md gets the binding rows (every row that is not a stretch row). Each
table stands between a begin and an end marker comment, which say that it is
generated, from which values.csv, and must not be edited by hand; the text
outside the markers is left as it is.

A cell holds the one value of the row at that corner, or "least to greatest"
when the row has several there (supply and temperature ends, the mismatch
samples, mean -3 and +3 sigma); "-" where the row has no value at a corner
that is not one of its own. A row whose bench is not in the configuration (a
bench not built yet) is listed as not measured. Anything else missing is an
error: a missing or unreadable file, a missing column, a value that is not a
finite number, a row of the configuration with no value at one of its
corners, a row or corner that the configuration does not have. The script then
exits 1 with the reason and writes nothing.

--bench NAME (repeatable) keeps only the rows of those benches, for the
values.csv of a `signoff sim` of some benches; the marker then says so.
"""

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("row", "where", "value", "unit")
BEGIN = "<!-- corner table begin: "
END = "<!-- corner table end -->"


class TableError(Exception):
    """The tables cannot be written: the message says why."""


@dataclass
class Row:
    name: str
    figure: str
    minimum: float | None = None
    maximum: float | None = None
    unit: str = ""
    stretch: bool = False
    corners: list = field(default_factory=list)
    samples: int = 0
    statistic: str = "worst"

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{number(self.minimum)} to {number(self.maximum)}"
        if self.minimum is not None:
            return f">= {number(self.minimum)}"
        if self.maximum is not None:
            return f"<= {number(self.maximum)}"
        return "none"

    def within(self, value):
        return ((self.minimum is None or value >= self.minimum)
                and (self.maximum is None or value <= self.maximum))


@dataclass
class Config:
    path: Path
    corners: list          # corner names, in the configuration's order
    typical: str           # the corner where rows with samples and no corners run
    rows: list
    benches: dict          # bench name -> its [[bench]] table
    extracted: bool        # the configuration simulates an extracted layout


def number(value):
    """A figure as the tables print it: four significant digits, whole above 1000."""
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def _read_toml(path, seen):
    path = Path(path)
    if path.resolve() in seen:
        raise TableError(f"{path} includes itself")
    seen.add(path.resolve())
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise TableError(f"no configuration {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path} is not TOML: {error}") from None
    parts = []
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        # paths in a configuration are relative to the project's root
        parts += _read_toml(ROOT / name if not Path(name).is_absolute() else name, seen)
    return parts + [data]


def load_config(path):
    """The corners, rows, benches of a configuration and of the files it includes."""
    parts = _read_toml(path, set())
    corners, rows, benches, extracted = [], [], {}, False
    typical = None
    for data in parts:
        for corner in data.get("corner", []):
            corners.append(corner["name"])
            passives = [corner.get(key, "typ") for key in ("res", "cap", "hbt")]
            if typical is None and corner.get("process") == "tt" and set(passives) == {"typ"}:
                typical = corner["name"]
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        for entry in data.get("spec", []):
            if "figure" not in entry:
                raise TableError(f"row {entry.get('name', '?')} of {path} has no figure")
            rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                            entry.get("unit", ""), bool(entry.get("stretch", False)),
                            list(entry.get("corners", [])), int(entry.get("samples", 0)),
                            entry.get("statistic", "worst")))
        cells = data.get("cell", [])
        if any("extracted" in cell for cell in cells) or "extracted" in data.get("library", {}):
            extracted = True
    if not corners:
        raise TableError(f"{path} and its includes name no corner")
    if not rows:
        raise TableError(f"{path} and its includes have no row")
    return Config(Path(path), corners, typical or corners[0], rows, benches, extracted)


def row_corners(config, row):
    """The corners at which signoff run measures a row."""
    if row.corners:
        return row.corners
    if row.samples:
        return [config.typical]
    return config.corners


def source(config, row):
    """What a row's figure is simulated on: extracted core, schematic, model or logic."""
    if row.bench == "model":
        return "model"
    if config.benches.get(row.bench, {}).get("no_corners"):
        return "logic"
    return "extracted core" if config.extracted else "schematic"


def read_values(path):
    """{row: {corner: [values]}} from a values.csv; the corner is the first word of where."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TableError(f"no values file {path}: run `signoff run` first (signoff help)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None:
        raise TableError(f"{path} is empty")
    if missing := [name for name in COLUMNS if name not in reader.fieldnames]:
        raise TableError(f"{path} has no column {', '.join(missing)} (header: {','.join(reader.fieldnames)})")
    values = {}
    for line, entry in enumerate(reader, start=2):
        if None in entry or any(entry[name] is None for name in COLUMNS):
            raise TableError(f"{path}:{line}: not the {len(reader.fieldnames)} fields of the header")
        try:
            value = float(entry["value"])
        except ValueError:
            raise TableError(f"{path}:{line}: value {entry['value']!r} of row {entry['row']} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{line}: value {entry['value']!r} of row {entry['row']} is not finite")
        words = entry["where"].replace(",", " ").split()
        if not entry["row"] or not words:
            raise TableError(f"{path}:{line}: no row name or no corner")
        values.setdefault(entry["row"], {}).setdefault(words[0], []).append(value)
    if not values:
        raise TableError(f"{path} holds no value")
    return values


@dataclass
class Line:
    row: Row
    cells: dict            # corner -> text
    status: str
    source: str


def judge(config, values, benches=None):
    """The table's lines: every row of the configuration (of `benches` if given)."""
    names = {row.name for row in config.rows}
    if unknown := sorted(set(values) - names):
        raise TableError(f"rows {', '.join(unknown)} are not in {config.path}: a values.csv of another configuration?")
    lines = []
    for row in config.rows:
        if benches and row.bench not in benches:
            if row.name in values:
                raise TableError(f"row {row.name} has values but its bench {row.bench} was not asked for")
            continue
        found = values.get(row.name, {})
        if unknown := sorted(set(found) - set(config.corners)):
            raise TableError(f"row {row.name} has values at {', '.join(unknown)}, which is no corner of {config.path}")
        if row.bench not in config.benches:
            if found:
                raise TableError(f"row {row.name} has values, but its bench {row.bench} is not in {config.path}")
            lines.append(Line(row, {corner: "not measured" for corner in row_corners(config, row)},
                              f"not measured: no bench {row.bench} yet", source(config, row)))
            continue
        if missing := [corner for corner in row_corners(config, row) if corner not in found]:
            raise TableError(f"row {row.name} ({row.figure}) has no value at {', '.join(missing)}")
        cells = {}
        for corner in config.corners:
            numbers = found.get(corner)
            if not numbers:
                cells[corner] = "-"
            elif len(numbers) == 1:
                cells[corner] = number(numbers[0])
            else:
                cells[corner] = f"{number(min(numbers))} to {number(max(numbers))}"
        judged = [(corner, value) for corner in row_corners(config, row) for value in found[corner]]
        if row.minimum is None and row.maximum is None:
            status = "no limit"
        else:
            missed = list(dict.fromkeys(corner for corner, value in judged if not row.within(value)))
            status = f"missed at {', '.join(missed)}" if missed else "met"
        lines.append(Line(row, cells, status + " (stretch)" * row.stretch, source(config, row)))
    if not lines:
        raise TableError(f"no row of {config.path} belongs to the benches {', '.join(benches or [])}")
    return lines


def describe(row):
    text = f"{row.name} ({row.figure}"
    if row.samples:
        text += f", {row.statistic} of {row.samples} mismatch samples"
    return text + ")"


def markdown(config, lines):
    head = ["row (figure)", "limit", "unit", *config.corners, "met", "from"]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for line in lines:
        cells = [describe(line.row), line.row.limit, line.row.unit or "-",
                 *(line.cells.get(corner, "-") for corner in config.corners), line.status,
                 line.source]
        out.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")
    return "\n".join(out)


def replace_between_markers(text, table, run, where):
    """text with what stands between its one begin and end marker replaced by table."""
    lines = text.split("\n")
    begins = [k for k, line in enumerate(lines) if line.startswith(BEGIN)]
    ends = [k for k, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise TableError(f"{where} needs one '{BEGIN}...' line and, after it, one '{END}' line "
                         f"(found {len(begins)} and {len(ends)})")
    begin = f"{BEGIN}generated by docs/tables.py (make tables) from {run}; do not edit by hand -->"
    return "\n".join(lines[:begins[0]] + [begin, "", table, "", END] + lines[ends[0] + 1:])


def default_run(values_path, benches):
    path = Path(values_path)
    stamp = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        shown = path.resolve().relative_to(ROOT)
    except ValueError:
        shown = path
    run = f"{shown} (written {stamp})"
    if benches:
        run += f", the rows of {', '.join(benches)} only"
    return run


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("values", nargs="?", default=str(ROOT / "build/signoff/eqtia/spec/values.csv"))
    parser.add_argument("--config", default=str(ROOT / "signoff/eqtia.toml"))
    parser.add_argument("--datasheet", default=str(ROOT / "docs/datasheet.md"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--run", help="the words that name the run in the markers (default: the file and its time)")
    parser.add_argument("--bench", action="append", default=[], help="only the rows of this bench (repeatable)")
    args = parser.parse_args(argv)
    try:
        config = load_config(args.config)
        if unknown := [name for name in args.bench if name not in config.benches]:
            raise TableError(f"no bench {', '.join(unknown)} in {args.config}")
        lines = judge(config, read_values(args.values), args.bench)
        run = args.run or default_run(args.values, args.bench)
        documents = {}
        for path, chosen in ((args.datasheet, lines),
                             (args.readme, [line for line in lines if not line.row.stretch])):
            try:
                text = Path(path).read_text()
            except OSError as error:
                raise TableError(f"cannot read {path}: {error}") from None
            documents[path] = replace_between_markers(text, markdown(config, chosen), run, path)
    except TableError as error:
        print(f"docs/tables.py: {error}", file=sys.stderr)
        return 1
    for path, text in documents.items():
        Path(path).write_text(text)
        print(f"docs/tables.py: wrote the table in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
