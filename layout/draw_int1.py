# First integrator layout
import importlib
import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = os.path.join(HERE, "..", "build", "gds")
CELLS = ["ota1", "int1_sw", "int1_cap"]


def main(names):
    sys.path.insert(0, HERE)
    os.makedirs(OUT, exist_ok=True)
    for name in names:
        part = importlib.import_module(f"part_{name}")
        layout = db.Layout()
        layout.dbu = 0.001
        top = part.draw(layout)
        path = os.path.join(OUT, f"{name}.gds")
        layout.write(path)
        box = top.dbbox()
        print(f"wrote {path}: {top.name}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1:] or CELLS)
