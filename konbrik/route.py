"""Wires, cut arrays and via stacks on the SG13G2 metal stack."""

import math

from . import tech
from .canvas import Canvas

CUTS = {
    # cut: (size, space, enclosure by the layer below, enclosure by the layer above)
    "Cont": (tech.RULES["Cnt.a"], tech.RULES["Cnt.b"], tech.RULES["Cnt.c"], tech.RULES["M1.c1"]),
    "Via1": (tech.RULES["V1.a"], tech.RULES["V1.b"], tech.RULES["V1.c1"], tech.RULES["Mn.c1"]),
    "Via2": (tech.RULES["Vn.a"], tech.RULES["Vn.b"], tech.RULES["Vn.c1"], tech.RULES["Mn.c1"]),
    "Via3": (tech.RULES["Vn.a"], tech.RULES["Vn.b"], tech.RULES["Vn.c1"], tech.RULES["Mn.c1"]),
    "Via4": (tech.RULES["Vn.a"], tech.RULES["Vn.b"], tech.RULES["Vn.c1"], tech.RULES["Mn.c1"]),
}
STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


def positions(start: float, stop: float, size: float, pitch: float) -> list[float]:
    """Lower edges of cuts of one size at one pitch, centred in [start, stop] and on the grid."""
    count = int(math.floor((stop - start - size) / pitch + 1e-9)) + 1
    if count < 1:
        return []
    used = (count - 1) * pitch + size
    first = tech.snap(start + (stop - start - used) / 2)
    return [round(first + index * pitch, 6) for index in range(count)]


def cuts(canvas: Canvas, cut: str, x1: float, y1: float, x2: float, y2: float, limit: int | None = None) -> int:
    """Fill a box, already shrunk by its enclosures, with cuts; returns how many."""
    size, space, _, _ = CUTS[cut]
    xs = positions(x1, x2, size, size + space)
    ys = positions(y1, y2, size, size + space)
    if limit:
        xs = xs[:limit]
        ys = ys[:limit]
    if len(xs) > 3 and len(ys) > 3:
        ys = ys[::2]  # keeps the cut array at the single-row spacing in one direction
    for x in xs:
        for y in ys:
            canvas.box(cut, x, y, x + size, y + size)
    return len(xs) * len(ys)


def via(canvas: Canvas, x: float, y: float, bottom: str, top: str, width: float | None = None, height: float | None = None) -> None:
    """A stack of single-cut or arrayed vias centred on (x, y), with landing pads on every metal."""
    x, y = tech.snap(x), tech.snap(y)
    low, high = STACK.index(bottom), STACK.index(top)
    if high <= low:
        raise ValueError(f"no via from {bottom} to {top}")
    for index in range(low, high):
        cut = CUT_ABOVE[STACK[index]]
        size, space, _, _ = CUTS[cut]
        w = max(width or size, size)
        h = max(height or size, size)
        cuts(canvas, cut, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    for index in range(low, high + 1):
        pad(canvas, STACK[index], x, y, width, height)


def pad(canvas: Canvas, metal: str, x: float, y: float, width: float | None = None, height: float | None = None) -> None:
    size = tech.RULES["V1.a"]
    end = tech.RULES["Mn.c1"]
    w = tech.snap(max(width or size, size) + 2 * end)
    h = tech.snap(max(height or size, size) + 2 * end)
    canvas.box(metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def hwire(canvas: Canvas, metal: str, x1: float, x2: float, y: float, width: float) -> None:
    x1, x2, y = tech.snap(x1), tech.snap(x2), tech.snap(y)
    canvas.box(metal, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vwire(canvas: Canvas, metal: str, x: float, y1: float, y2: float, width: float) -> None:
    x, y1, y2 = tech.snap(x), tech.snap(y1), tech.snap(y2)
    canvas.box(metal, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def label(canvas: Canvas, name: str, metal: str, x1: float, y1: float, x2: float, y2: float) -> None:
    """A port: pin shape and text on the metal, recorded for the top cell and the LEF."""
    x1, y1, x2, y2 = (tech.snap(value) for value in (x1, y1, x2, y2))
    canvas.pin(name, metal, x1, y1, x2, y2)
