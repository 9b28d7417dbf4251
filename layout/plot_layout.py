"""PNG of a drawn block from its GDS: python layout/plot_layout.py CELL.gds OUT.png [WIDTH_PX]"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv: list[str]) -> int:
    if len(argv) not in (3, 4):
        print("usage: plot_layout.py CELL.gds OUT.png [WIDTH_PX]", file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    width = int(argv[3]) if len(argv) == 4 else 800
    lyp = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    for path in (gds, lyp):
        if not path.is_file():
            print(f"plot_layout: {path} is missing", file=sys.stderr)
            return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    height = max(100, int(width * 1.08 * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(png), width, height)
    if not png.is_file() or png.stat().st_size == 0:
        print(f"plot_layout: {png} was not written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
