# ----------------------------------------------------------------------
# picture.py           Quantizer layout picture for the documents
# ----------------------------------------------------------------------
# doc/quantizer_layout.png is generated from build/layout/quantizer.gds
# by this script (make picture) and committed with it.
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build/layout/quantizer.gds"
PICTURE = ROOT / "doc/quantizer_layout.png"
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (28, 0)}

view = lay.LayoutView()
view.load_layout(str(LAYOUT))
view.load_layer_props(str(PROPERTIES))
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = int(sys.argv[1]) if len(sys.argv) > 1 else 1200
view.save_image(str(PICTURE), width, int(width * box.height() / box.width()) + 40)
print(f"{PICTURE.relative_to(ROOT)}: {PICTURE.stat().st_size // 1024} kB")
