"""Tests of docs/tables.py, the generator of the datasheet's corner tables.

The inputs are in tests/cases: tables_config.toml (a small configuration that
includes tables_limits.toml, extracts its cell and has no model bench),
tables_values.csv (its values at the corners tt, ss and ff), tables_doc.md (a
document with the two markers) and tables_known.md (the table those values
must give).
"""

import importlib.util

import pytest

from conftest import CASES, ROOT

_SPEC = importlib.util.spec_from_file_location("tables", ROOT / "docs" / "tables.py")
tables = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(tables)

CONFIG = CASES / "tables_config.toml"
VALUES = CASES / "tables_values.csv"
HEADER = "row,where,value,unit,netlist\n"


def config():
    return tables.load_config(CONFIG)


def lines_of(text, tmp_path, benches=None):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return tables.judge(config(), tables.read_values(path), benches)


def by_name(lines):
    return {line.row.name: line for line in lines}


def run_main(tmp_path, values, *extra):
    doc = tmp_path / "doc.md"
    readme = tmp_path / "readme.md"
    doc.write_text((CASES / "tables_doc.md").read_text())
    readme.write_text((CASES / "tables_doc.md").read_text())
    code = tables.main([str(values), "--config", str(CONFIG), "--datasheet", str(doc),
                        "--readme", str(readme), "--run", "the test's values", *extra])
    return code, doc.read_text(), readme.read_text()


# ---- the configuration: limits and units taken from it, includes added up ----

def test_config_reads_the_include():
    found = config()
    assert found.corners == ["tt", "ss", "ff"]
    assert found.typical == "tt"
    assert found.extracted
    rows = {row.name: row for row in found.rows}
    # rows of the included limits file first, then the configuration's own
    assert [row.name for row in found.rows][:4] == ["zt", "bw", "idd", "model_bw"]
    assert (rows["zt"].minimum, rows["zt"].maximum, rows["zt"].unit) == (58.5, 61.5, "dBohm")
    assert rows["offset_cal"].samples == 30 and rows["offset_cal"].statistic == "3sigma"


def test_real_configuration_reads():
    found = tables.load_config(ROOT / "signoff" / "eqtia.toml")
    rows = {row.name: row for row in found.rows}
    assert found.corners == ["tt", "ss_cold", "ss_hot", "ff_cold"]
    assert (rows["zt_fast"].minimum, rows["zt_fast"].maximum) == (58.5, 61.5)   # from eqtia.limits.toml
    assert rows["zt_high"].unit == "dBohm"                                        # from eqtia.toml
    assert tables.source(found, rows["model_bw"]) == "model"
    assert tables.source(found, rows["pm_fast"]) == "extracted core"
    assert tables.source(found, rows["logic_bench"]) == "logic"
    blocks = tables.load_config(ROOT / "signoff" / "blocks.toml")
    assert all(tables.source(blocks, row) == "schematic" for row in blocks.rows)


# ---- a known values.csv gives a known table ----

def test_known_table(tmp_path):
    code, doc, readme = run_main(tmp_path, VALUES)
    assert code == 0
    known = (CASES / "tables_known.md").read_text()
    assert doc == known
    # README: the same lines less the stretch rows
    assert "| q (ac.q)" not in readme and "| raw (" not in readme
    assert "| zt (ac.zt_dbohm) | 58.5 to 61.5 | dBohm | 60.08 | 61.7 | 58.82 | missed at ss | extracted core |" in readme
    # the text outside the markers is kept
    assert doc.startswith("# A document with a corner table\n\nText before.\n")
    assert doc.endswith("\nText after.\n")


def test_source_column(tmp_path):
    lines = by_name(lines_of(VALUES.read_text(), tmp_path))
    assert lines["zt"].source == "extracted core"
    assert lines["model_bw"].source == "model"
    assert lines["logic_bench"].source == "logic"


def test_row_without_bench_is_listed_not_dropped(tmp_path):
    line = by_name(lines_of(VALUES.read_text(), tmp_path))["model_bw"]
    assert line.status == "not measured: no bench model yet"
    assert set(line.cells.values()) == {"not measured"}


def test_values_of_a_row_whose_bench_is_missing_fail(tmp_path):
    with pytest.raises(tables.TableError, match="model"):
        lines_of(VALUES.read_text() + "model_bw,tt,3,%,schematic\n", tmp_path)


def test_missed_corner_is_named(tmp_path):
    # zt's 61.7 at ss is over 61.5
    assert by_name(lines_of(VALUES.read_text(), tmp_path))["zt"].status == "missed at ss"


@pytest.mark.parametrize("low,high", [(-0.443, 0.36), (0.36, -0.443), (-6.5, 0.3), (0.3, -6.5)])
def test_several_values_both_orders(tmp_path, low, high):
    text = VALUES.read_text().replace("-0.443", "A").replace("0.36", "B")
    text = text.replace("A", str(low)).replace("B", str(high))
    line = by_name(lines_of(text, tmp_path))["offset_cal"]
    least, greatest = sorted((low, high))
    assert line.cells["tt"] == f"{tables.number(least)} to {tables.number(greatest)}"
    assert line.status == ("missed at tt" if least < -6 else "met")


@pytest.mark.parametrize("value,status", [(699.9, "missed at ss"), (700, "met"), (1400, "met")])
def test_minimum_is_a_bound_not_a_target(tmp_path, value, status):
    text = VALUES.read_text().replace("bw,ss,792.4", f"bw,ss,{value}")
    assert by_name(lines_of(text, tmp_path))["bw"].status == status


def test_number_format():
    assert tables.number(0) == "0"
    assert tables.number(1103.99) == "1104"
    assert tables.number(60.07997) == "60.08"
    assert tables.number(0.451241) == "0.4512"
    assert tables.number(-2.5) == "-2.5"


# ---- what must fail ----

def test_missing_file_fails(tmp_path):
    code, doc, _ = run_main(tmp_path, tmp_path / "no-such-values.csv")
    assert code == 1
    assert doc == (CASES / "tables_doc.md").read_text()       # nothing written


def test_missing_file_message(tmp_path):
    with pytest.raises(tables.TableError, match="no values file"):
        tables.read_values(tmp_path / "absent.csv")


@pytest.mark.parametrize("text,match", [
    ("", "empty"),
    ("row,where,unit,netlist\nzt,tt,dBohm,schematic\n", "no column value"),
    ("this is not a table\n", "no column"),
    (HEADER, "holds no value"),
    (HEADER + "zt,tt,sixty,dBohm,schematic\n", "not a number"),
    (HEADER + "zt,tt,nan,dBohm,schematic\n", "not finite"),
    (HEADER + "zt,tt\n", "fields"),
    (HEADER + ",tt,1,dBohm,schematic\n", "no row name"),
])
def test_garbled_file_fails(tmp_path, text, match):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(tables.TableError, match=match):
        tables.read_values(path)


def test_garbled_file_fails_in_main(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "zt,tt,sixty,dBohm,schematic\n")
    code, doc, readme = run_main(tmp_path, path)
    assert code == 1
    assert doc == readme == (CASES / "tables_doc.md").read_text()


def test_missing_corner_fails(tmp_path):
    text = VALUES.read_text().replace("bw,ss,792.4,MHz,schematic\n", "")
    with pytest.raises(tables.TableError, match="bw .* no value at ss"):
        lines_of(text, tmp_path)


def test_row_with_no_value_fails(tmp_path):
    text = "".join(line for line in VALUES.read_text().splitlines(True) if not line.startswith("idd,"))
    with pytest.raises(tables.TableError, match="idd .* no value at tt"):
        lines_of(text, tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(tables.TableError, match="nocorner"):
        lines_of(VALUES.read_text() + "zt,nocorner,60,dBohm,schematic\n", tmp_path)


def test_row_of_another_configuration_fails(tmp_path):
    with pytest.raises(tables.TableError, match="not in"):
        lines_of(VALUES.read_text() + "gain,tt,3,dB,schematic\n", tmp_path)


def test_missing_markers_fail(tmp_path):
    with pytest.raises(tables.TableError, match="needs one"):
        tables.replace_between_markers("# no markers\n", "| a |", "run", "doc.md")
    twice = (CASES / "tables_doc.md").read_text() * 2
    with pytest.raises(tables.TableError, match="found 2 and 2"):
        tables.replace_between_markers(twice, "| a |", "run", "doc.md")


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no configuration"):
        tables.load_config(tmp_path / "nokit.toml")


# ---- only some benches, for the values.csv of a signoff sim ----

def test_only_some_benches(tmp_path):
    text = HEADER + "".join(line for line in VALUES.read_text().splitlines(True)
                            if line.split(",")[0] in ("zt", "bw", "q"))
    lines = lines_of(text, tmp_path, ["ac"])
    assert [line.row.name for line in lines] == ["zt", "bw", "q"]
    # without --bench the same file lacks the other rows
    with pytest.raises(tables.TableError, match="no value"):
        lines_of(text, tmp_path)


def test_bench_option_in_main(tmp_path):
    code, doc, _ = run_main(tmp_path, VALUES, "--bench", "ac", "--bench", "power", "--bench", "offset",
                            "--bench", "logic")
    assert code == 0
    assert "model_bw" not in doc and "| idd (power.idd_ma)" in doc


def test_unknown_bench_option_fails(tmp_path):
    code, doc, _ = run_main(tmp_path, VALUES, "--bench", "nokit")
    assert code == 1
    assert doc == (CASES / "tables_doc.md").read_text()


def test_default_run_names_file_and_benches():
    assert tables.default_run(VALUES, []).startswith("tests/cases/tables_values.csv (written ")
    assert tables.default_run(VALUES, ["ac"]).endswith(", the rows of ac only")

