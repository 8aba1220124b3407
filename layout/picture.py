# Trecho core layout picture

import os
import sys
import pya

SOURCE = "build/gds/trecho_core.gds"
PICTURE = "doc/trecho_core_layout.png"

# Check the inputs
layers = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
for path in (SOURCE, layers):
    if not os.path.isfile(path):
        sys.stderr.write(f"picture: {path} is missing\n")
        sys.exit(1)

# Draw every level with the kit's layer colours on white
print(f"picture: reading {SOURCE}")
view = pya.LayoutView()
view.load_layout(SOURCE, 0)
view.max_hier()
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(PICTURE, 900, 640)
print(f"picture: wrote {PICTURE}")
