import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser(description="Render a GDS cell to a PNG with the kit's layer colours.")
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=900)
parser.add_argument("--height", type=int, default=1300)
arguments = parser.parse_args()

properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(arguments.gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(arguments.png, arguments.width, arguments.height)
