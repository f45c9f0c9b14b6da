"""Tests of layout/fingers.py: the fingers of each transistor of the extracted core merged
into one device with the junction areas of its nets summed."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
spec = importlib.util.spec_from_file_location("fingers", ROOT / "layout/fingers.py")
fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fingers)


def devices(text):
    out = {}
    for line in fingers.logical_lines(text):
        mos = fingers.parse_mos(line)
        if mos:
            name, d, g, s, b, model, p = mos
            out[name] = (d, g, s, b, model, {k: fingers.value(v) for k, v in p.items() if k != "pre_layout"})
    return out


def test_known_netlist():
    text, count, merged = fingers.merge((CASES / "fingers_known.spice").read_text())
    assert (count, merged) == (6, 3)
    dev = devices(text)
    d, g, s, b, model, p = dev["X0"]
    assert (d, g, s, b, model) == ("A", "G", "B", "VSS", "sg13_lv_nmos")
    assert p["w"] == pytest.approx(18e-6) and p["ng"] == 3 and p["l"] == pytest.approx(0.13e-6)
    # net A: 1.14 (X0 drain) + 1.14 (X1 source) + 1.14 (X2 drain); net B: 1.9 + 0.76 + 0.76
    assert p["ad"] == pytest.approx(3.42e-12) and p["as"] == pytest.approx(3.42e-12)
    assert p["pd"] == pytest.approx(19.14e-6) and p["ps"] == pytest.approx(19.14e-6)
    # the PMOS has another length and bulk: a device of its own, unchanged
    assert dev["X3"][4] == "sg13_lv_pmos" and dev["X3"][5]["ng"] == 1 and dev["X3"][5]["w"] == pytest.approx(6e-6)
    # two shorted dummies: 3p + 3p of diffusion on VSS, split between the two names
    dummy = dev["X4"][5]
    assert dummy["ng"] == 2 and dummy["ad"] == pytest.approx(3e-12) and dummy["as"] == pytest.approx(3e-12)
    assert "Cw0 A VSS 1.5e-15" in text and "X6 A B VSS rppd l=3.67u w=1u" in text
    assert text.count(".subckt") == 1 and text.count(".ends") == 1


def test_drain_and_source_areas_not_swapped():
    """A device whose drain holds more diffusion than its source keeps it on the drain's net."""
    net = (".subckt b D S G VSS\n"
           "X0 D G S VSS sg13_lv_nmos ad=5p pd=20u as=1p ps=4u w=2u l=1u\n"
           "X1 S G D VSS sg13_lv_nmos ad=1p pd=4u as=5p ps=20u w=2u l=1u\n.ends\n")
    p = devices(fingers.merge(net)[0])["X0"]
    assert p[0] == "D" and p[5]["ad"] == pytest.approx(10e-12) and p[5]["as"] == pytest.approx(2e-12)
    assert p[5]["pd"] == pytest.approx(40e-6) and p[5]["ps"] == pytest.approx(8e-6)


@pytest.mark.parametrize("text, says", [
    ("", "no .subckt"),
    (".subckt b A G VSS\nX0 A G VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u\n", "no .ends"),
    (".subckt b A G VSS\nX0 A G VSS VSS sg13_lv_nmos ad=1q pd=4u as=1p ps=4u w=2u l=1u\n.ends\n", "not a number"),
    (".subckt b A G VSS\nX0 A G VSS VSS sg13_lv_nmos pd=4u as=1p ps=4u w=2u l=1u\n.ends\n", "ad missing"),
    (".subckt b A G VSS\nX0 A G VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps 4u w=2u l=1u\n.ends\n", "without '='"),
    ("+ w=1u\n.subckt b\n.ends\n", "continuation"),
])
def test_garbled_netlist_fails(text, says):
    with pytest.raises(fingers.NetlistError, match=says):
        fingers.merge(text)


def test_no_transistor_fails(tmp_path):
    src = tmp_path / "in.spice"
    src.write_text(".subckt b A B\nC1 A B 1f\n.ends\n")
    with pytest.raises(SystemExit, match="no kit MOS"):
        fingers.main(["fingers.py", str(src), str(tmp_path / "out.spice")])


def test_every_device_at_pre_layout_1():
    """The extraction's pre_layout=0 (or none) becomes pre_layout=1 on every merged device,
    and fingers differing only in it still merge."""
    net = (".subckt b D S G VSS\n"
           "X0 D G S VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0\n"
           "X1 S G D VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u\n"
           "X2 D G S VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0\n.ends\n")
    text, count, merged = fingers.merge(net)
    assert (count, merged) == (3, 2)
    mos = [l for l in text.splitlines() if l.startswith("X")]
    assert len(mos) == 2 and all(l.endswith(" pre_layout=1") and l.count("pre_layout") == 1 for l in mos)


def test_fingers_on_net_pieces_written_as_shares():
    """An RC extraction: three fingers of one transistor, two on one source piece and one on
    another, become two parts, each the 3-finger device scaled by its share (m = 2/3 and 1/3),
    junctions scaled back up by 3/2 and 3; a transistor on one piece stays as merged."""
    net = (".subckt b D S G VSS\n"
           "X0 D__1 G S__a VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0\n"
           "X1 D__1 G S__a VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0\n"
           "X2 D__1 G S__b VSS sg13_lv_nmos ad=3p pd=8u as=5p ps=9u w=2u l=1u pre_layout=0\n"
           "X3 D__2 G2 S__b VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0\n"
           "R0 S__a S__b 0.5\n.ends\n")
    text, count, merged = fingers.merge(net)
    assert (count, merged) == (4, 3)
    dev = devices(text)
    p0, p2, p3 = dev["X0"][5], dev["X2"][5], dev["X3"][5]
    assert p0["ng"] == 3 and p0["w"] == pytest.approx(6e-6) and p0["m"] == pytest.approx(2 / 3)
    assert p0["ad"] == pytest.approx(2e-12 * 1.5) and p0["as"] == pytest.approx(4e-12 * 1.5)
    assert p2["ng"] == 3 and p2["w"] == pytest.approx(6e-6) and p2["m"] == pytest.approx(1 / 3)
    assert p2["ad"] == pytest.approx(3e-12 * 3) and p2["ps"] == pytest.approx(9e-6 * 3)
    # the shares add up to the merged transistor: m-weighted widths and areas
    assert p0["m"] * p0["w"] + p2["m"] * p2["w"] == pytest.approx(6e-6)
    assert p0["m"] * p0["as"] + p2["m"] * p2["as"] == pytest.approx(9e-12)
    assert "m" not in p3 and p3["ng"] == 1
