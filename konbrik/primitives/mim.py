import dataclasses

from .. import route, tech
from ..canvas import Canvas, device_shapes
from ..cell import Cell, um
from ..kit import spice_line

MARGIN = 0.6  # Metal5 beyond the MIM, as the PCell draws it
SIDE = (1.15, 60.0)  # um; 1.15 is the first 10 nm step whose square meets MIM.f
GAP = 0.6  # bottom plate to the top plate's Metal5 island
ISLAND = 0.32  # half side of the Metal5 under the top plate's TopVia1
STEP = 1.0  # TopVia1 to the via stack beside it, so that no Via4 stands under a TopVia1
PIN = 0.6
WIRE = 0.3


@dataclasses.dataclass(frozen=True)
class Mim(Cell):
    """A single cap_cmim with both plates brought down to Metal2 pins at its right edge."""

    w: float = 5.0  # MIM width, um
    l: float = 5.0  # MIM length, um

    ports = ("T", "B")  # top plate (TopMetal1), bottom plate (Metal5)

    @property
    def name(self) -> str:
        return f"mim_w{um(self.w)}_l{um(self.l)}"

    @property
    def farads(self) -> float:
        """Capacitance by the kit's 1.5 fF/um2 and 0.04 fF/um of edge."""
        return (1.5 * self.w * self.l + 0.04 * 2 * (self.w + self.l)) * 1e-15

    def check(self):
        low, high = SIDE
        for field in ("w", "l"):
            self.require_length(field, low, high, f"from {low:g} to {high:g} um, MIM.f needs 1.3 um2 and a square of {low:g} um meets it")

    def params(self) -> dict:
        return {"w": f"{self.w:g}u", "l": f"{self.l:g}u"}

    def netlist(self):
        return [spice_line("C1", "cmim", ["T", "B"], self.params())]

    def draw(self, canvas: Canvas) -> None:
        variant = canvas.device("cmim", self.params(), MARGIN, MARGIN)
        plate = device_shapes(variant, "TopMetal1")[0].moved(MARGIN, MARGIN)
        plate_right = self.w + 2 * MARGIN
        centre = tech.snap(MARGIN + self.l / 2)

        # top plate: TopMetal1 strap over a TopVia1 beside the bottom plate, then down to Metal2
        strap = tech.RULES["TM1.a"]
        xi = tech.snap(plate_right + GAP + ISLAND)
        via_half = tech.RULES["TV1.a"] / 2
        right_strap = tech.snap(xi + via_half + tech.RULES["TV1.d"])
        # one rectangle over the PCell's plate, at least TM1.a on each side, so that no narrow step is left
        middle = MARGIN + self.w / 2
        canvas.box("TopMetal1", min(plate.left, tech.snap(middle - strap / 2)), min(plate.bottom, centre - strap / 2),
                   right_strap, max(plate.top, centre + strap / 2))
        canvas.box("TopVia1", xi - via_half, centre - via_half, xi + via_half, centre + via_half)
        xs = tech.snap(xi + STEP)
        level_top = centre
        canvas.box("Metal5", xi - ISLAND, centre - ISLAND, xs + ISLAND, centre + ISLAND)
        route.stack(canvas, xs, level_top, "Metal2", "Metal5")

        # bottom plate: a via stack in the plate's right margin
        xb = tech.snap(plate_right - MARGIN / 2)
        level_bottom = tech.snap(MARGIN / 2)
        route.stack(canvas, xb, level_bottom, "Metal2", "Metal5")

        # pins at the right edge
        right = tech.snap(max(right_strap, xs + ISLAND) + 0.6 + PIN)
        route.hwire(canvas, "Metal2", xs, right, level_top, WIRE)
        route.hwire(canvas, "Metal2", xb, right, level_bottom, WIRE)
        route.label(canvas, "T", "Metal2", right - PIN, level_top - WIRE / 2, right, level_top + WIRE / 2)
        route.label(canvas, "B", "Metal2", right - PIN, level_bottom - WIRE / 2, right, level_bottom + WIRE / 2)
