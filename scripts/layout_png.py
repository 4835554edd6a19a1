# Layout picture of mosdub_pump

import pya

gds = "build/layout/mosdub_pump.gds"
png = "doc/mosdub_pump.png"

# Load the layout with every layer shown
print(f"render {gds}")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.add_missing_layers()
view.zoom_fit()

# Write a picture small enough to commit
view.save_image(png, 400, 960)
print(f"wrote {png}")
