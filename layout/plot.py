import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0)}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()

    # drawing layers only, so that the picture stays small
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.zoom_fit()

    # doc/cell_block.png is made here from the built GDS
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 1100, 720)
    print(f"wrote {png} from {gds}")


if __name__ == "__main__":
    main(*(sys.argv[1:3] if len(sys.argv) > 2 else (ROOT / "build/gds/cell_block.gds", ROOT / "doc/cell_block.png")))
