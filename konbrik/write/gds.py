"""GDS view: the top cell with its port labels."""

import weakref
from pathlib import Path

import klayout.db as db

from .. import tech
from ..canvas import Canvas
from .spice import same_name

# the cell object that drew each top cell of a layout, by name
_drawn: "weakref.WeakKeyDictionary[db.Layout, dict]" = weakref.WeakKeyDictionary()


def drawn(cell, layout: db.Layout) -> db.Cell | None:
    """The top cell that this cell drew in the layout before, or None if there is none of its name."""
    owner = _drawn.get(layout, {}).get(cell.name.lower())
    if owner is None:
        if layout.has_cell(cell.name):
            raise ValueError(f"the layout already has a cell {cell.name} that no Konbrik cell drew")
        return None
    same_name(owner, cell)
    return layout.cell(owner.name)


def draw_top(cell, layout: db.Layout, kit) -> db.Cell:
    if drawn(cell, layout) is not None:
        raise ValueError(f"the layout already has a cell {cell.name}")
    top = layout.create_cell(cell.name)
    _drawn.setdefault(layout, {})[cell.name.lower()] = cell
    canvas = Canvas(top, kit)
    cell.draw(canvas)
    corner = top.bbox().p1
    top.transform(db.Trans(-corner.x, -corner.y))
    shift = db.DVector(-corner.x * layout.dbu, -corner.y * layout.dbu)
    names = [pin.name for pin in canvas.pins]
    missing = [port for port in cell.ports if port not in names]
    extra = sorted(set(names) - set(cell.ports))
    if missing or extra:
        raise ValueError(f"{cell.name}: ports without a pin {missing}, pins without a port {extra}")
    for pin in canvas.pins:
        number = tech.LAYERS[pin.layer][0]
        box = db.DBox(*pin.box).moved(shift)
        top.shapes(layout.layer(number, tech.PIN_DATATYPE)).insert(box)
        text = db.DText(pin.name, db.DTrans(box.center().x, box.center().y))
        top.shapes(layout.layer(number, tech.TEXT_DATATYPE)).insert(text)
    boundary = top.dbbox()
    top.shapes(layout.layer(*tech.LAYERS["prBoundary"])).insert(boundary)
    return top


def write(cell, path: Path, kit) -> db.Layout:
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.technology_name = "sg13g2"
    top = draw_top(cell, layout, kit)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return layout
