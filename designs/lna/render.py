import os
import sys
from pathlib import Path

import klayout.lay as lay

LONG_SIDE = 800
MARGIN = 0.02
OVERSAMPLING = 1


class RenderError(Exception):
    pass


def kit_layers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RenderError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def image_size(box):
    longest = max(box.width(), box.height())
    return round(LONG_SIDE * box.width() / longest), round(LONG_SIDE * box.height() / longest)


def framed(box):
    margin = MARGIN * max(box.width(), box.height())
    return box.enlarged(margin, margin)


def show_all(view):
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = True
        view.set_layer_properties(layer, properties)
        layer.next()


def render(gds, png, lyp):
    gds, png, lyp = Path(gds), Path(png), Path(lyp)
    if not gds.is_file():
        raise RenderError(f"{gds}: no such file")
    if not lyp.is_file():
        raise RenderError(f"{lyp}: no such layer properties file")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    view.set_config("text-visible", "false")

    # outlines only, which keeps a committed picture near 10 kB
    view.set_config("no-stipple", "true")
    try:
        view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise RenderError(f"{gds}: cannot read ({str(error).splitlines()[0]})") from None
    try:
        view.load_layer_props(str(lyp), True)
    except RuntimeError as error:
        raise RenderError(f"{lyp}: cannot read ({str(error).splitlines()[0]})") from None

    cell = view.active_cellview().cell
    if cell is None or cell.bbox().empty():
        raise RenderError(f"{gds}: holds no shapes")
    box = framed(cell.dbbox())
    width, height = image_size(box)
    show_all(view)
    view.max_hier()
    view.zoom_box(box)

    # save under a scratch name and rename, to avoid leaving a half-written picture when drawing fails
    scratch = png.with_name(f".{png.name}.part")
    try:
        view.save_image_with_options(str(scratch), width, height, 1, OVERSAMPLING, 0, box, False)
        os.replace(scratch, png)
    except BaseException:
        scratch.unlink(missing_ok=True)
        raise
    return width, height


def main(argv):
    if len(argv) < 3:
        raise RenderError("usage: render.py OUT_DIR GDS...")
    folder = Path(argv[1])
    lyp = kit_layers()
    folder.mkdir(parents=True, exist_ok=True)
    for gds in map(Path, argv[2:]):
        render(gds, folder / f"{gds.stem}.png", lyp)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (RenderError, OSError, RuntimeError) as error:
        print(f"render.py: {str(error).splitlines()[0]}", file=sys.stderr)
        sys.exit(1)
