"""Wires, cut arrays and via stacks on the SG13G2 metal stack."""

import math

from . import tech
from .canvas import Canvas, Pin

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


# LAYER ROLES
ACROSS = "Metal2"  # horizontal inside a block
ALONG = "Metal3"  # vertical inside a block
TRACK = 0.5  # pitch of the vertical tracks
TRACK_WIRE = 0.28  # leaves Mn.b between a wire and the via pad on the next track


def tracks(start: float, count: int) -> list[float]:
    """The first count track centres at or beyond start, on the track grid of the canvas."""
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise ValueError(f"tracks: count = {count!r}, a whole number from 1")
    first = math.ceil(round(start / TRACK, 6)) * TRACK
    return [round(first + index * TRACK, 6) for index in range(count)]


def lift(canvas: Canvas, pin: Pin, metal: str) -> tuple:
    """The vias from a pin's metal to another metal at the pin's centre; returns the centre."""
    x, y = (tech.snap(value) for value in pin.centre)
    if pin.layer not in STACK or metal not in STACK:
        raise ValueError(f"no via from {pin.layer} to {metal} for pin {pin.name}")
    if pin.layer != metal:
        low, high = sorted((pin.layer, metal), key=STACK.index)
        stack(canvas, x, y, low, high)
    return x, y


def stack(canvas: Canvas, x: float, y: float, bottom: str, top: str) -> None:
    """A via stack whose inner metals get pads of the Mn.d area, because no wire lands on them."""
    via(canvas, x, y, bottom, top)
    side = math.ceil(round(math.sqrt(tech.RULES["Mn.d"]) / tech.GRID, 6)) * tech.GRID
    for metal in STACK[STACK.index(bottom) + 1:STACK.index(top)]:
        canvas.box(metal, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def across(canvas: Canvas, pin: Pin, x: float) -> tuple:
    """A Metal2 wire from a pin's centre to x, as wide as the pin is tall; returns its far end."""
    start, y = lift(canvas, pin, ACROSS)
    height = tech.snap(pin.box[3] - pin.box[1])
    if tech.snap(x) != start:
        hwire(canvas, ACROSS, start, x, y, height if pin.layer == ACROSS else TRACK_WIRE)
    return tech.snap(x), y


def along(canvas: Canvas, pin: Pin, y: float) -> tuple:
    """A Metal3 wire from a pin's centre to y; returns its far end."""
    x, start = lift(canvas, pin, ALONG)
    if tech.snap(y) != start:
        vwire(canvas, ALONG, x, start, y, TRACK_WIRE)
    return x, tech.snap(y)


def corner(canvas: Canvas, pin: Pin, x: float, y: float) -> tuple:
    """Metal2 across from a pin to the track at x, then Metal3 along that track to y."""
    x, level = across(canvas, pin, x)
    via(canvas, x, level, ACROSS, ALONG)
    if tech.snap(y) != level:
        vwire(canvas, ALONG, x, level, y, TRACK_WIRE)
    return x, tech.snap(y)


def bus(canvas: Canvas, pins: list, y: float) -> tuple:
    """Joins pins of one net: Metal3 from each down or up to y and a Metal2 wire along y; returns its span."""
    if len(pins) < 2:
        raise ValueError(f"a bus joins two pins or more, got {len(pins)}")
    xs = []
    for pin in pins:
        x, level = along(canvas, pin, y)
        via(canvas, x, level, ACROSS, ALONG)
        xs.append(x)
    hwire(canvas, ACROSS, min(xs), max(xs), y, TRACK_WIRE)
    return min(xs), max(xs), tech.snap(y)
