"""Adds EXTBlock (111/0) over the rppd resistors of a GDS that Magic wrote.

Magic's IHP output has no EXTBlock over rppd bodies, which the kit's DRC and
LVS decks use to tell a resistor from a gate. The block is the resistor body
(128/0) with the poly heads that touch it (5/0), grown by 0.18 um, drawn in
the top cell. Usage: $PYTHON_EXE layout/extblock.py IN.gds OUT.gds
"""
import sys
import klayout.db as db

src, dst = sys.argv[1], sys.argv[2]
ly = db.Layout()
ly.read(src)
top = ly.top_cell()
body = db.Region(top.begin_shapes_rec(ly.layer(128, 0)))
if body.is_empty():
    sys.exit(f"{src}: no rppd body (128/0) found")
poly = db.Region(top.begin_shapes_rec(ly.layer(5, 0)))
block = (body + poly.interacting(body)).merged().sized(180)  # dbu = 1 nm
top.shapes(ly.layer(111, 0)).insert(block.merged())
ly.write(dst)
print(f"{dst}: EXTBlock over {body.count()} rppd bodies")
