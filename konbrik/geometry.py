"""Geometry queries on drawn layouts."""

from pathlib import Path

import klayout.db as db

from . import tech


def layer_region(cell: db.Cell, name: str, datatype: int | None = None) -> db.Region:
    layout = cell.layout()
    number, kind = tech.LAYERS[name]
    index = layout.find_layer(number, kind if datatype is None else datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def closed_loops(region: db.Region) -> list[db.Polygon]:
    """The merged polygons of a region that enclose a hole, that is closed rings."""
    return [polygon for polygon in region.merged().each() if polygon.holes() > 0]


def labels(cell: db.Cell) -> dict:
    """{text: metal} of the port labels in the top cell."""
    layout = cell.layout()
    found = {}
    for metal in tech.METALS:
        index = layout.find_layer(tech.LAYERS[metal][0], tech.TEXT_DATATYPE)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = metal
    return found


def read_layout(path) -> db.Layout:
    """The layout of a GDS file; a missing file raises FileNotFoundError and an unreadable one ValueError."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: cannot read the layout ({error})") from error
    return layout
