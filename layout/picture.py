"""Picture of the drawn core for the documents: build/csa.gds to doc/csa_layout.png."""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds=ROOT / "build/csa.gds", png=ROOT / "doc/csa_layout.png", width="700"):
    gds, png, width = Path(gds), Path(png), int(width)
    if not gds.is_file():
        sys.exit(f"error: {gds} is missing; run make layout first")
    if not LAYERS.is_file():
        sys.exit(f"error: the kit's layer colours {LAYERS} are missing")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)
    print(f"{png.relative_to(ROOT) if png.is_relative_to(ROOT) else png}: {width} x {height} px of {box.width():.0f} x {box.height():.0f} um")


if __name__ == "__main__":
    main(*sys.argv[1:])
