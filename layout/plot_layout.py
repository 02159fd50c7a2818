"""Writes a PNG of a GDS with the kit's layer colours (make layout-png)."""
import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: plot_layout.py IN.gds OUT.png")
source, target = sys.argv[1:]
if not os.path.isfile(source):
    sys.exit(f"plot_layout: no file {source}")

properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(target, 1100, 520)
print(f"wrote {target}")
