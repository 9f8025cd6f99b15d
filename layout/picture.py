# Layout picture
import sys

import klayout.db as db
import klayout.lay as lay

# Render the GDS with the kit's layer colours to a small PNG
gds, png, layers = sys.argv[1:4]
print(f"picture: {gds} -> {png}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 640, 640, 0, 0, 0, db.DBox(), True)
