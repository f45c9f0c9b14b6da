"""The front end's operating point at mid code, and the core's supply drop at each device.

Run by signoff as a command bench (`python3 -m eqtia.opsupply`, the bench
op_supply of signoff/long/core_op.toml and signoff/long/core_rc.toml) once for
each corner, in the project's root, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set. One ngspice .op of the analog front end (eqtia_afe: bias,
core, post-amp, IDAC, comparator) on transistors, held as the ac bench holds
it (benches/afe_pins.spice): dark, fast range (HG 0), EQ code 4, IDAC at the
logic's mid code 100000 with the half bit 0, comparator clock low.

On Magic's RC extraction of the core (parasitics = "rc") a net is split into
pieces joined by wire resistors: the net VDD keeps its name at the core's pin
and its other pieces are VDD__*, likewise VSS. supply_pieces() reads the core's
subcircuit in $SIGNOFF_NETLIST and keeps the pieces of VDD and VSS on which a
kit MOS has its source or drain; the deck prints each one's voltage. The drop
of a VDD piece is V(VDD pin) - V(piece); of a VSS piece, V(piece) - V(VSS
pin). The core's VDD pin is the bench's VDD node, its VSS pin the bench's
ground (eqtia_afe's VSS is tied to 0, as in benches/ac.spice).

Prints, as `name = number`:
  vos_mid_mv      V(OUTP) - V(OUTN), mV
  idd_ma          current out of the bench's VDD source (the whole front end), mA
  ir_pieces       pieces of VDD and VSS under a device's source or drain
and where there are such pieces (on a capacitance-only extraction there are
none and the drop is zero by construction, so it is not printed):
  ir_drop_mv      the largest drop over every such piece, mV
  ir_drop_vdd_mv, ir_drop_vss_mv   the largest on each supply, mV
then op_sim_s, the ngspice run's wall time in seconds, and a line (no '=')
naming the piece with the largest drop and its devices.

A netlist that names pieces of VDD or VSS but puts no device's source or drain
on any of them, a core subcircuit that is missing, unterminated or lacks a
VDD or VSS port, a garbled MOS line, an operating point that ngspice reached
only by its transient fallback (source stepping failed), and any failed
simulation or missing printed value all exit non-zero.
"""

import os
import re
import sys
import time
from pathlib import Path

from eqtia import MeasureError
from eqtia.eyebench import run_ngspice, write_top

CELL = "core"
SUPPLIES = ("vdd", "vss")
CORE_PATH = "xdut.xcore"     # the core's instance path in this bench's deck
EQ_CODE = 4
MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos$", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def logical_lines(text):
    """Lines with SPICE's '+' continuations joined; comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def core_lines(text, cell=CELL):
    """(ports, body lines) of the subcircuit `cell` in a netlist text, names lower-cased."""
    lines = [line.lower() for line in logical_lines(text)]
    opening = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(opening) != 1:
        raise MeasureError(f"{len(opening)} subcircuits named {cell} in the netlist, expected one")
    start = opening[0]
    ends = next((k for k in range(start + 1, len(lines)) if lines[k].split()[0] == ".ends"), None)
    if ends is None:
        raise MeasureError(f"the subcircuit {cell} has no .ends")
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    return ports, lines[start + 1:ends]


def piece_of(node):
    """The supply (vdd or vss) of which node is a piece (SUPPLY__*), or None; node lower-cased."""
    for supply in SUPPLIES:
        if node.startswith(supply + "__") and len(node) > len(supply) + 2:
            return supply
    return None


def supply_pieces(text, cell=CELL):
    """The pieces of VDD and VSS on which a kit MOS of `cell` has its source or drain.

    Returns {piece: (supply, [device, ...])}, names lower-cased: empty for a
    netlist without pieces. Raises MeasureError where pieces exist and no
    device's source or drain lies on one, and on a garbled MOS line."""
    ports, body = core_lines(text, cell)
    for supply in SUPPLIES:
        if supply not in ports:
            raise MeasureError(f"the subcircuit {cell} has no port {supply.upper()}")
    named = set()
    pieces = {}
    for line in body:
        words = line.split()
        named.update(word for word in words[1:] if "=" not in word and piece_of(word))
        if words[0][0] != "x" or not any(MOS.match(word) for word in words[1:]):
            continue
        if len(words) < 6 or not MOS.match(words[5]) or any("=" in word for word in words[1:5]):
            raise MeasureError(f"a MOS line of {cell} that is not 'X d g s b model ...': {line!r}")
        for node in (words[1], words[3]):
            supply = piece_of(node)
            if supply:
                devices = pieces.setdefault(node, (supply, []))[1]
                if words[0] not in devices:
                    devices.append(words[0])
    if named and not pieces:
        raise MeasureError(f"the netlist names {len(named)} pieces of VDD and VSS, and no device's source "
                           f"or drain lies on any of them")
    return pieces


def drops(volts, pieces, pins):
    """{piece: drop} in volts: pin - piece on VDD, piece - pin on VSS.

    volts: {piece: V}; pieces: supply_pieces()'s result; pins: {"vdd": V, "vss": V}.
    A piece without a voltage raises MeasureError."""
    missing = [piece for piece in pieces if piece not in volts]
    if missing:
        raise MeasureError(f"no voltage for {len(missing)} supply pieces, e.g. {missing[0]}")
    out = {}
    for piece, (supply, _) in pieces.items():
        out[piece] = pins["vdd"] - volts[piece] if supply == "vdd" else volts[piece] - pins["vss"]
    return out


def worst(drop, pieces, supply=None):
    """(piece, drop) of the largest drop, on one supply or both; the first in name order on a tie."""
    chosen = sorted(p for p in drop if supply is None or pieces[p][0] == supply)
    if not chosen:
        raise MeasureError(f"no supply piece{' of ' + supply.upper() if supply else ''} to take a drop from")
    best = chosen[0]
    for piece in chosen[1:]:
        if drop[piece] > drop[best]:
            best = piece
    return best, drop[best]


def deck(header, netlist, top, root, pieces):
    """The .op deck: the front end as the ac bench holds it, printing its figures and each piece's voltage."""
    lines = [
        f"eqtia operating point: dark, fast range, EQ code {EQ_CODE}, DAC at mid code",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        f".include {root}/benches/harness.spice",
        f".include {root}/benches/afe_pins.spice",
        f".param high_gain=0 eq_code={EQ_CODE}",
        "vdd VDD 0 {vdd}",
        "xdut PD PD rin rin OUTP OUTN HG EQ2 EQ1 EQ0 d0 d1 d2 d3 d4 d5 dh",
        "+ db0 db1 db2 db3 db4 db5 dbh cclk swp q IBIAS VDD 0 eqtia_afe",
        "cpd PD 0 300f",
        "ilight PD 0 dc 0",
        ".control",
        "op",
        "let op_vos = v(outp) - v(outn)",
        "let op_idd = -i(vdd)",
        "let op_vdd = v(vdd)",
        "echo op_value vos $&op_vos",
        "echo op_value idd $&op_idd",
        "echo op_value vdd $&op_vdd",
    ]
    for k, piece in enumerate(sorted(pieces)):
        lines += [f"let op_p{k} = v({CORE_PATH}.{piece})", f"echo op_piece {piece} $&op_p{k}"]
    return "\n".join(lines + [".endc", ".end", ""])


def read_values(log):
    """({name: V} of the op_value lines, {piece: V} of the op_piece lines) in an ngspice log."""
    values, volts = {}, {}
    for line in log.splitlines():
        m = re.fullmatch(rf"\s*op_(value|piece)\s+(\S+)\s+({NUMBER})\s*", line)
        if m:
            (values if m.group(1) == "value" else volts)[m.group(2)] = float(m.group(3))
    for name in ("vos", "idd", "vdd"):
        if name not in values:
            raise MeasureError(f"the op run printed no {name}")
    return values, volts


def measure(folder, header, netlist, top, root):
    """Write and run the .op deck in folder; returns ({figure: value in its unit}, the
    piece with the largest drop and its devices, or None where there are no pieces)."""
    pieces = supply_pieces(Path(netlist).read_text())
    path = Path(folder) / "op_supply.sp"
    path.write_text(deck(header, netlist, top, root, pieces))
    started = time.monotonic()
    log = run_ngspice(Path(folder), path)
    seconds = time.monotonic() - started
    if re.search(r"transient op|source stepping failed", log, re.IGNORECASE):
        raise MeasureError(f"the operating point did not converge by DC stepping; see {path.with_suffix('.log')}")
    values, volts = read_values(log)
    figures = {"vos_mid_mv": 1e3 * values["vos"], "idd_ma": 1e3 * values["idd"], "ir_pieces": len(pieces)}
    if not pieces:
        return figures, None, seconds
    drop = drops(volts, pieces, {"vdd": values["vdd"], "vss": 0.0})
    piece, largest = worst(drop, pieces)
    figures["ir_drop_mv"] = 1e3 * largest
    for supply in SUPPLIES:
        if any(pieces[p][0] == supply for p in pieces):
            figures[f"ir_drop_{supply}_mv"] = 1e3 * worst(drop, pieces, supply)[1]
    return figures, (piece, pieces[piece][1]), seconds


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    top = write_top(Path.cwd(), folder)
    figures, where, seconds = measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                      top, Path.cwd())
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"op_sim_s = {seconds:.3g}")
    if where:
        print(f"largest drop: {figures['ir_drop_mv']:.4g} mV at {where[0]} ({', '.join(where[1])})")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        print(f"op_supply bench failed: {error}", file=sys.stderr)
        sys.exit(1)
