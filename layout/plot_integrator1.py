"""Generates doc/plots/integrator1_layout.png from build/gds/integrator1.gds."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def main(gds=ROOT / "build/gds/integrator1.gds", png=ROOT / "doc/plots/integrator1_layout.png"):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()

    # a wide block, so the image follows its aspect ratio
    box = view.active_cellview().cell.dbbox()
    width = 1600
    height = max(200, int(width * box.height() / box.width()) + 40)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(png), width, height)
    print(f"wrote {png} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    sys.exit(main(*[Path(a) for a in sys.argv[1:]]))
