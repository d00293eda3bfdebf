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
        return "_".join(parts)

    @property
    def ports(self):
        return tuple(f"D{index + 1}" for index in range(len(self.ratios))) + ("G", "S", "B")

    @property
    def counts(self) -> list[int]:
        return [ratio * self.fingers for ratio in self.ratios]

    def check(self):
        self.require(isinstance(self.kind, str) and self.kind in KINDS, "kind", "'p' or 'n'")
        contacts = ", or the PCell draws no contacts"
        self.require_length("w", 0.15, 10.0, "finger width from 0.15 um (kit Wmin) to 10 um", why=contacts)
        self.require_length("l", 0.13, 10.0, "length from 0.13 um (kit Lmin) to 10 um", why=contacts)
        self.require_count("fingers", 1, 16, "from 1 to 16 per unit")
        self.require(isinstance(self.ratios, tuple) and 1 <= len(self.ratios) <= BRANCHES
                     and all(is_count(ratio) and 1 <= ratio <= RATIO for ratio in self.ratios),
                     "ratios", f"a tuple of 1 to {BRANCHES} whole numbers from 1 to {RATIO}")
        self.require(sum(count % 2 for count in self.counts) <= 1, "ratios", "at most one branch with an odd finger count, for a common centroid")
        self.require(sum(self.counts) <= ROW, "ratios", f"at most {ROW} fingers in the row with fingers = {self.fingers}")
        self.require(sum(self.counts) >= 2, "fingers", "at least two fingers in the row, because the gate strap joins two gates")
        self.require_count("dummies", 1, 4, "from 1 to 4 at each end")
        check_ring(self)

    def order(self) -> list:
        """Branch index of each finger from left to right, None for a dummy."""
        return [None] * self.dummies + spread(self.counts) + [None] * self.dummies

    def netlist(self):
        model, _ = KINDS[self.kind]
        base = {"w": f"{self.w:g}u", "l": f"{self.l:g}u", "ng": 1}
        lines = [spice_line(f"M{index + 1}", model, [f"D{index + 1}", "G", "S", "B"], base | {"m": count})
                 for index, count in enumerate(self.counts)]
        lines.append(spice_line("MDUMMY", model, ["B"] * 4, base | {"m": 2 * self.dummies}))
        return lines

    def draw(self, canvas: Canvas) -> None:
        model, ring_kind = KINDS[self.kind]
        pitch = finger_pitch(canvas, model, self.w, self.l)
        order = self.order()
        fingers = [finger(canvas, model, self.w, self.l, index * pitch, 0.0) for index in range(len(order))]
        left = min(item.outline.left for item in fingers)
        right = max(item.outline.right for item in fingers)
        top = max(item.outline.top for item in fingers)
        floor = min(item.activ.bottom for item in fingers)

        # buses below the row: S, then one drain bus per branch
        first = floor - 0.18 - BUS_PITCH
        levels = {"S": first} | {f"D{index + 1}": first - (index + 1) * BUS_PITCH for index in range(len(self.ratios))}
        bottom = min(levels.values()) - WIRE / 2
        ring = Ring(kind=ring_kind, ring=self.ring, net="B")
        x1, y1, x2, y2 = left - GAP, bottom - GAP, right + GAP, top + GAP
        ring.draw_around(canvas, x1, y1, x2, y2)
        outside = x2 + self.ring + 1.0
        pin = x2 + self.ring + 0.4

        active = [item for item, branch in zip(fingers, order) if branch is not None]
        for item, branch in zip(fingers, order):
            if branch is None:
                continue
            for stripe, net in ((item.left, "S"), (item.right, f"D{branch + 1}")):
                x = riser(canvas, stripe, levels[net], WIRE)
                route.via(canvas, x, levels[net], "Metal1", "Metal2")
        for net, level in levels.items():
            xs = [tech.snap((item.left if net == "S" else item.right).center().x) for item, branch in zip(fingers, order)
                  if branch is not None and (net == "S" or net == f"D{branch + 1}")]
            route.hwire(canvas, "Metal2", min(xs), outside, level, WIRE)
            route.label(canvas, net, "Metal2", pin, level - WIRE / 2, outside, level + WIRE / 2)

        # gate bus
        gy = active[0].gate[1]
        route.hwire(canvas, "Metal1", active[0].gate[0], active[-1].gate[0], gy, 2 * HEAD)
        route.via(canvas, active[-1].gate[0], gy, "Metal1", "Metal2")
        route.hwire(canvas, "Metal2", active[-1].gate[0], outside, gy, WIRE)
        route.label(canvas, "G", "Metal2", pin, gy - WIRE / 2, outside, gy + WIRE / 2)

        # dummies tied to the ring
        # The gate tie is as tall as a gate head and spans whole heads, so that no Metal1
        # notch opens between a head and the outer stripe's riser at short lengths.
        ends = (fingers[:self.dummies], fingers[len(fingers) - self.dummies:])
        for group, outer in zip(ends, ("left", "right")):
            edge = getattr(group[0] if outer == "left" else group[-1], outer)
            stripes = [stripe for item in group for stripe in (item.left, item.right)]
            below = group[0].activ.bottom - 0.25
            xs = [riser(canvas, stripe, below, 0.16) for stripe in stripes]
            route.hwire(canvas, "Metal1", min(xs) - 0.08, max(xs) + 0.08, below, 0.26)
            gates = [item.gate[0] for item in group]
            xo = riser(canvas, edge, gy, 0.16)
            route.hwire(canvas, "Metal1", min(min(gates) - HEAD, xo - 0.08), max(max(gates) + HEAD, xo + 0.08), gy, 2 * HEAD)
            ring_edge = x1 if outer == "left" else x2
            route.hwire(canvas, "Metal1", xo, ring_edge + (self.ring / 2 if outer == "right" else -self.ring / 2), (group[0].activ.bottom + group[0].activ.top) / 2, 0.3)
