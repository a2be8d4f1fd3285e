# ----------------------------------------------------------------------------
# plot.py  PNG view of the drawn pump
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/cp.gds"
png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/plots/cp_layout.png"

# layer colours
SHOWN = {
    (31, 0): 0x9fc5e8,   # NWell
    (1, 0): 0x38a838,    # Activ
    (5, 0): 0xd03030,    # GatPoly
    (8, 0): 0x3060d0,    # Metal1
    (10, 0): 0xc0a020,   # Metal2
    (30, 0): 0x20a0a0,   # Metal3
    (50, 0): 0xa040c0,   # Metal4
    (36, 0): 0x606060,   # MIM
    (128, 0): 0xe08020,  # PolyRes
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(str(gds), True)
view.max_hier()
view.clear_layers()
for (number, datatype), colour in SHOWN.items():
    layer = lay.LayerPropertiesNode()
    layer.source = f"{number}/{datatype}@{index + 1}"
    layer.fill_color = layer.frame_color = colour
    layer.dither_pattern = 0 if (number, datatype) in ((31, 0), (36, 0)) else 5
    view.insert_layer(view.end_layers(), layer)
view.zoom_fit()
extent = view.active_cellview().cell.dbbox()
height = 1100
png.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(png), int(height * extent.width() / extent.height()) + 20, height)
print(f"{png}: {png.stat().st_size // 1024} kB")
