"""Layout drawing of a GDS's top cell"""

import argparse
import os
import sys
from pathlib import Path

LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
MIN_HEIGHT, MAX_HEIGHT = 150, 1200


class PngError(Exception):
    pass


def image_height(width, box_w, box_h):
    """Pixel height for a cell of box_w x box_h drawn width pixels wide, kept between
    MIN_HEIGHT and MAX_HEIGHT (a thin cell is then drawn narrower than width)."""
    if box_w <= 0 or box_h <= 0:
        raise PngError(f"the top cell's box is {box_w} x {box_h}")
    return max(MIN_HEIGHT, min(MAX_HEIGHT, round(width * box_h / box_w)))


def render(gds, png, width):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PngError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    lyp = Path(pdk) / LYP
    if not lyp.is_file():
        raise PngError(f"no layer properties at {lyp}")
    gds = Path(gds)
    if not gds.is_file():
        raise PngError(f"no GDS at {gds}")
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError as err:
        raise PngError(f"no klayout module in {sys.executable} ({err}): run with $PYTHON_EXE") from None

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise PngError(f"cannot read {gds}: {err}") from None
    tops = [c.name for c in layout.top_cells()]
    if len(tops) != 1:
        raise PngError(f"{gds} has {len(tops)} top cells, need one: {tops}")
    box = layout.top_cell().dbbox()
    if box.empty():
        raise PngError(f"{gds}: the top cell {tops[0]} has no shapes")
    height = image_height(width, box.width(), box.height())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), True)
    view.cellview(index).set_cell_name(tops[0])
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    if not png.is_file() or png.stat().st_size == 0:
        raise PngError(f"KLayout wrote no image to {png}")
    print(f"layout_png: {png} ({width} x {height} px), top cell {tops[0]}, "
          f"{box.width():.2f} x {box.height():.2f} um")


def main(argv=None):
    ap = argparse.ArgumentParser(description="Draw a GDS's top cell into a PNG (kit layer colours).")
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--width", type=int, default=900, help="image width in pixels (default 900)")
    args = ap.parse_args(argv)
    try:
        if not 100 <= args.width <= 4000:
            raise PngError(f"--width {args.width} px lies outside 100 to 4000")
        render(args.gds, args.png, args.width)
    except PngError as err:
        print(f"layout_png: FAILED: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
