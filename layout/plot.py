# Picture of the lf_opamp_core layout for doc/lf_opamp_core_layout.png

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

source = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/lf_opamp_core.gds"
target = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/lf_opamp_core_layout.png"
if not source.is_file():
    raise SystemExit(f"no layout at {source}: run make layout first")

# Load the layout with the kit's colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(str(source), False)
view.load_layer_props(str(LAYERS))
view.max_hier()

# Hide marker layers that only cover the picture
hidden = {"HeatTrans", "HeatRes", "TEXT", "Substrate", "EXTBlock", "PolyRes", "nBuLay"}
for layer in view.each_layer():
    if layer.source_name.split(".")[0] in hidden or layer.name.split(".")[0] in hidden:
        layer.visible = False
view.zoom_fit()

# Write the picture
target.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(target), 1200, 560)
print(f"wrote {target} ({target.stat().st_size // 1024} kB)")
