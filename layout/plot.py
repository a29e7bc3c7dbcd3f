import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (126, 0), (128, 0), (134, 0)}
TITLE = "kaylo_core, drawn core (made by layout/plot.py from build/layout/kaylo_core.gds)"
SIZE = 900                  # pixels a side


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the drawn core")
    parser.add_argument("gds", nargs="?", default="build/layout/kaylo_core.gds")
    parser.add_argument("-o", "--output", default="doc/plots/kaylo_core_layout.png")
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"plot: {args.gds}: no such file", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(args.gds, str(LAYER_PROPERTIES), True)
    view.max_hier()
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        node.dither_pattern = 1 if node.source_layer in (1, 5, 8) else 0
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")

    # Title as an annotation above the cell, so that it is part of the image
    cell = view.cellview(0).cell
    box = cell.dbbox()
    view.clear_annotations()
    title = lay.Annotation()
    title.p1 = db.DPoint(box.left, box.top + 6)
    title.p2 = db.DPoint(box.right, box.top + 6)
    title.fmt = TITLE
    title.style = lay.Annotation.StyleLine
    title.outline = lay.Annotation.OutlineDiag
    title.xlabel_xalign = lay.Annotation.AlignLeft
    view.insert_annotation(title)
    view.zoom_box(box.enlarged(6, 14))

    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.output, SIZE, SIZE)
    print(f"{args.output}: {Path(args.output).stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
