# Layout plot for doc/: klayout -zz -r layout/plot.py -rd gds=... -rd png=...

import os

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 440)
print(f"wrote {png}")
