# Front end picture

import os
import pathlib
import sys
import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "frontend.gds"
PNG = ROOT / "doc" / "plots" / "frontend_layout.png"
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# Check the inputs
if not GDS.exists():
    sys.exit(f"plot_frontend: {GDS} is missing, run python3 layout/frontend.py first")
if not PROPERTIES.exists():
    sys.exit(f"plot_frontend: the kit's layer properties {PROPERTIES} are missing")

# Draw the frontend cell with the kit's colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(GDS), True)
view.load_layer_props(str(PROPERTIES))
view.select_cell(view.active_cellview().layout().cell("frontend").cell_index(), 0)
view.max_hier()
view.zoom_fit()
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PNG), 1200, 560)
print(f"plot_frontend: wrote {PNG}")
