"""Renders a cell of a GDS file into a PNG picture for the documents."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from konbrik import tech
from konbrik.geometry import read_layout

# PALETTE
# Drawn bottom to top. KLayout dither patterns: 0 solid, 1 hollow, 2 dotted, 5 sparse left hatch,
# 9 sparse right hatch, 13 sparse cross hatch. The kit's rppd draws its body on PolyRes instead of
# GatPoly, so PolyRes is filled in a lighter red.
WELLS = [
    ("NWell", 0x2e8b57, 13),
    ("pSD", 0xd2691e, 5),
    ("nSD", 0x8b008b, 9),
]
FRONT = [
    ("Activ", 0x00a000, 2),
    ("GatPoly", 0xd00000, 0),
    ("PolyRes", 0xff8080, 0),
    ("SalBlock", 0x8a6d00, 9),
    ("EXTBlock", 0x909090, 1),
    ("Cont", 0x000000, 0),
]
METALS = [
    ("Metal1", 0x0050ff, 5),
    ("Via1", 0x001a80, 0),
    ("Metal2", 0xe08000, 9),
    ("Via2", 0x804000, 0),
    ("Metal3", 0x00a0a0, 5),
    ("Via3", 0x005050, 0),
    ("Metal4", 0xc000c0, 9),
    ("Via4", 0x600060, 0),
    ("Metal5", 0x708000, 5),
    ("MIM", 0xff4080, 13),
    ("Vmim", 0x800020, 0),
    ("TopVia1", 0x303030, 0),
    ("TopMetal1", 0x8060ff, 9),
]
OUTLINE = ("prBoundary", 0x000000, 1)

# nSD is drawn by no Konbrik generator, so tech.LAYERS leaves it out.
NUMBERS = {**tech.LAYERS, "nSD": (7, 0)}
PALETTE = [*WELLS, *FRONT, *METALS]

BACKGROUND = "#ffffff"
MARGIN = 0.03  # of the longer side
TALLEST = 1.5  # image height over width; a taller cell is drawn narrower


class PictureError(Exception):
    pass


def load(gds: Path) -> db.Layout:
    try:
        return read_layout(gds)
    except FileNotFoundError:
        raise PictureError(f"no GDS file at {gds}") from None
    except ValueError as error:
        raise PictureError(f"{gds} is not a readable layout: {error}") from None


def picked(layout: db.Layout, name: str, gds: Path) -> db.Cell:
    """The named cell, which must hold shapes on at least one layer of the palette."""
    cell = layout.cell(name)
    if cell is None:
        tops = " ".join(top.name for top in layout.top_cells()) or "none"
        raise PictureError(f"{gds} holds no cell {name}; its top cells are: {tops}")
    if cell.bbox().empty():
        raise PictureError(f"cell {name} in {gds} is empty")
    shown = {NUMBERS[layer] for layer, _, _ in PALETTE}
    indexes = [index for index in layout.layer_indexes() if (layout.get_info(index).layer, layout.get_info(index).datatype) in shown]
    if all(cell.begin_shapes_rec(index).at_end() for index in indexes):
        raise PictureError(f"cell {name} in {gds} has no shapes on the layers that the picture shows")
    return cell


def entry(name: str, colour: int, pattern: int) -> lay.LayerPropertiesNode:
    node = lay.LayerPropertiesNode()
    node.name = name
    node.source_layer, node.source_datatype = NUMBERS[name]
    node.source_cellview = 0
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    node.transparent = pattern != 0
    return node


def render(gds: Path, name: str, out: Path, width: int) -> tuple[int, int]:
    """Writes the picture and returns its width and height in pixels."""
    layout = load(gds)
    cell = picked(layout, name, gds)
    box = cell.dbbox()
    side = max(box.width(), box.height())
    frame = box.enlarged(MARGIN * side, MARGIN * side)
    height = max(1, min(round(width * frame.height() / frame.width()), round(width * TALLEST)))

    view = lay.LayoutView()
    for key, value in (("background-color", BACKGROUND), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(key, value)
    view.select_cell(cell.cell_index(), view.show_layout(layout, False))
    view.clear_layers()

    for layer in [*PALETTE, OUTLINE]:
        view.insert_layer(view.end_layers(), entry(*layer))
    view.max_hier()

    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), width, height, 1, 1, 1, frame, False)
    return width, height


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 benches/layout_picture.py", description=__doc__)
    parser.add_argument("gds", type=Path, help="layout file")
    parser.add_argument("cell", help="name of the cell to draw, with all its levels")
    parser.add_argument("out", type=Path, help="PNG file to write")
    parser.add_argument("--width", type=int, default=800, help="image width in pixels, from 100 to 4000")
    args = parser.parse_args(argv)
    if not 100 <= args.width <= 4000:
        parser.error(f"--width {args.width} is outside 100 to 4000 pixels")
    if args.out.suffix.lower() != ".png":
        parser.error(f"{args.out} must end in .png")
    try:
        width, height = render(args.gds, args.cell, args.out, args.width)
    except PictureError as error:
        print(f"layout_picture: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {args.cell} at {width} x {height} pixels, {args.out.stat().st_size / 1000:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
