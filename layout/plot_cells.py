# Drawn cell pictures
import argparse
import os

import klayout.lay as lay

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = os.path.join(HERE, "..", "doc", "img")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main(names, gds):
    os.makedirs(OUT, exist_ok=True)
    for name in names:
        view = lay.LayoutView()
        view.load_layout(os.path.join(gds, f"{name}.gds"), 0)
        view.load_layer_props(LAYERS)
        view.max_hier()
        view.zoom_fit()
        path = os.path.join(OUT, f"layout_{name}.png")
        view.save_image(path, 480, 360)
        print(f"wrote {path}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="*", default=["ota1", "int1_sw", "int1_cap"])
    parser.add_argument("--gds", default=os.path.join(HERE, "..", "build", "gds"))
    args = parser.parse_args()
    main(args.cells, args.gds)
