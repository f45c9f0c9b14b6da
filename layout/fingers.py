"""Merge the parallel fingers of the extracted core into one device each.

Magic extracts every finger that the kit's generators draw as a device of its
own, so the flat netlist of core (signoff extract) holds 581 MOS lines where the
schematic has 30; each is a PSP evaluation at every time point, and the whole
circuit's transients run three times slower for it. Fingers of one transistor
share gate, bulk, the pair of diffusion nets, length and finger width; they
become one sg13_lv_* line with w the sum, ng the count and each net's junction
area and perimeter the sum of what the fingers put on that net (a finger's
drain and source may be either way round), so that the junction capacitance is
the extraction's, unchanged. Shorted dummies (drain on source) are merged the
same way. Every other line (wire capacitors, resistors, MIM capacitors) is kept
as it is.

In an RC extraction a net comes in pieces (NET__piece): fingers of one
transistor whose sources or drains sit on different pieces cannot be merged,
and written alone each would carry the card's outer fringe of a whole device
(cfrw/ng). Each such part (k of the transistor's NG fingers) is written as its
share of the NG-finger device instead: w and ng of the whole transistor, m =
k/NG, and its junction areas and perimeters times NG/k (m scales them back).
The shares add up to the device that the capacitance-only extraction merges.

Every merged device is written with pre_layout=1, whatever the extraction
said. signoff writes pre_layout=0 on each MOS that Magic extracts; in the kit's
PSP card that takes 9 nm off the overlap length and 20-30 nm off dlq, on the
promise that the extractor adds each device's gate-to-contact and overlap
fringe capacitance back. Magic's capacitance-only extraction does not: a drawn
device of the core's kind (make device-cap, docs/design-notes.md "Device
capacitance in the extraction") keeps only a small part of it, so the
device's own capacitance comes from the card's pre-layout form and the wires'
from Magic.

    python3 layout/fingers.py build/layout/magic/core.spice build/layout/core_ext.spice
"""
import re
import sys

MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
AREAS = ("ad", "as", "pd", "ps")
PRE_LAYOUT = "1"        # the card's own overlap and gate-to-contact capacitance (see above)
PIECE = "__"            # Magic's RC extraction names a net's pieces NET__piece


class NetlistError(ValueError):
    """The extracted netlist is not what this script reads."""


def value(text):
    """A SPICE number with an optional scale letter (5u, 1.9p, 2e-06)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)", text)
    if not m or m.group(2).lower() not in SCALE:
        raise NetlistError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE[m.group(2).lower()]


def logical_lines(text):
    """Lines with SPICE's '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the file")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """(name, d, g, s, b, model, params) of a kit MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][:1] in "xX" or not MOS.match(fields[5]):
        return None
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"a MOS parameter without '=': {item!r} in {line!r}")
        key, val = item.split("=", 1)
        params[key.lower()] = val
    for key in ("w", "l") + AREAS:
        if key not in params:
            raise NetlistError(f"{key} missing in {line!r}")
    return fields[0], *fields[1:5], fields[5], params


def transistor(item):
    """A merged part's transistor: model, finger width, length and the rest, and its nets less their pieces."""
    base = lambda net: net.split(PIECE)[0]
    return (item["model"], base(item["g"]), base(item["b"]), frozenset((base(item["d"]), base(item["s"]))),
            item["w"] / item["ng"], item["m"], item["rest"])


def merge(text):
    """The netlist text with each transistor's fingers merged; returns (text, fingers, devices)."""
    lines = logical_lines(text)
    if not any(l.lower().startswith(".subckt") for l in lines):
        raise NetlistError("no .subckt in the netlist")
    if not any(l.lower().startswith(".ends") for l in lines):
        raise NetlistError("no .ends in the netlist")
    out, groups, fingers = [], {}, 0
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        fingers += 1
        name, d, g, s, b, model, params = mos
        ng = value(params.get("ng", "1"))
        rest = tuple(sorted((k, v) for k, v in params.items() if k not in ("w", "ng", "m", "pre_layout") + AREAS))
        key = (model, g, b, frozenset((d, s)), value(params["w"]) / ng, value(params.get("m", "1")), rest)
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model, "w": 0.0, "ng": 0,
                           "m": params.get("m"), "rest": rest, "area": {}, "perim": {}}
            out.append(groups[key])
        dev = groups[key]
        dev["w"] += value(params["w"])
        dev["ng"] += round(ng)
        for net, area, perim in ((d, "ad", "pd"), (s, "as", "ps")):
            dev["area"][net] = dev["area"].get(net, 0.0) + value(params[area])
            dev["perim"][net] = dev["perim"].get(net, 0.0) + value(params[perim])
    # the whole transistor of each merged part: its nets without their pieces
    whole = {}
    for item in out:
        if not isinstance(item, str):
            tkey = transistor(item)
            whole[tkey] = whole.get(tkey, 0) + item["ng"]
    text_out = []
    for item in out:
        if isinstance(item, str):
            text_out.append(item)
            continue
        d, s = item["d"], item["s"]
        if d == s:  # a shorted dummy: its diffusion split evenly between the two names of one net
            ad = as_ = item["area"][d] / 2
            pd = ps = item["perim"][d] / 2
        else:
            ad, as_, pd, ps = item["area"][d], item["area"][s], item["perim"][d], item["perim"][s]
        extra = "".join(f" {k}={v}" for k, v in item["rest"]) + f" pre_layout={PRE_LAYOUT}"
        w, ng, mult = item["w"], item["ng"], f" m={item['m']}" if item["m"] is not None else ""
        total = whole[transistor(item)]
        if total > ng and item["m"] is None:  # a part of a transistor split over pieces: its share
            scale = total / ng
            w, mult = w * scale, f" m={ng / total:.12g}"
            ad, as_, pd, ps = ad * scale, as_ * scale, pd * scale, ps * scale
            ng = total
        text_out.append(f"{item['name']} {d} {item['g']} {s} {item['b']} {item['model']} w={w:.6g} "
                        f"ng={ng}{mult} ad={ad:.6g} pd={pd:.6g} as={as_:.6g} ps={ps:.6g}{extra}")
    devices = sum(1 for item in out if not isinstance(item, str))
    return "\n".join(text_out) + "\n", fingers, devices


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: fingers.py EXTRACTED.spice MERGED.spice")
    with open(argv[1]) as f:
        text, fingers, devices = merge(f.read())
    if fingers == 0:
        raise SystemExit(f"{argv[1]}: no kit MOS device found")
    head = (f"* Generated by layout/fingers.py from {argv[1]} (Magic's extraction by signoff extract):\n"
            f"* {fingers} MOS fingers merged into {devices} devices, each at pre_layout={PRE_LAYOUT}; "
            "every other line unchanged.\n")
    with open(argv[2], "w") as f:
        f.write(head + text)
    print(f"{argv[2]}: {fingers} MOS fingers merged into {devices} devices")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except NetlistError as err:
        raise SystemExit(f"fingers.py: {err}")
