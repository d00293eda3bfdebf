import dataclasses

from .. import route, tech
from ..canvas import Canvas
from ..cell import Cell, is_count, um
from ..kit import spice_line
from ..place import spread
from .finger import HEAD, finger, finger_pitch, riser
from .guard_ring import Ring, check_ring

KINDS = {"p": ("pmos", "n"), "n": ("nmos", "p")}  # PCell, guard-ring kind
GAP = 0.6  # device outline to the guard ring's diffusion
WIRE = 0.3
BUS_PITCH = 0.6
BRANCHES = 8
RATIO = 200
ROW = 512  # fingers in the row, dummies aside


@dataclasses.dataclass(frozen=True)
class MosMirror(Cell):
    """Current mirror of single-finger devices interdigitated about a common centroid, with dummies and a tap ring."""

    kind: str = "p"  # p: sg13_lv_pmos in an n-well ring, n: sg13_lv_nmos in a p+ ring
    w: float = 1.0  # finger width, um
    l: float = 1.0
    fingers: int = 2  # per unit of the ratio
    ratios: tuple = (1, 1)
    dummies: int = 1  # at each end
    ring: float = 0.5
    bus: float = BUS_PITCH  # pitch of the source and drain buses below the row, um

    @property
    def name(self) -> str:
        parts = [f"{self.kind}mos_mirror", *(str(ratio) for ratio in self.ratios)]
        for field, default in (("w", 1.0), ("l", 1.0)):
            if getattr(self, field) != default:
                parts.append(f"{field}{um(getattr(self, field))}")
        if self.fingers != 2:
            parts.append(f"f{self.fingers}")
        if self.dummies != 1:
            parts.append(f"d{self.dummies}")
        if self.ring != 0.5:
            parts.append(f"r{um(self.ring)}")
        if self.bus != BUS_PITCH:
            parts.append(f"b{um(self.bus)}")
        return "_".join(parts)

    @property
    def ports(self):
        return tuple(f"D{index + 1}" for index in range(len(self.ratios))) + ("G", "S", "B")

    @property
    def counts(self) -> list[int]:
        return [ratio * self.fingers for ratio in self.ratios]

    def check(self):
        check_finger(self)
        self.require_count("fingers", 1, 16, "from 1 to 16 per unit")
        self.require(isinstance(self.ratios, tuple) and 1 <= len(self.ratios) <= BRANCHES
                     and all(is_count(ratio) and 1 <= ratio <= RATIO for ratio in self.ratios),
                     "ratios", f"a tuple of 1 to {BRANCHES} whole numbers from 1 to {RATIO}")
        self.require(sum(count % 2 for count in self.counts) <= 1, "ratios", "at most one branch with an odd finger count, for a common centroid")
        self.require(sum(self.counts) <= ROW, "ratios", f"at most {ROW} fingers in the row with fingers = {self.fingers}")
        self.require(sum(self.counts) >= 2, "fingers", "at least two fingers in the row, because the gate strap joins two gates")
        self.require_count("dummies", 1, 4, "from 1 to 4 at each end")
        check_ring(self)
        self.require_length("bus", BUS_PITCH, 3.0, f"a bus pitch from {BUS_PITCH:g} to 3 um")

    def order(self) -> list:
        """Branch index of each finger from left to right, None for a dummy."""
        return row_order(self.counts, self.dummies)

    def netlist(self):
        devices = [(f"M{index + 1}", (f"D{index + 1}", "G", "S"), count) for index, count in enumerate(self.counts)]
        return row_netlist(self.kind, self.w, self.l, devices, self.dummies)

    def draw(self, canvas: Canvas) -> None:
        nets = [(f"D{index + 1}", "G", "S") for index in range(len(self.ratios))]
        draw_row(canvas, self.kind, self.w, self.l, self.order(), nets, self.dummies, self.ring, self.bus)


# ROW OF SINGLE FINGERS
def check_finger(cell: Cell) -> None:
    """Kind, width and length of a cell whose row holds single fingers of one kit MOS device."""
    cell.require(isinstance(cell.kind, str) and cell.kind in KINDS, "kind", "'p' or 'n'")
    contacts = ", or the PCell draws no contacts"
    cell.require_length("w", 0.15, 10.0, "finger width from 0.15 um (kit Wmin) to 10 um", why=contacts)
    cell.require_length("l", 0.13, 10.0, "length from 0.13 um (kit Lmin) to 10 um", why=contacts)


def row_order(counts: list[int], dummies: int) -> list:
    return [None] * dummies + spread(counts) + [None] * dummies


def row_netlist(kind: str, w: float, l: float, devices: list, dummies: int) -> list[str]:
    """One kit device line per (instance, (drain, gate, source), fingers), then the dummies on the bulk."""
    model, _ = KINDS[kind]
    base = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": 1}
    lines = [spice_line(name, model, [*nets, "B"], base | {"m": count}) for name, nets, count in devices]
    lines.append(spice_line("MDUMMY", model, ["B"] * 4, base | {"m": 2 * dummies}))
    return lines


def draw_row(canvas: Canvas, kind: str, w: float, l: float, order: list, nets: list, dummies: int, ring_width: float,
             bus: float = BUS_PITCH) -> None:
    """The fingers of order, each device's (drain, gate, source) of nets on buses, the dummies and the ring on B.

    A row with one gate net has a Metal1 strap over its gates. Otherwise each gate net has a
    Metal2 bus from the gate heads up, the first on the heads' own level.
    """
    model, ring_kind = KINDS[kind]
    pitch = finger_pitch(canvas, model, w, l)
    fingers = [finger(canvas, model, w, l, index * pitch, 0.0) for index in range(len(order))]
    left = min(item.outline.left for item in fingers)
    right = max(item.outline.right for item in fingers)
    top = max(item.outline.top for item in fingers)
    floor = min(item.activ.bottom for item in fingers)
    drains, gates, sources = (list(dict.fromkeys(net[role] for net in nets)) for role in range(3))

    # buses below the row: sources, then drains
    first = floor - 0.18 - BUS_PITCH
    levels = {net: tech.snap(first - index * bus) for index, net in enumerate(sources + drains)}
    bottom = min(levels.values()) - WIRE / 2
    active = [item for item, branch in zip(fingers, order) if branch is not None]
    gy = active[0].gate[1]
    above = {net: gy + index * BUS_PITCH for index, net in enumerate(gates)}
    if len(gates) > 1:
        top = max(top, max(above.values()) + WIRE / 2)
    ring = Ring(kind=ring_kind, ring=ring_width, net="B")
    x1, y1, x2, y2 = left - GAP, bottom - GAP, right + GAP, top + GAP
    ring.draw_around(canvas, x1, y1, x2, y2)
    outside = x2 + ring_width + 1.0
    pin = x2 + ring_width + 0.4

    stripes = [(stripe, net) for item, branch in zip(fingers, order) if branch is not None
               for stripe, net in ((item.left, nets[branch][2]), (item.right, nets[branch][0]))]
    for stripe, net in stripes:
        x = riser(canvas, stripe, levels[net], WIRE)
        route.via(canvas, x, levels[net], "Metal1", "Metal2")
    for net, level in levels.items():
        xs = [tech.snap(stripe.center().x) for stripe, owner in stripes if owner == net]
        route.hwire(canvas, "Metal2", min(xs), outside, level, WIRE)
        route.label(canvas, net, "Metal2", pin, level - WIRE / 2, outside, level + WIRE / 2)

    # gate buses
    if len(gates) == 1:
        route.hwire(canvas, "Metal1", active[0].gate[0], active[-1].gate[0], gy, 2 * HEAD)
        route.via(canvas, active[-1].gate[0], gy, "Metal1", "Metal2")
        route.hwire(canvas, "Metal2", active[-1].gate[0], outside, gy, WIRE)
        route.label(canvas, gates[0], "Metal2", pin, gy - WIRE / 2, outside, gy + WIRE / 2)
    else:
        heads = [(item.gate[0], nets[branch][1]) for item, branch in zip(fingers, order) if branch is not None]
        for x, net in heads:
            if above[net] != gy:
                route.vwire(canvas, "Metal1", x, gy, above[net], WIRE)
            route.via(canvas, x, above[net], "Metal1", "Metal2")
        for net, level in above.items():
            route.hwire(canvas, "Metal2", min(x for x, owner in heads if owner == net), outside, level, WIRE)
            route.label(canvas, net, "Metal2", pin, level - WIRE / 2, outside, level + WIRE / 2)

    # dummies tied to the ring
    # The gate tie is as tall as a gate head and spans whole heads, so that no Metal1
    # notch opens between a head and the outer stripe's riser at short lengths.
    ends = (fingers[:dummies], fingers[len(fingers) - dummies:])
    for group, outer in zip(ends, ("left", "right")):
        edge = getattr(group[0] if outer == "left" else group[-1], outer)
        stripes = [stripe for item in group for stripe in (item.left, item.right)]
        below = group[0].activ.bottom - 0.25
        xs = [riser(canvas, stripe, below, 0.16) for stripe in stripes]
        route.hwire(canvas, "Metal1", min(xs) - 0.08, max(xs) + 0.08, below, 0.26)
        heads = [item.gate[0] for item in group]
        xo = riser(canvas, edge, gy, 0.16)
        route.hwire(canvas, "Metal1", min(min(heads) - HEAD, xo - 0.08), max(max(heads) + HEAD, xo + 0.08), gy, 2 * HEAD)
        ring_edge = x1 if outer == "left" else x2
        route.hwire(canvas, "Metal1", xo, ring_edge + (ring_width / 2 if outer == "right" else -ring_width / 2), (group[0].activ.bottom + group[0].activ.top) / 2, 0.3)
