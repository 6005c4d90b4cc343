import argparse
import sys
from pathlib import Path

import klayout.lay as klay

from oltrig.layers import LayerError, layer_properties_path

CELL = "oltrig_stack_finger"


class PictureError(Exception):
    pass


def draw(gds, cell, out, width):
    if not gds.is_file():
        raise PictureError(f"{gds} does not exist (`make views` builds it)")
    try:
        properties = layer_properties_path()
    except LayerError as error:
        raise PictureError(str(error)) from None

    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    try:
        index = view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise PictureError(f"{gds} cannot be read: {error}") from None
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        raise PictureError(f"{gds} holds no cell {cell}")
    view.select_cell(layout.cell(cell).cell_index(), index)

    # LAYERS AND HIERARCHY
    # Every kit layer is made visible, because a few are hidden in the kit's
    # own file, and layers missing from that file still get a default entry.
    view.load_layer_props(str(properties), True)
    for layer in view.each_layer():
        layer.visible = True
    view.max_hier()

    # IMAGE
    margin = 0.02 * layout.cell(cell).dbbox().width()
    frame = layout.cell(cell).dbbox().enlarged(margin, margin)
    height = round(width * frame.height() / frame.width())
    view.zoom_box(frame)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m study.finger_picture")
    parser.add_argument("--gds", type=Path, default=Path(f"build/gds/{CELL}.gds"))
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--out", type=Path, default=Path("doc/finger_layout.png"))
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)
    try:
        draw(args.gds, args.cell, args.out, args.width)
    except PictureError as error:
        print(f"finger_picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
