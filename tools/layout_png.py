"""Picture of a drawn layout."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

# Layers that only mark areas, or whose stipple hides the wiring: left out of the picture
HIDDEN = {(81, 4), (235, 4), (93, 44), (94, 20), (95, 20), (66, 44), (67, 44), (68, 44), (69, 44)}


def kit_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    path = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    return path if path.is_file() else None


def write_picture(layout_path, picture_path, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(layout_path), True)
    properties = kit_properties()
    if properties:
        view.load_layer_props(str(properties))
    node = view.begin_layers()
    while not node.at_end():
        info = node.current()
        if (info.source_layer, info.source_datatype) in HIDDEN:
            info.visible = False
        node.next()
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(picture_path), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("layout", type=Path)
    parser.add_argument("picture", type=Path)
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()
    if not args.layout.is_file():
        print(f"layout_png: no layout at {args.layout}", file=sys.stderr)
        return 1
    args.picture.parent.mkdir(parents=True, exist_ok=True)
    write_picture(args.layout, args.picture, args.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
