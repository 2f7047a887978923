# Drawn cell pictures
import os
import sys

import klayout.lay as lay

HERE = os.path.dirname(os.path.abspath(__file__))
GDS = os.path.join(HERE, "..", "build", "gds")
OUT = os.path.join(HERE, "..", "doc", "img")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main(names):
    os.makedirs(OUT, exist_ok=True)
    for name in names:
        view = lay.LayoutView()
        view.load_layout(os.path.join(GDS, f"{name}.gds"), 0)
        view.load_layer_props(LAYERS)
        view.max_hier()
        view.zoom_fit()
        path = os.path.join(OUT, f"layout_{name}.png")
        view.save_image(path, 480, 360)
        print(f"wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1:] or ["ota1", "int1_sw", "int1_cap"])
