import dataclasses
import math

import klayout.db as db

from . import tech
from .kit import Kit
from .write.lef import pins_of


@dataclasses.dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    box: tuple  # x1, y1, x2, y2 in um

    @property
    def centre(self) -> tuple:
        x1, y1, x2, y2 = self.box
        return (x1 + x2) / 2, (y1 + y2) / 2


@dataclasses.dataclass(frozen=True, eq=False)
class Placed:
    """A child cell as placed on a canvas, with its outline and pins in the canvas's frame."""

    cell: object
    instance: db.Instance
    outline: db.DBox
    pins: tuple
    mirror: bool

    def pin(self, name: str) -> Pin:
        found = [pin for pin in self.pins if pin.name == name]
        if not found:
            known = " ".join(sorted({pin.name for pin in self.pins}))
            raise ValueError(f"{self.cell.name} has no pin {name!r} (pins: {known})")
        if len(found) > 1:
            raise ValueError(f"{self.cell.name} has {len(found)} shapes of pin {name}, so the pin name alone does not pick one")
        return found[0]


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

    def place(self, child, x: float, y: float, mirror: bool = False) -> Placed:
        """The child cell as an instance whose outline has its lower left corner at (x, y).

        A mirrored child is flipped about its own vertical axis within the same outline. The child is
        drawn on its first placement in the layout and reused after that, with its own pins and texts.
        """
        if not callable(getattr(child, "drawn_in", None)):
            raise TypeError(f"place takes a Konbrik cell, got {child!r}")
        for axis, value in (("x", x), ("y", y)):
            number = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
            if not number or abs(tech.snap(value) - value) > 1e-9:
                raise ValueError(f"place {child.name} at {axis} = {value!r}: a length in um on the {tech.GRID * 1000:g} nm grid")
        if not isinstance(mirror, bool):
            raise ValueError(f"place {child.name} with mirror = {mirror!r}: True or False")
        top = child.drawn_in(self.layout, self.kit)
        if top.cell_index() == self.cell.cell_index() or self.cell.cell_index() in top.called_cells():
            raise ValueError(f"{child.name} cannot be placed inside itself")

        outline = top.dbbox()
        x, y = tech.snap(x), tech.snap(y)
        if mirror:
            local = db.DCplxTrans(1.0, 180.0, True, x + outline.right, y - outline.bottom)
        else:
            local = db.DCplxTrans(x - outline.left, y - outline.bottom)
        instance = self.cell.insert(db.DCellInstArray(top.cell_index(), self.trans * local))
        pins = []
        for name, shapes in sorted(pins_of(top).items()):
            for metal, box in shapes:
                moved = box.transformed(local)
                pins.append(Pin(name, metal, (moved.left, moved.bottom, moved.right, moved.top)))
        return Placed(child, instance, outline.transformed(local), tuple(pins), mirror)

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
