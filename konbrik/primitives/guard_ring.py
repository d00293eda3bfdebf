import dataclasses
import re

from .. import route, tech
from ..canvas import Canvas, device_shapes
from ..cell import Cell, is_number, um
from ..kit import spice_line
from .finger import finger, riser

KINDS = ("p", "n")
CONTENTS = {"p": "npn13G2", "n": "pmos"}  # the kit device that a ring test structure encloses
GAP = 0.5
WIRE = 0.3
RING = (0.3, 2.0)  # um, one contact row (Cnt.a + 2 Cnt.c) up to 2 um
IMPLANT = 0.1  # pSD beyond a p+ ring on every side, into the box as well
NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


def check_ring(cell: Cell) -> None:
    """The ring width of any cell that draws a Ring, reported under the cell's own field."""
    low, high = RING
    cell.require_length("ring", low, high, f"a tap ring from Cnt.a + 2 Cnt.c = {low:g} um to {high:g} um", step=tech.GRID)


@dataclasses.dataclass(frozen=True)
class Ring:
    """A closed tap ring that a cell draws around a box: p+ on the substrate or n+ in an n-well."""

    kind: str = "p"
    ring: float = 0.5  # ring width, um
    net: str = "VSS"

    def __post_init__(self):
        low, high = RING
        if not (isinstance(self.kind, str) and self.kind in KINDS):
            raise ValueError(f"Ring.kind = {self.kind!r}: 'p' (substrate ring) or 'n' (n-well ring)")
        if not (is_number(self.ring) and low - 1e-9 <= self.ring <= high + 1e-9):
            raise ValueError(f"Ring.ring = {self.ring!r}: a length from {low:g} um to {high:g} um")
        if not (isinstance(self.net, str) and NET.fullmatch(self.net)):
            raise ValueError(f"Ring.net = {self.net!r}: a plain net name")

    @property
    def implant(self) -> float:
        return IMPLANT if self.kind == "p" else 0.0

    @property
    def well(self) -> float:
        return tech.RULES["NW.e"] if self.kind == "n" else 0.0

    @property
    def outer(self) -> float:
        """How far the drawn ring reaches beyond the enclosed box on every side."""
        return self.ring + max(self.implant, self.well)

    def check_box(self, x1: float, y1: float, x2: float, y2: float) -> None:
        """Raises a ValueError that names the rule when the ring cannot be drawn clean around this box."""
        if not all(is_number(value) for value in (x1, y1, x2, y2)):
            raise ValueError(f"Ring box {(x1, y1, x2, y2)!r}: four coordinates in um")
        width, height = x2 - x1, y2 - y1
        side = 2 * tech.contact_pitch()
        if min(width, height) < side - 1e-9:
            raise ValueError(f"Ring box of {width:.3f} by {height:.3f} um: at least two contact pitches "
                             f"(Cnt.a + Cnt.b, {side:.2f} um) on a side")

        # The pSD grows into the box as well, so the hole that pSD.l bounds is smaller than the box.
        if self.kind == "p":
            hole = (width - 2 * IMPLANT) * (height - 2 * IMPLANT)
            least = tech.RULES["pSD.l"]
            if hole < least - 1e-9:
                raise ValueError(f"Ring box of {width:.3f} by {height:.3f} um: its pSD hole of {hole:.4f} um2 "
                                 f"is under pSD.l, the least pSD enclosed area of {least:g} um2")

    def draw_around(self, canvas: Canvas, x1: float, y1: float, x2: float, y2: float) -> None:
        """The ring on the box (x1, y1, x2, y2) and its label, with the tap diffusion just outside the box."""
        self.check_box(x1, y1, x2, y2)
        w = self.ring
        ox1, oy1, ox2, oy2 = x1 - w, y1 - w, x2 + w, y2 + w
        sides = [(ox1, oy1, ox2, y1), (ox1, y2, ox2, oy2), (ox1, y1, x1, y2), (x2, y1, ox2, y2)]
        for side in sides:
            canvas.box("Activ", *side)
            canvas.box("Metal1", *side)
        if self.kind == "p":
            grow = self.implant
            for sx1, sy1, sx2, sy2 in sides:
                canvas.box("pSD", sx1 - grow, sy1 - grow, sx2 + grow, sy2 + grow)
        else:
            grow = self.well
            canvas.box("NWell", ox1 - grow, oy1 - grow, ox2 + grow, oy2 + grow)

        # Contacts sit on the centre line rounded down to the grid, because a ring width
        # that is an odd multiple of 5 nm puts the exact centre line between grid points.
        size = tech.RULES["Cnt.a"]
        pitch = tech.contact_pitch()
        half = size / 2
        left, bottom = tech.snap_down(ox1 + w / 2), tech.snap_down(oy1 + w / 2)
        right, top = tech.snap_down(ox2 - w / 2), tech.snap_down(oy2 - w / 2)
        for y in (bottom, top):
            for x in route.positions(left - half, right + half, size, pitch):
                canvas.box("Cont", x, y - half, x + size, y + half)
        for x in (left, right):
            for y in route.positions(bottom - half + pitch, top + half - pitch, size, pitch):
                canvas.box("Cont", x - half, y, x + half, y + size)

        label = min(1.0, (x2 - x1) / 2)
        route.label(canvas, self.net, "Metal1", ox1 + w, oy1, ox1 + w + label, y1)


@dataclasses.dataclass(frozen=True)
class GuardRing(Cell):
    """A test structure: a closed tap ring around one kit device, p+ around an npn13G2 or n+ in an n-well around a PMOS."""

    width: float | None = None  # the enclosed device sets the box
    height: float | None = None
    kind: str = "p"
    ring: float = 0.5  # ring width
    net: str = "VSS"
    content: bool = True  # encloses one kit device

    @property
    def ports(self):
        return ("C", "B", "E", self.net) if self.kind == "p" else ("D", "G", "S", self.net)

    @property
    def name(self) -> str:
        parts = [f"guard_ring_{self.kind}", CONTENTS[self.kind].lower()]
        if self.ring != 0.5:
            parts.append(f"r{um(self.ring)}")
        if self.net != "VSS":
            parts.append(f"net{self.net.lower()}")
        return "_".join(parts)

    @property
    def tap(self) -> Ring:
        return Ring(kind=self.kind, ring=self.ring, net=self.net)

    def check(self):
        self.require(isinstance(self.kind, str) and self.kind in KINDS, "kind", "'p' (substrate ring) or 'n' (n-well ring)")
        self.require(self.content is True, "content",
                     "True, because a ring around an empty box holds no device and cannot be compared in LVS")
        check_ring(self)
        for field in ("width", "height"):
            self.require(getattr(self, field) is None, field, "left unset, because the enclosed device sets the box")
        self.require(isinstance(self.net, str) and NET.fullmatch(self.net) is not None, "net", "a plain net name")
        self.require(self.net.lower() not in (port.lower() for port in self.ports[:-1]), "net", "distinct from the enclosed device's terminals")

    def netlist(self):
        if self.kind == "p":
            return [spice_line("Q1", "npn13G2", ["C", "B", "E", self.net], {"Nx": 1})]
        return [spice_line("M1", "pmos", ["D", "G", "S", self.net], {"w": "1u", "l": "1u", "ng": 1})]

    def draw(self, canvas: Canvas) -> None:
        if self.kind == "p":
            self._draw_npn(canvas)
        else:
            self._draw_pmos(canvas)

    def _draw_npn(self, canvas: Canvas) -> None:
        variant = canvas.device("npn13G2", {"Nx": 1}, 0.0, 0.0)
        outline = device_shapes(variant, "pSD")[0]
        collector, base = sorted(device_shapes(variant, "Metal1", tech.PIN_DATATYPE), key=lambda box: -box.bottom)[:2]
        emitter = device_shapes(variant, "Metal2", tech.PIN_DATATYPE)[0]
        x1, y1, x2, y2 = outline.left - GAP, outline.bottom - GAP, outline.right + GAP, outline.top + GAP
        self.tap.draw_around(canvas, x1, y1, x2, y2)
        x = tech.snap(collector.center().x)
        for port, y, end in (("C", collector.center().y, y2 + self.ring + 1.0), ("B", base.center().y, y1 - self.ring - 1.0)):
            route.via(canvas, x, y, "Metal1", "Metal2")
            route.vwire(canvas, "Metal2", x, y, end, WIRE)
            route.label(canvas, port, "Metal2", x - WIRE / 2, min(end, end - 0.6 * (1 if end > y else -1)), x + WIRE / 2, max(end, end - 0.6 * (1 if end > y else -1)))
        ye = tech.snap(emitter.center().y)
        route.via(canvas, x, ye, "Metal2", "Metal3")
        route.hwire(canvas, "Metal3", x, x2 + self.ring + 1.0, ye, WIRE)
        route.label(canvas, "E", "Metal3", x2 + self.ring + 0.4, ye - WIRE / 2, x2 + self.ring + 1.0, ye + WIRE / 2)

    def _draw_pmos(self, canvas: Canvas) -> None:
        device = finger(canvas, "pmos", 1.0, 1.0, 0.0, 0.0)
        level = device.activ.bottom - 0.6
        x1, y1 = device.outline.left - GAP, level - WIRE / 2 - GAP
        x2, y2 = device.outline.right + GAP, device.outline.top + GAP
        self.tap.draw_around(canvas, x1, y1, x2, y2)
        for port, stripe in (("S", device.left), ("D", device.right)):
            x = riser(canvas, stripe, level, WIRE)
            route.via(canvas, x, level, "Metal1", "Metal2")
            route.vwire(canvas, "Metal2", x, level, y1 - self.ring - 1.0, WIRE)
            route.label(canvas, port, "Metal2", x - WIRE / 2, y1 - self.ring - 1.0, x + WIRE / 2, y1 - self.ring - 0.4)
        gx, gy = device.gate
        route.via(canvas, gx, gy, "Metal1", "Metal2")
        route.vwire(canvas, "Metal2", gx, gy, y2 + self.ring + 1.0, WIRE)
        route.label(canvas, "G", "Metal2", gx - WIRE / 2, y2 + self.ring + 0.4, gx + WIRE / 2, y2 + self.ring + 1.0)
