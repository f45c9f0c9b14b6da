import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from xs import Sch, sym
PINS = [(f"D{i}", "in") for i in range(6)] + [("DH", "in")] + \
       [(f"DB{i}", "in") for i in range(6)] + [("DBH", "in"), ("HG", "in"), ("HGB", "in")] + \
       [("OUTP", "inout"), ("OUTN", "inout"), ("VBD", "in"), ("VDD", "inout"), ("VSS", "inout")]
s = Sch()
for nm, d in PINS:
    s.port({"in": "ipin", "out": "opin", "inout": "iopin"}[d], nm)
s.text("idac: 6-bit binary-weighted NMOS current DAC with a half-unit cell, steered onto the post-amp's loads. "
       "Bit i = 2^i unit sinks (each its own instance) into node Ni, and a steering pair: "
       "Di=1 sends the bit to OUTN, Di=0 (DBi=1) to OUTP. The half cell (two unit sinks in series) is steered by DH the same way. "
       "Code c with half bit h sinks c + h/2 units from OUTN, 63 - c + (1-h)/2 from OUTP: "
       "V(OUTP)-V(OUTN) moves by (2c + h - 63.5) Iu RL, LSB 2 Iu RL = 0.76 mV at Iu 0.95 uA, RL 400 ohm, half bit 0.38 mV. "
       "Range preset: 32 unit sinks that sink from OUTP in high gain (HG=1), where the 10 uA of mean light leaves about +11 mV "
       "at the output, and are dumped into VDD in the fast range.",
       -400, -760, 0.25)
bits = [(f"{i}", 2 ** i, f"D{i}", f"DB{i}") for i in range(6)]
for i, (b, units, d, db) in enumerate(bits):
    yb = i * 300
    n = f"N{b}"
    # steering pair: saturated at ~0.3 V below VDD, it cascodes the sinks
    w = f"{0.25 * units:g}u"
    s.mos("nmos", f"MSP{b}", 0, yb, w, "0.13u", "OUTP", db, n, "VSS",
          note=f"MSP{b}: w {w}m l 0.13 um = 0.25 um per unit, the same current density in every bit, so every Ni sits at the same voltage (equal unit VDS: no carry error from DIBL); saturated, it cascodes the sinks")
    s.mos("nmos", f"MSN{b}", 600, yb, w, "0.13u", "OUTN", d, n, "VSS",
          note=f"MSN{b}: as MSP{b}, its mirror on OUTN")
    s.cpara(f"CN{b}", 1100, yb, "2f", n,
            note=f"CN{b}: 2 fF, wire from the {units} sinks to the steering pair")
    for u in range(units):
        x = 1400 + (u % 16) * 140
        y = yb + (u // 16) * 70 - 40
        s.mos("nmos", f"MU{b}_{u}", x, y, "1u", "4u", n, "VBD", "VSS", "VSS",
              note=("unit sink: w 1 um l 4 um, the bias cell's VBD device, 0.95 uA; long L for matching (sigma ~2%) and output resistance") if u == 0 else None)
# half-unit cell: two unit sinks in series are one device of twice the length,
# half the unit current with the units' own matching
yh = 1800
s.mos("nmos", "MSPH", 0, yh, "0.15u", "0.13u", "OUTP", "DBH", "NH", "VSS",
      note="MSPH: w 0.15 um (the kit's minimum; 0.125 would keep the bits' density), steers the half unit to OUTP while DH=0")
s.mos("nmos", "MSNH", 600, yh, "0.15u", "0.13u", "OUTN", "DH", "NH", "VSS",
      note="MSNH: as MSPH, to OUTN while DH=1")
s.cpara("CNH", 1100, yh, "1f", "NH", note="CNH: 1 fF, wire from the half cell to its steering pair")
s.mos("nmos", "MUH_0", 1400, yh - 40, "1u", "4u", "NH", "VBD", "NHM", "VSS",
      note="MUH_0/MUH_1: the half unit, two unit sinks (w 1 um l 4 um) in series: one channel of 8 um, 0.475 uA")
s.mos("nmos", "MUH_1", 1400, yh + 60, "1u", "4u", "NHM", "VBD", "VSS", "VSS")
# range preset
yr = 2100
s.mos("nmos", "MSPR", 0, yr, "8u", "0.13u", "OUTP", "HG", "NR", "VSS",
      note="MSPR: w 8 um, 0.25 um per unit as the bits: sinks the preset from OUTP in high gain")
s.mos("nmos", "MSDR", 600, yr, "8u", "0.13u", "VDD", "HGB", "NR", "VSS",
      note="MSDR: as MSPR, dumps the preset into VDD in the fast range, so the sinks never leave saturation and VBD sees no step")
s.mos("nmos", "MSNR", 300, yr + 150, "8u", "0.13u", "OUTN", "VSS", "NR", "VSS",
      note="MSNR: w 8 um, gate on VSS, never on: puts on OUTN the drain capacitance that MSPR puts on OUTP")
s.cpara("CNR", 1100, yr, "2f", "NR", note="CNR: 2 fF, wire from the 32 preset sinks to their pair")
for u in range(32):
    x = 1400 + (u % 16) * 140
    y = yr + (u // 16) * 70 - 40
    s.mos("nmos", f"MUR_{u}", x, y, "1u", "4u", "NR", "VBD", "VSS", "VSS",
          note=("preset sink: 32 unit sinks (w 1 um l 4 um), 30 uA: moves the high-gain mean-light code from about 16 (tt) and 11 (ss_cold) back to mid-range; units, so it tracks the LSB over corners") if u == 0 else None)
s.cpara("COP", 0, -300, "6f", "OUTP", note="COP: 6 fF, OUTP wire across the eight steering drains to the post-amp load")
s.cpara("CON", 300, -300, "6f", "OUTN", note="CON: 6 fF, OUTN wire across its eight steering drains, as COP")
s.cpara("CVB", 600, -300, "15f", "VBD", note="CVB: 15 fF, VBD wire under the 97 sink gates")
for i, (b, units, d, db) in enumerate(bits + [("H", 0, "DH", "DBH"), ("R", 0, "HG", "HGB")]):
    s.cpara(f"C{d}", 900 + 200 * i, -300, "1f", d, note=f"1 fF: {d} wire")
    s.cpara(f"C{db}", 900 + 200 * i, -150, "1f", db, note=f"1 fF: {db} wire")
s.write("idac.sch")
sym("idac.sym", PINS, "idac")
