import dataclasses

from .. import route, tech
from ..canvas import Canvas, device_shapes
from ..cell import Cell, um
from ..kit import spice_line
from .guard_ring import Ring, check_ring

EMITTERS = (1, 10)  # kit range of Nx for npn13G2
PER_SIDE = 16
WIRE = 0.3
GAP = 0.5  # device p+ outline to the guard ring's diffusion
APART = 2.0  # um between the A and B buses of the bases and of the collectors


@dataclasses.dataclass(frozen=True)
class HbtPair(Cell):
    """npn13G2 pair in ABBA order with dummies at both ends inside a p+ guard ring."""

    emitters: int = 1  # Nx of each device
    per_side: int = 2  # devices of each side, in ABBA groups
    dummies: int = 1  # at each end
    ring: float = 0.5

    ports = ("CA", "CB", "BA", "BB", "E", "VSS")

    @property
    def name(self) -> str:
        parts = [f"hbt_pair_nx{self.emitters}"]
        if self.per_side != 2:
            parts.append(f"s{self.per_side}")
        if self.dummies != 1:
            parts.append(f"d{self.dummies}")
        if self.ring != 0.5:
            parts.append(f"r{um(self.ring)}")
        return "_".join(parts)

    def check(self):
        low, high = EMITTERS
        self.require_count("emitters", low, high, f"the kit's npn13G2 takes Nx from {low} to {high}")
        self.require_count("per_side", 2, PER_SIDE, f"an even count from 2 to {PER_SIDE}, for ABBA order")
        self.require(self.per_side % 2 == 0, "per_side", f"an even count from 2 to {PER_SIDE}, for ABBA order")
        self.require_count("dummies", 1, 2, "1 or 2 at each end")
        check_ring(self)

    def order(self) -> list[str]:
        """Device sides from left to right: D for a dummy, A and B for the pair."""
        middle = "ABBA" * (self.per_side // 2)
        return ["D"] * self.dummies + list(middle) + ["D"] * self.dummies

    def netlist(self):
        nets = {"A": ("CA", "BA", "E", "VSS"), "B": ("CB", "BB", "E", "VSS"), "D": ("VSS",) * 4}
        params = {"Nx": self.emitters}
        return [spice_line(f"Q{index}_{side}", "npn13G2", list(nets[side]), params) for index, side in enumerate(self.order())]

    def draw(self, canvas: Canvas) -> None:
        params = {"Nx": self.emitters}
        variant = canvas.kit.device(canvas.layout, "npn13G2", params)
        outline = device_shapes(variant, "pSD")[0]
        collector, base = sorted(device_shapes(variant, "Metal1", tech.PIN_DATATYPE), key=lambda box: -box.bottom)[:2]
        emitter = device_shapes(variant, "Metal2", tech.PIN_DATATYPE)[0]
        pitch = outline.width()

        order = self.order()
        centres = {}
        for index, side in enumerate(order):
            x = tech.snap(index * pitch - outline.left)
            canvas.device("npn13G2", params, x, 0.0)
            centres.setdefault(side, []).append(tech.snap(x + emitter.center().x))

        # guard ring
        ring = Ring(kind="p", ring=self.ring, net="VSS")
        x1 = -GAP
        x2 = len(order) * pitch + GAP
        y1 = outline.bottom - GAP
        y2 = outline.top + GAP
        ring.draw_around(canvas, x1, y1, x2, y2)
        ring_top = y2 + self.ring
        ring_bottom = y1 - self.ring

        # collector and base tracks
        yc = tech.snap(collector.center().y)
        yb = tech.snap(base.center().y)
        # The A and B buses run the pair's length, and at the 0.6 um track pitch the bases (the summing
        # nodes) coupled 6.6 fF to each other in hbt_pair_nx4; 2 um apart they couple about 1 fF.
        track = 0.6
        levels = {"CB": ring_top + track, "CA": ring_top + track + APART, "BB": ring_bottom - track, "BA": ring_bottom - track - APART}
        for side in "AB":
            for port, y_device in ((f"C{side}", yc), (f"B{side}", yb)):
                level = levels[port]
                for x in centres[side]:
                    route.via(canvas, x, y_device, "Metal1", "Metal2")
                    route.vwire(canvas, "Metal2", x, y_device, level, WIRE)
                    route.via(canvas, x, level, "Metal2", "Metal3")
                route.hwire(canvas, "Metal3", min(centres[side]), x2 + self.ring + 1.0, level, WIRE)
                route.label(canvas, port, "Metal3", x2 + self.ring + 0.4, level - WIRE / 2, x2 + self.ring + 1.0, level + WIRE / 2)

        # emitter strap
        ye = tech.snap(emitter.center().y)
        active = sorted(centres["A"] + centres["B"])
        route.hwire(canvas, "Metal2", active[0], active[-1], ye, 0.4)
        route.via(canvas, active[-1], ye, "Metal2", "Metal3")
        route.hwire(canvas, "Metal3", active[-1], x2 + self.ring + 1.0, ye, WIRE)
        route.label(canvas, "E", "Metal3", x2 + self.ring + 0.4, ye - WIRE / 2, x2 + self.ring + 1.0, ye + WIRE / 2)

        # dummies tied to the ring
        for x in centres["D"]:
            route.via(canvas, x, yc, "Metal1", "Metal2")
            route.via(canvas, x, yb, "Metal1", "Metal2")
            route.vwire(canvas, "Metal2", x, yc, y1 - self.ring / 2, WIRE)
            route.via(canvas, x, y1 - self.ring / 2, "Metal1", "Metal2")
