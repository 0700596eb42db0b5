"""Comparator core layout picture

Draws build/layout/comparator.gds, as `make layout` writes it, into doc/plots/comparator_layout.png
with the kit's KLayout layer colours. Runs under the Python that has the klayout module ($PYTHON_EXE).
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "comparator.gds"
OUT = ROOT / "doc" / "plots" / "comparator_layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def main():
    for path in (GDS, LAYERS):
        if not path.is_file():
            print(f"Error: {path} is missing")
            return 1

    # Render the top cell with every hierarchy level shown
    print(f"drawing {GDS.relative_to(ROOT)}")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(OUT), 640, 1100)
    print(f"wrote {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
