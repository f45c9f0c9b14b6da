"""Tests of eqtia/opsupply.py: the core's supply pieces read from an RC extraction, the drop at
each, the worst picked, and the .op deck run end to end on a stand-in with a known
answer; eqtia/rcrecord.py: the record's table from the runs' logs."""

import pytest

from conftest import CASES, ROOT
from eqtia import MeasureError
from eqtia import opsupply, rcrecord


def pieces_of(name):
    return opsupply.supply_pieces((CASES / name).read_text())


def test_known_pieces():
    pieces = pieces_of("opsupply_rc.spice")
    # VSS__d is only a bulk, VDD__e only a capacitor's: not a source or drain
    assert pieces == {"vdd__a": ("vdd", ["x0"]), "vdd__b": ("vdd", ["x1"]), "vss__c": ("vss", ["x2"])}


def test_capacitance_only_netlist_has_no_pieces():
    assert pieces_of("opsupply_c.spice") == {}


def test_garbled_mos_line_fails():
    with pytest.raises(MeasureError, match="not 'X d g s b model"):
        pieces_of("opsupply_garbled.spice")


def test_pieces_without_devices_fail():
    with pytest.raises(MeasureError, match="no device's source or drain"):
        pieces_of("opsupply_nodevice.spice")


def test_missing_or_broken_core_fails():
    text = (CASES / "opsupply_rc.spice").read_text()
    with pytest.raises(MeasureError, match="0 subcircuits named core"):
        opsupply.supply_pieces(text.replace(".subckt core", ".subckt other"))
    with pytest.raises(MeasureError, match="no .ends"):
        opsupply.supply_pieces(text.replace(".ends core", ""))
    with pytest.raises(MeasureError, match="no port VSS"):
        opsupply.supply_pieces(text.replace("VBN VDD VSS\n", "VBN VDD GND\n", 1))
    with pytest.raises(MeasureError):
        opsupply.supply_pieces("")


def test_drop_signs_on_each_supply():
    pieces = {"vdd__a": ("vdd", ["x0"]), "vss__c": ("vss", ["x2"])}
    drop = opsupply.drops({"vdd__a": 1.17, "vss__c": 0.015}, pieces, {"vdd": 1.2, "vss": 0.0})
    assert drop["vdd__a"] == pytest.approx(0.030) and drop["vss__c"] == pytest.approx(0.015)
    # a VSS pin above ground: the drop is the piece's rise above the pin, not above 0
    drop = opsupply.drops({"vdd__a": 1.17, "vss__c": 0.115}, pieces, {"vdd": 1.2, "vss": 0.1})
    assert drop["vss__c"] == pytest.approx(0.015)


def test_missing_piece_voltage_fails():
    pieces = {"vdd__a": ("vdd", ["x0"]), "vss__c": ("vss", ["x2"])}
    with pytest.raises(MeasureError, match="no voltage"):
        opsupply.drops({"vdd__a": 1.17}, pieces, {"vdd": 1.2, "vss": 0.0})


@pytest.mark.parametrize("order", [("vdd__a", "vdd__b"), ("vdd__b", "vdd__a")])
def test_worst_is_the_largest_in_either_order(order):
    pieces = {name: ("vdd", ["x"]) for name in order}
    pieces["vss__c"] = ("vss", ["y"])
    values = {"vdd__a": 0.030, "vdd__b": 0.060, "vss__c": 0.015}
    drop = {name: values[name] for name in (*order, "vss__c")}
    assert opsupply.worst(drop, pieces) == ("vdd__b", pytest.approx(0.060))
    assert opsupply.worst(drop, pieces, "vss") == ("vss__c", pytest.approx(0.015))
    # the larger one on VSS this time
    drop["vss__c"] = 0.090
    assert opsupply.worst(drop, pieces) == ("vss__c", pytest.approx(0.090))
    assert opsupply.worst(drop, pieces, "vdd")[0] == "vdd__b"


def test_worst_of_no_piece_fails():
    with pytest.raises(MeasureError):
        opsupply.worst({}, {})


def test_read_values_needs_every_value():
    log = "op_value vos -0.0178\nop_value idd 0.00676\nop_value vdd 1.2\nop_piece vdd__a 1.17\n"
    values, volts = opsupply.read_values(log)
    assert values == {"vos": -0.0178, "idd": 0.00676, "vdd": 1.2} and volts == {"vdd__a": 1.17}
    with pytest.raises(MeasureError, match="no idd"):
        opsupply.read_values(log.replace("op_value idd 0.00676\n", ""))
    with pytest.raises(MeasureError, match="no vos"):
        opsupply.read_values(log.replace("-0.0178", "nan"))


def stand_in(tmp_path, core):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    return opsupply.measure(tmp_path, header, CASES / core, CASES / "opsupply_afe.spice", ROOT)


def test_known_answer_in_ngspice(tmp_path):
    """The stand-in's currents through known wire resistors (tests/cases/opsupply_rc.spice)."""
    figures, where, seconds = stand_in(tmp_path, "opsupply_rc.spice")
    assert figures["vos_mid_mv"] == pytest.approx(-28.5714, abs=1e-3)
    assert figures["idd_ma"] == pytest.approx(4.171429, abs=1e-4)
    assert figures["ir_pieces"] == 3
    assert figures["ir_drop_mv"] == pytest.approx(60.0, abs=0.01)
    assert figures["ir_drop_vdd_mv"] == pytest.approx(60.0, abs=0.01)
    assert figures["ir_drop_vss_mv"] == pytest.approx(15.0, abs=0.01)
    assert where == ("vdd__b", ["x1"]) and seconds > 0


def test_capacitance_only_prints_no_drop(tmp_path):
    figures, where, _ = stand_in(tmp_path, "opsupply_c.spice")
    assert figures["ir_pieces"] == 0 and where is None
    assert not any(name.startswith("ir_drop") for name in figures)
    assert figures["idd_ma"] == pytest.approx(4.171429, abs=1e-4)


def test_failed_simulation_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    # no eqtia_afe defined: ngspice cannot build the circuit
    with pytest.raises(MeasureError):
        opsupply.measure(tmp_path, header, CASES / "opsupply_rc.spice", CASES / "opsupply_c.spice", ROOT)


# ---- eqtia/rcrecord.py ----

OP_RC = {"tt": "vos_mid_mv = -17.81\nidd_ma = 6.756\nir_pieces = 114\nir_drop_mv = 51.69\n"
               "ir_drop_vdd_mv = 51.69\nir_drop_vss_mv = 45.53\nop_sim_s = 3.2\n",
         "ff_cold": "vos_mid_mv = -27.2\nidd_ma = 10.2\nir_pieces = 114\nir_drop_mv = 80\n"
                    "ir_drop_vdd_mv = 80\nir_drop_vss_mv = 70\nop_sim_s = 3.5\n"}
OP_C = {"tt": "vos_mid_mv = 0.24\nidd_ma = 8.973\nir_pieces = 0\nop_sim_s = 1.1\n",
        "ff_cold": "vos_mid_mv = 0.5\nidd_ma = 17.2\nir_pieces = 0\nop_sim_s = 1.2\n"}
AC = "zt_fast_dbohm       =  5.958386e+01\nzref_fast = 5.9e+01 at= 9.4e+07\nbw_fast_mhz = 745.844\n" \
     "zt_high_dbohm       =  7.324796e+01\nbw_high_mhz = 226.298\n"


def record(tmp_path, op_rc=OP_RC, op_c=OP_C, ac=AC, corners=("tt", "ff_cold")):
    for run, bench, log, texts in (("op_rc", "op_supply", "command.log", op_rc), ("op_c", "op_supply", "command.log", op_c),
                                   ("ac_rc", "ac", "run.log", {c: ac for c in corners}),
                                   ("ac_c", "ac", "run.log", {c: ac for c in corners})):
        for corner, text in texts.items():
            folder = tmp_path / run / "spec" / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / log).write_text(text)
    (tmp_path / "times.txt").write_text("rc_extract 5.2 signoff extract\nop_rc 9.0 signoff sim\nac_rc 30.1 signoff sim\n"
                                        "op_c 6.0 signoff sim\nac_c 12.0 signoff sim\n")
    return rcrecord.collect(tmp_path, list(corners))


def test_shift_is_rc_minus_c(tmp_path):
    rows, times = record(tmp_path)
    assert rows["tt"]["vos_shift_mv"] == pytest.approx(-17.81 - 0.24)
    assert rows["ff_cold"]["vos_shift_mv"] == pytest.approx(-27.7)
    assert rows["tt"]["idd_shift_ma"] == pytest.approx(6.756 - 8.973)
    assert rows["tt"]["ac_rc"]["bw_fast_mhz"] == pytest.approx(745.844)
    assert times["ac_rc"] == (pytest.approx(30.1), "signoff sim")


def test_shift_sign_follows_the_runs(tmp_path):
    # the two runs' offsets the other way round: the shift changes sign
    swapped_rc = {c: t.replace("vos_mid_mv = -17.81", "vos_mid_mv = 0.24") for c, t in OP_RC.items()}
    swapped_c = {c: t.replace("vos_mid_mv = 0.24", "vos_mid_mv = -17.81") for c, t in OP_C.items()}
    rows, _ = record(tmp_path, op_rc=swapped_rc, op_c=swapped_c)
    assert rows["tt"]["vos_shift_mv"] == pytest.approx(17.81 + 0.24)


def test_table_names_its_runs(tmp_path):
    rows, times = record(tmp_path)
    text = rcrecord.table(rows, times, ["tt", "ff_cold"])
    assert "eqtia/rcrecord.py" in text and "-18.05" in text and "51.69" in text and "745.8" in text


def test_missing_corner_fails(tmp_path):
    with pytest.raises(MeasureError, match="ff_cold"):
        record(tmp_path, op_c={"tt": OP_C["tt"]})


def test_missing_or_garbled_figure_fails(tmp_path):
    with pytest.raises(MeasureError, match="bw_high_mhz"):
        record(tmp_path, ac=AC.replace("bw_high_mhz = 226.298\n", ""))
    with pytest.raises(MeasureError, match="vos_mid_mv"):
        record(tmp_path / "b", op_rc={c: t.replace("-17.81", "-17.8x1") for c, t in OP_RC.items()})


def test_rc_run_without_pieces_fails(tmp_path):
    no_pieces = {c: "vos_mid_mv = 0.2\nidd_ma = 8.9\nir_pieces = 0\nop_sim_s = 1\n" for c in OP_RC}
    with pytest.raises(MeasureError, match="no pieces"):
        record(tmp_path, op_rc=no_pieces)


def test_c_run_with_pieces_fails(tmp_path):
    with pytest.raises(MeasureError, match="capacitance-only"):
        record(tmp_path, op_c=OP_RC)


def test_missing_times_fail(tmp_path):
    record(tmp_path)
    (tmp_path / "times.txt").write_text("rc_extract 5.2 a\nop_rc 9.0 b\n")
    with pytest.raises(MeasureError, match="ac_rc"):
        rcrecord.collect(tmp_path, ["tt", "ff_cold"])
