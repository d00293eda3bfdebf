import dataclasses
import re

from .. import route, tech
from ..canvas import Canvas, device_shapes
from ..cell import Cell, decimal, is_count, um
from ..kit import spice_line
from ..place import spread
from .guard_ring import Ring, check_ring

SIZES = {"w": (0.5, 5.0, "from 0.5 um (Rppd.a) to 5 um"), "l": (0.5, 50.0, "from 0.5 um (the kit's rppd minL) to 50 um")}
CONNECTIONS = {"series": "s", "parallel": "p"}
# Group and net names are letters only, so that the cell's name reads back: a digit
# would merge into the unit count that follows a group's name.
LETTERS = re.compile(r"[A-Za-z]+")
GROUPS = 8
UNITS = 200  # of a group
ROW = 512  # units in the row, dummies aside
WIRE = 0.3
TRACK_PITCH = 0.6
GAP = 0.5  # unit outline to the guard ring's diffusion


def levels(intervals: list[tuple]) -> list[int]:
    """Track level of each (x1, x2) interval, lowest free level first, so that no two on a level overlap."""
    ends: list[float] = []
    found = [0] * len(intervals)
    for index in sorted(range(len(intervals)), key=lambda item: intervals[item][0]):
        x1, x2 = intervals[index]
        level = next((level for level, end in enumerate(ends) if end < x1), len(ends))
        if level == len(ends):
            ends.append(x2)
        else:
            ends[level] = x2
        found[index] = level
    return found


@dataclasses.dataclass(frozen=True)
class Unit:
    x: float  # poly body left edge, in canvas um
    bottom: object  # Metal1 heads, DBox in canvas um
    top: object
    outline: object


@dataclasses.dataclass(frozen=True)
class RppdArray(Cell):
    """Equal rppd units in one row with dummies, strapped into series or parallel groups about a common centroid."""

    w: float = 0.5  # unit width, um
    l: float = 2.0  # unit length, um
    groups: tuple = (("RA", 4, "series"), ("RB", 4, "series"))  # name, units, connection
    dummies: int = 1  # at each end
    net: str = "VSS"  # guard ring and bulk
    ring: float = 0.5

    @property
    def name(self) -> str:
        parts = [f"rppd_array_w{um(self.w)}_l{um(self.l)}"]
        parts += [f"{name.lower()}{count}{CONNECTIONS[kind]}" for name, count, kind in self.groups]
        if self.dummies != 1:
            parts.append(f"d{self.dummies}")
        if self.ring != 0.5:
            parts.append(f"ring{um(self.ring)}")
        if self.net != "VSS":
            parts.append(f"net{self.net.lower()}")
        return "_".join(parts)

    @property
    def ports(self):
        return tuple(f"{name}{end}" for name, _, _ in self.groups for end in "AB") + (self.net,)

    @property
    def counts(self) -> list[int]:
        return [count for _, count, _ in self.groups]

    @property
    def params(self) -> dict:
        return {"w": f"{decimal(self.w)}u", "l": f"{decimal(self.l)}u", "b": 0}

    def check(self):
        for field, (low, high, rule) in SIZES.items():
            self.require_length(field, low, high, rule)

        self.require(isinstance(self.groups, tuple) and 1 <= len(self.groups) <= GROUPS, "groups", f"a tuple of 1 to {GROUPS} (name, units, connection)")
        self.require(all(isinstance(group, tuple) and len(group) == 3 for group in self.groups), "groups", "each entry a (name, units, connection) tuple")
        names = [name for name, _, _ in self.groups]
        self.require(all(isinstance(name, str) and LETTERS.fullmatch(name) for name in names), "groups", "group names of letters only")
        self.require(len({name.lower() for name in names}) == len(names), "groups", "group names must not repeat, ignoring case")
        self.require(all(is_count(count) and 1 <= count <= UNITS for count in self.counts), "groups", f"unit counts must be whole numbers from 1 to {UNITS}")
        self.require(sum(self.counts) <= ROW, "groups", f"at most {ROW} units in the row")
        self.require(all(isinstance(kind, str) and kind in CONNECTIONS for _, _, kind in self.groups), "groups", "connection must be 'series' or 'parallel'")
        self.require(sum(count % 2 for count in self.counts) <= 1, "groups", "at most one group with an odd unit count, for a common centroid")

        self.require_count("dummies", 1, 4, "from 1 to 4 at each end")
        check_ring(self)
        self.require(isinstance(self.net, str) and LETTERS.fullmatch(self.net) is not None, "net", "a plain net name of letters only")
        self.require(self.net.lower() not in (port.lower() for port in self.ports[:-1]), "net", "distinct from every group's nets")

    def order(self) -> list:
        """Group index of each unit from left to right, None for a dummy."""
        return [None] * self.dummies + spread(self.counts) + [None] * self.dummies

    def chain(self, group: int) -> list[tuple]:
        """(first, second) nets of each unit of a group, from left to right."""
        name, count, kind = self.groups[group]
        if kind == "parallel":
            return [(f"{name}A", f"{name}B")] * count
        nodes = [f"{name}A"] + [f"{name}_{index}" for index in range(1, count)] + [f"{name}B"]
        return list(zip(nodes[:-1], nodes[1:]))

    def netlist(self):
        lines = []
        for group, (name, _, _) in enumerate(self.groups):
            for index, (first, second) in enumerate(self.chain(group)):
                lines.append(spice_line(f"R{name}_{index + 1}", "rppd", [first, second, self.net], self.params))
        for index in range(2 * self.dummies):
            lines.append(spice_line(f"RDUMMY_{index + 1}", "rppd", [self.net] * 3, self.params))
        return lines

    def unit(self, canvas: Canvas, x: float) -> Unit:
        variant = canvas.device("rppd", self.params, x, 0.0)
        bottom, top = (box.moved(x, 0.0) for box in device_shapes(variant, "Metal1"))
        return Unit(x, bottom, top, variant.dbbox().moved(x, 0.0))

    def draw(self, canvas: Canvas) -> None:
        variant = canvas.kit.device(canvas.layout, "rppd", self.params)
        # Neighbouring units share their pSD edges, so pSD, EXTBlock and SalBlock merge across
        # the row instead of needing their 0.31 and 0.42 um spaces.
        pitch = tech.snap(device_shapes(variant, "pSD")[0].width())
        order = self.order()
        units = [self.unit(canvas, index * pitch) for index in range(len(order))]
        left = units[0].outline.left
        right = units[-1].outline.right
        heads = {"top": tech.snap(units[0].top.center().y), "bottom": tech.snap(units[0].bottom.center().y)}

        # nets of each head
        ends = {"top": [], "bottom": []}  # (net, x) for each head
        for group, (name, _, kind) in enumerate(self.groups):
            members = [unit for unit, branch in zip(units, order) if branch == group]
            xs = [tech.snap(unit.x + self.w / 2) for unit in members]
            if kind == "parallel":
                for x in xs:
                    ends["top"].append((f"{name}A", x))
                    ends["bottom"].append((f"{name}B", x))
                continue
            for index, (first, second) in enumerate(self.chain(group)):
                # joins alternate bottom, top, bottom along the chain
                ends["top" if index % 2 == 0 else "bottom"].append((first, xs[index]))
                ends["bottom" if index % 2 == 0 else "top"].append((second, xs[index]))

        # tracks
        outside = right + GAP + self.ring + 1.0
        pin = right + GAP + self.ring + 0.4
        tracks = {}
        for side, sign in (("top", 1), ("bottom", -1)):
            nets = {}
            for net, x in ends[side]:
                nets.setdefault(net, []).append(x)
            spans = [(min(xs), outside if net in self.ports else max(xs)) for net, xs in nets.items()]
            for (net, xs), span, level in zip(nets.items(), spans, levels(spans)):
                tracks[net] = (side, tech.snap(heads[side] + sign * (level + 1) * TRACK_PITCH), xs, span)

        # guard ring
        top = max(y for side, y, _, _ in tracks.values() if side == "top") + WIRE / 2
        bottom = min(y for side, y, _, _ in tracks.values() if side == "bottom") - WIRE / 2
        x1, y1, x2, y2 = left - GAP, bottom - GAP, right + GAP, top + GAP
        Ring(kind="p", ring=self.ring, net=self.net).draw_around(canvas, x1, y1, x2, y2)

        # straps and ports
        width = tech.snap(self.w - 0.14)  # via array inside the Metal1 head
        for net, (side, level, xs, (start, stop)) in tracks.items():
            for x in xs:
                route.via(canvas, x, heads[side], "Metal1", "Metal2", width=width)
                route.vwire(canvas, "Metal2", x, heads[side], level, WIRE)
                route.via(canvas, x, level, "Metal2", "Metal3")
            route.hwire(canvas, "Metal3", start, stop, level, WIRE)
            if net in self.ports:
                route.label(canvas, net, "Metal3", pin, level - WIRE / 2, outside, level + WIRE / 2)

        # dummies tied to the ring
        height = units[0].top.height()
        for group, edge in ((units[:self.dummies], x1 - self.ring / 2), (units[len(units) - self.dummies:], x2 + self.ring / 2)):
            inner = group[-1] if edge < left else group[0]
            for side in ("top", "bottom"):
                head = getattr(inner, side)
                reach = head.right if edge < left else head.left
                route.hwire(canvas, "Metal1", edge, reach, heads[side], height)
