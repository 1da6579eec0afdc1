# Layout picture of the amplifier

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tia.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/tia_layout.png"
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
properties = os.path.join(pdk, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Render every level with the kit's layer colours
print(f"layout_png: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Size the picture to the cell's aspect, wide enough to tell the layers apart
box = view.active_cellview().layout().top_cell().dbbox()
width = 1400
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"layout_png: wrote {png}, {os.path.getsize(png) // 1024} kB, {box.width():.1f} x {box.height():.1f} um")
