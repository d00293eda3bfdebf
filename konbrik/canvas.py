import dataclasses

import klayout.db as db

from . import tech
from .kit import Kit


@dataclasses.dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    box: tuple  # x1, y1, x2, y2 in um


class Canvas:
    """Draws into a klayout cell in um, through an offset and an optional mirror about x = 0."""

    def __init__(self, cell: db.Cell, kit: Kit, trans: db.DCplxTrans | None = None):
        self.cell = cell
        self.layout = cell.layout()
        self.kit = kit
        self.trans = trans or db.DCplxTrans()
        self.pins: list[Pin] = []

    def moved(self, dx: float = 0.0, dy: float = 0.0, mirror: bool = False) -> "Canvas":
        step = db.DCplxTrans(1.0, 180.0 if mirror else 0.0, mirror, dx, dy) if mirror else db.DCplxTrans(dx, dy)
        child = Canvas(self.cell, self.kit, self.trans * step)
        child.pins = self.pins
        return child

    def layer(self, name: str, datatype: int | None = None) -> int:
        number, kind = tech.LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def box(self, layer: str, x1: float, y1: float, x2: float, y2: float) -> db.DBox:
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if shape.width() <= 0 or shape.height() <= 0:
            raise ValueError(f"empty {layer} box {shape}")
        self.cell.shapes(self.layer(layer)).insert(shape.transformed(self.trans))
        return shape

    def region(self, layer: str, region: db.Region) -> None:
        self.cell.shapes(self.layer(layer)).insert(region.transformed(self.trans.to_itrans(self.layout.dbu)))

    def device(self, kind: str, params: dict, x: float, y: float) -> db.Cell:
        variant = self.kit.device(self.layout, kind, params)
        self.cell.insert(db.DCellInstArray(variant.cell_index(), self.trans * db.DCplxTrans(x, y)))
        return variant

    def pin(self, name: str, layer: str, x1: float, y1: float, x2: float, y2: float) -> None:
        shape = db.DBox(x1, y1, x2, y2).transformed(self.trans)
        self.pins.append(Pin(name, layer, (shape.left, shape.bottom, shape.right, shape.top)))


def device_shapes(variant: db.Cell, layer: str, datatype: int | None = None) -> list[db.DBox]:
    """Merged boxes of one layer of a placed PCell variant, in um and in the variant's own frame."""
    layout = variant.layout()
    number, kind = tech.LAYERS[layer]
    index = layout.find_layer(number, kind if datatype is None else datatype)
    if index is None:
        return []
    region = db.Region(variant.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: (box.bottom, box.left))
