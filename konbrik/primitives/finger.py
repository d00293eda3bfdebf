import dataclasses

import klayout.db as db

from .. import route, tech
from ..canvas import Canvas, device_shapes

SPACE = 0.36  # Activ to Activ, so that the pSD of neighbours abuts
HEAD = 0.155  # half the Metal1 square on a gate contact; a lone head must meet M1.d


@dataclasses.dataclass(frozen=True)
class Finger:
    activ: object  # DBox, all in canvas um
    left: object  # Metal1 stripe on the left diffusion
    right: object
    gate: tuple  # centre of the gate contact
    outline: object


def params(w: float, l: float) -> dict:
    return {"w": f"{w:g}u", "l": f"{l:g}u", "ng": 1}


def finger(canvas: Canvas, kind: str, w: float, l: float, x: float, y: float) -> Finger:
    """One gate finger of the kit's MOS PCell with a contacted poly head above the channel."""
    variant = canvas.device(kind, params(w, l), x, y)
    activ = device_shapes(variant, "Activ")[0].moved(x, y)
    left, right = sorted((box.moved(x, y) for box in device_shapes(variant, "Metal1")), key=lambda box: box.left)
    poly = device_shapes(variant, "GatPoly")[0].moved(x, y)
    outline = variant.dbbox().moved(x, y)

    size = tech.RULES["Cnt.a"]
    enclosure = tech.RULES["Cnt.d"]
    gx = tech.snap(poly.center().x)
    bottom = tech.snap(activ.top + 0.27)  # keeps the head clear of the drain and source stripes at short lengths
    head = size / 2 + enclosure
    canvas.box("GatPoly", poly.left, poly.top - 0.01, poly.right, bottom)
    canvas.box("GatPoly", gx - head, bottom - enclosure, gx + head, bottom + size + enclosure)
    canvas.box("Cont", gx - size / 2, bottom, gx + size / 2, bottom + size)
    gy = bottom + size / 2
    canvas.box("Metal1", gx - HEAD, gy - HEAD, gx + HEAD, gy + HEAD)
    top = max(outline.top, gy + HEAD)
    outline = outline + db.DBox(outline.left, outline.bottom, outline.right, top)
    return Finger(activ, left, right, (gx, gy), outline)


def riser(canvas: Canvas, stripe, level: float, width: float) -> float:
    """A Metal1 wire from the end of a diffusion stripe to a level above or below it; returns its x.

    It starts at the stripe's own end, not at the Activ edge, because under 0.3 um
    the PCell draws Activ 0.3 um tall and its stripes 5 to 20 nm short of it.
    """
    x = tech.snap(stripe.center().x)
    start = stripe.top if level > stripe.top else stripe.bottom
    route.vwire(canvas, "Metal1", x, start, level, width)
    return x


def finger_width(canvas: Canvas, kind: str, w: float, l: float) -> float:
    """Width of the finger's Activ."""
    variant = canvas.kit.device(canvas.layout, kind, params(w, l))
    return device_shapes(variant, "Activ")[0].width()


def finger_pitch(canvas: Canvas, kind: str, w: float, l: float) -> float:
    return tech.snap(finger_width(canvas, kind, w, l) + SPACE)
