import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds, png, size=900):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if not LAYERS.is_file():
        raise SystemExit(f"no layer properties at {LAYERS}")
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), size, size)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: picture.py LAYOUT.gds PICTURE.png")
    main(*sys.argv[1:])
