"""Layout pictures of the drawn cells from the built GDS."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("syltune_lna", "syltune_core", "syltune_gsbank", "syltune_dbank", "syltune_bias", "syltune_blank")
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 800


def main():
    for cell in CELLS:
        gds = ROOT / "build/layout" / f"{cell}.gds"
        if not gds.is_file():
            sys.exit(f"{gds} is missing: run make layout first")

        # open the cell with the kit's layer colours, every level shown
        view = lay.LayoutView()
        view.load_layout(str(gds), True)
        view.load_layer_props(str(LAYERS))
        view.max_hier()
        view.zoom_fit()

        # keep the picture's aspect that of the cell
        box = view.active_cellview().cell.dbbox()
        height = max(200, int(WIDTH * box.height() / box.width()))
        png = ROOT / "doc" / f"layout_{cell}.png"
        view.save_image(str(png), WIDTH, height)
        print(f"{png.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
