"""The plot of the core's layout (docs/core_layout.png), drawn from build/layout/core.gds.

Run with the kit's KLayout Python ($PYTHON_EXE): python docs/layout_png.py [GDS] [PNG].
Metals and the MIM are drawn as outlines over filled active, poly and wells,
so that the rows, the trim bank and the wiring read at a glance.
"""
import sys
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "docs/core_layout.png"

# (layer/datatype, colour, filled): IHP SG13G2 GDS numbers
LAYERS = [
    ("31/0", 0xC8E6C8, True),   # NWell
    ("1/0", 0x3C9A3C, True),    # Activ
    ("5/0", 0xD04040, True),    # GatPoly
    ("8/0", 0x2060E0, False),   # Metal1
    ("10/0", 0xB050C0, False),  # Metal2
    ("30/0", 0xE09020, False),  # Metal3
    ("50/0", 0x20A0A0, False),  # Metal4
    ("67/0", 0x707070, False),  # Metal5 (MIM bottom plates)
    ("36/0", 0xC0A000, True),   # MIM
    ("126/0", 0x905020, False), # TopMetal1 (MIM top plates, VDD and VSS straps)
    ("134/0", 0x2a9d2a, False), # TopMetal2 (VDD and VSS straps, VSS down to the CTLE)
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
cv = view.load_layout(gds, True)
view.clear_layers()
for spec, colour, filled in LAYERS:
    lp = lay.LayerPropertiesNode()
    lp.source = f"{spec}@{cv + 1}"
    lp.fill_color = colour
    lp.frame_color = colour
    lp.dither_pattern = 0 if filled else 1
    lp.transparent = not filled
    view.insert_layer(view.end_layers(), lp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 760)
print(f"wrote {png}")
