import dataclasses
import math

from .. import route, tech
from ..canvas import Canvas, device_shapes
from ..cell import Cell, um
from ..kit import spice_line
from ..place import point_symmetric
from .finger import SPACE, finger, finger_width, riser
from .guard_ring import Ring, check_ring

BITS = 5
WEIGHTS = tuple(2 ** bit for bit in range(BITS))
MARGIN = 0.6  # Metal5 beyond the MIM, as the PCell draws it
LANE = 0.5  # pitch of the Metal3 wires in a channel
WIRE = 0.29
TRACK = 0.6
DENSITY = 1.5  # fF/um2, the kit's cmim area capacitance
FRINGE = 0.04  # fF/um of perimeter
# um; 1.15 is the first 10 nm step whose square meets MIM.f, and at 20 um the largest
# bank (128 fixed units, two rings of dummies) holds 115600 um2, within MIM.gR
UNIT = (1.15, 20.0)
FIXED = 128


@dataclasses.dataclass(frozen=True)
class CmimBank(Cell):
    """Binary-weighted cap_cmim trim bank: a fixed part and five bits about a common centroid, with PMOS switches."""

    unit: float = 6.4  # side of a square unit, um
    fixed: int = 26  # units always connected
    switch: float = 0.5  # main switch width per LSB, um
    tie: float = 0.5  # tie-off switch width, um
    length: float = 0.13  # switch length, um
    border: int = 1  # rings of dummy units around the array
    ring: float = 0.5

    ports = ("S", "O") + tuple(f"b{bit}" for bit in range(BITS)) + tuple(f"bb{bit}" for bit in range(BITS)) + ("VDD",)

    @property
    def name(self) -> str:
        parts = [f"cmim_bank_u{um(self.unit)}_f{self.fixed}"]
        for field, token, default in (("switch", "s", 0.5), ("tie", "t", 0.5), ("length", "l", 0.13)):
            if getattr(self, field) != default:
                parts.append(f"{token}{um(getattr(self, field))}")
        if self.border != 1:
            parts.append(f"b{self.border}")
        if self.ring != 0.5:
            parts.append(f"r{um(self.ring)}")
        return "_".join(parts)

    @property
    def mim_area(self) -> float:
        """MIM area of every unit, dummies included, in um2."""
        return len(self.groups()) * self.unit ** 2

    @property
    def unit_ff(self) -> float:
        """Capacitance of one unit by the kit's area and fringe terms."""
        return DENSITY * self.unit ** 2 + FRINGE * 4 * self.unit

    def check(self):
        low, high = UNIT
        area = tech.RULES["MIM.f"]
        self.require_length("unit", low, high, f"a side from {low} um (MIM.a {tech.RULES['Mim.a']} um, MIM.f {area} um2) to {high:g} um")
        self.require_count("fixed", 0, FIXED, f"an even count of units from 0 to {FIXED}, so that it pairs about the centre")
        self.require(self.fixed % 2 == 0, "fixed", f"an even count of units from 0 to {FIXED}, so that it pairs about the centre")
        self.require_length("switch", 0.15, 0.62, "from Wmin 0.15 um up to 0.62 um, so that the MSB (16 times) stays within 10 um")
        self.require_length("tie", 0.15, 10.0, "from Wmin 0.15 um to 10 um")
        self.require_length("length", 0.13, 1.0, "from Lmin 0.13 um to 1 um")
        self.require_count("border", 1, 2, "1 or 2 rings of dummy units")
        check_ring(self)

    # ARRANGEMENT
    def grid(self) -> tuple[int, int]:
        """Rows and columns of the active array, both odd, near square, holding every unit."""
        units = self.fixed + sum(WEIGHTS)
        best = None
        for rows in range(1, units + 2, 2):
            columns = math.ceil(units / rows)
            columns += 1 - columns % 2
            if columns < rows:
                break
            candidate = (rows * columns + 2 * (columns - rows), rows, columns)
            best = min(best, candidate) if best else candidate
        return best[1], best[2]

    def groups(self) -> dict:
        """{(row, column): group} over the whole array with its border; groups are 'F', 0 to 4, and 'D' for a dummy."""
        rows, columns = self.grid()
        names = ["F", 0, 1, 2, 3, 4, "D"]
        counts = [self.fixed, *WEIGHTS, rows * columns - self.fixed - sum(WEIGHTS)]
        inner = point_symmetric(rows, columns, counts)
        border = self.border
        placed = {}
        for row in range(rows + 2 * border):
            for column in range(columns + 2 * border):
                group = inner.get((row - border, column - border))
                placed[(row, column)] = "D" if group is None else names[group]
        return placed

    @staticmethod
    def net(group) -> str:
        return "S" if group == "F" else f"F{group}"

    # NETLIST
    def netlist(self):
        size = {"w": f"{self.unit:g}u", "l": f"{self.unit:g}u"}
        lines = []
        for (row, column), group in sorted(self.groups().items()):
            bottom = "O" if group == "D" else self.net(group)
            lines.append(spice_line(f"C{row}_{column}", "cmim", ["O", bottom], size))
        for bit, weight in enumerate(WEIGHTS):
            main = {"w": f"{self.switch * weight:g}u", "l": f"{self.length:g}u", "ng": 1}
            tie = {"w": f"{self.tie:g}u", "l": f"{self.length:g}u", "ng": 1}
            lines.append(spice_line(f"MS{bit}", "pmos", ["S", f"bb{bit}", f"F{bit}", "VDD"], main))
            lines.append(spice_line(f"MT{bit}", "pmos", ["O", f"b{bit}", f"F{bit}", "VDD"], tie))
        return lines

    # LAYOUT
    # Every wire of S or a bit runs between VDD shields. Without them the coupling
    # between bit wires changes with the code and breaks the binary steps.
    def draw(self, canvas: Canvas) -> None:
        placed = self.groups()
        rows = max(row for row, _ in placed) + 1
        columns = max(column for _, column in placed) + 1
        params = {"w": f"{self.unit:g}u", "l": f"{self.unit:g}u"}
        lanes = {column: sorted({group for (row, col), group in placed.items() if col == column and group != "D"}, key=str)
                 for column in range(columns)}
        channel = (2 * max(len(groups) for groups in lanes.values()) + 1) * LANE + 0.3
        pitch_x = tech.snap(channel + 0.21 + self.unit + 2 * MARGIN)
        pitch_y = tech.snap(self.unit + 2 * MARGIN + 1.5)  # wider row gaps cut the coupling between neighbouring bottom plates
        right = columns * pitch_x
        top = rows * pitch_y

        def lane_x(column: int, slot: int) -> float:
            return tech.snap(column * pitch_x + 0.4 + slot * LANE)

        # units
        wire_top = {}
        wire_left = {}
        for (row, column), group in placed.items():
            x0 = column * pitch_x + channel + 0.21 + MARGIN
            y0 = row * pitch_y + MARGIN
            canvas.device("cmim", params, x0, y0)
            ym = tech.snap(y0 + self.unit / 2)
            xv = tech.snap(x0 - MARGIN / 2)
            if group == "D":
                xc = tech.snap(x0 + self.unit / 2)
                yt = tech.snap(y0 + self.unit + MARGIN / 2 + 0.05)
                canvas.box("Metal5", xc - 0.32, yt - 0.32, xc + 0.32, yt + 0.32)
                canvas.box("TopVia1", xc - 0.21, yt - 0.21, xc + 0.21, yt + 0.21)
                continue
            xl = lane_x(column, 2 * lanes[column].index(group) + 1)
            wire_top[(column, group)] = max(wire_top.get((column, group), ym), ym)
            wire_left[group] = min(wire_left.get(group, xl), xl)
            route.via(canvas, xv, ym, "Metal4", "Metal5")
            route.hwire(canvas, "Metal4", xl, xv, ym, WIRE)
            route.via(canvas, xl, ym, "Metal3", "Metal4")

        # top plates: a strap along each column and one above the array, so that no strap crosses a channel
        # Below 1.26 um the PCell's TopMetal1 reaches past the MIM, and the strap starts below it
        # so that no TopMetal1 sliver is left under the first row.
        strap = tech.RULES["TM1.a"]
        above = top + 0.5
        plate = device_shapes(canvas.kit.device(canvas.layout, "cmim", params), "TopMetal1")[0]
        start = MARGIN + min(0.0, plate.bottom)
        for column in range(columns):
            xc = tech.snap(column * pitch_x + channel + 0.21 + MARGIN + self.unit / 2)
            canvas.box("TopMetal1", xc - strap / 2, start, xc + strap / 2, above + strap)
        canvas.box("TopMetal1", 0.0, above, right + 1.2 + strap, above + strap)

        # channel shields
        order = ["F", 0, 1, 2, 3, 4]
        exits = order + ["O"]
        bus = {group: tech.snap(-1.1 - index * 2 * TRACK) for index, group in enumerate(order)}
        guards = [tech.snap(-0.5 - index * 2 * TRACK) for index in range(len(order) + 1)]
        exit_x = {group: tech.snap(right + 1.0 + index * 2 * LANE) for index, group in enumerate(exits)}
        shields_x = [tech.snap(right + 0.5 + index * 2 * LANE) for index in range(len(exits) + 1)]
        for column, groups in lanes.items():
            if not groups:
                continue
            for slot in range(0, 2 * len(groups) + 1, 2):
                xs = lane_x(column, slot)
                highest = max(ym for (col, _), ym in wire_top.items() if col == column)
                route.vwire(canvas, "Metal3", xs, highest + 0.6, guards[0], 0.2)
                route.via(canvas, xs, guards[0], "Metal3", "Metal4")

        # group buses between shield lines
        for (column, group), ym in wire_top.items():
            xl = lane_x(column, 2 * lanes[column].index(group) + 1)
            route.vwire(canvas, "Metal3", xl, ym, bus[group], WIRE)
            route.via(canvas, xl, bus[group], "Metal3", "Metal4")
        for group in order:
            start = wire_left.get(group, exit_x[group] - 1.0)  # a bank without fixed units keeps a stub for the S label
            route.hwire(canvas, "Metal4", start, exit_x[group], bus[group], WIRE)
            route.via(canvas, exit_x[group], bus[group], "Metal3", "Metal4")
        for y in guards:
            route.hwire(canvas, "Metal4", 0.3, shields_x[-1], y, 0.2)

        # output plate down to Metal3
        xo = exit_x["O"]
        level = above + strap / 2
        canvas.box("TopMetal1", right + 1.2, above, xo + strap / 2, above + strap)
        canvas.box("Metal5", xo - 0.35, level - 0.35, xo + 0.35, level + 0.35)
        canvas.box("TopVia1", xo - 0.21, level - 0.21, xo + 0.21, level + 0.21)
        route.via(canvas, xo, level - 1.0, "Metal3", "Metal5", 0.3, 0.3)
        canvas.box("Metal5", xo - 0.35, level - 1.15, xo + 0.35, level)
        route.label(canvas, "O", "TopMetal1", right + 1.2, above, right + 1.2 + strap, above + strap)

        # switches
        floor = self._draw_switches(canvas, exit_x, bus, guards[-1] - 1.0, right, top)

        # exit shields, tied to every shield line and to the switch ring
        for xs in shields_x:
            route.vwire(canvas, "Metal3", xs, guards[0], floor, 0.2)
            for y in guards:
                route.via(canvas, xs, y, "Metal3", "Metal4")
            route.via(canvas, xs, floor, "Metal3", "Metal4")

    def _draw_switches(self, canvas: Canvas, exit_x: dict, bus: dict, ceiling: float, right: float, array_top: float) -> float:
        devices = []
        for bit, weight in enumerate(WEIGHTS):
            tie = (f"MT{bit}", self.tie, "O", f"F{bit}", f"b{bit}")
            main = (f"MS{bit}", self.switch * weight, f"F{bit}", "S", f"bb{bit}")
            if bit % 2:  # turned, so that an S stripe never stands beside an O stripe
                tie = (tie[0], tie[1], tie[3], tie[2], tie[4])
                main = (main[0], main[1], main[3], main[2], main[4])
                devices += [main, tie]
            else:
                devices += [tie, main]
        height = max(width for _, width, *_ in devices)

        # gate tracks above the row, source and drain tracks below it, with shields between
        gate_nets = [f"b{bit}" for bit in range(BITS)] + [f"bb{bit}" for bit in range(BITS)]
        side_nets = ["S", "O"] + [f"F{bit}" for bit in range(BITS)]
        row_top = ceiling - 0.8 - len(gate_nets) * TRACK
        row_bottom = row_top - height - 0.6
        gate_level = {net: tech.snap(ceiling - 0.8 - index * TRACK) for index, net in enumerate(gate_nets)}
        side_level = {net: tech.snap(row_bottom - 0.9 - index * 2 * TRACK) for index, net in enumerate(side_nets)}
        side_guards = [tech.snap(row_bottom - 0.9 + TRACK - index * 2 * TRACK) for index in range(len(side_nets) + 1)]

        widths = [finger_width(canvas, "pmos", width, self.length) for _, width, *_ in devices]
        x = tech.snap(right - 1.2 - sum(widths) - SPACE * (len(widths) - 1))
        fingers = []
        for name, width, left, right_net, gate in devices:
            item = finger(canvas, "pmos", width, self.length, x, row_top - 0.6 - width)
            fingers.append((item, left, right_net, gate))
            x = tech.snap(item.activ.right + SPACE)
        box_left = min(item.outline.left for item, *_ in fingers) - 0.6
        box_right = max(item.outline.right for item, *_ in fingers) + 0.6
        box_top = ceiling - 0.3
        box_bottom = side_guards[-1] - 0.1 - 0.6
        Ring(kind="n", ring=self.ring, net="VDD").draw_around(canvas, box_left, box_bottom, box_right, box_top)

        spans = {}
        for item, left, right_net, gate in fingers:
            for stripe, net in ((item.left, left), (item.right, right_net)):
                xs = riser(canvas, stripe, side_level[net], 0.3)
                route.via(canvas, xs, side_level[net], "Metal1", "Metal2")
                spans.setdefault(net, []).append(xs)
            gx, gy = item.gate
            route.vwire(canvas, "Metal1", gx, gy, gate_level[gate], 0.31)
            route.via(canvas, gx, gate_level[gate], "Metal1", "Metal2")
            spans.setdefault(gate, []).append(gx)

        outside = box_left - self.ring - 1.0
        for net in gate_nets:
            route.hwire(canvas, "Metal2", outside, max(spans[net]), gate_level[net], 0.3)
            route.label(canvas, net, "Metal2", outside, gate_level[net] - 0.15, outside + 0.6, gate_level[net] + 0.15)
        for y in side_guards:
            route.hwire(canvas, "Metal2", box_left - self.ring / 2, exit_x["O"] + LANE, y, 0.2)
            route.via(canvas, box_left - self.ring / 2, y, "Metal1", "Metal2")
        for net in side_nets:
            group = "F" if net == "S" else "O" if net == "O" else int(net[1:])
            xe = exit_x[group]
            route.hwire(canvas, "Metal2", min(spans[net]), xe, side_level[net], 0.3)
            route.via(canvas, xe, side_level[net], "Metal2", "Metal3")
            target = bus[group] if group != "O" else array_top + 0.5 + tech.RULES["TM1.a"] / 2 - 1.0
            route.vwire(canvas, "Metal3", xe, side_level[net], target, WIRE)
        xs = exit_x["F"]
        route.label(canvas, "S", "Metal4", xs - 0.8, bus["F"] - WIRE / 2, xs - 0.2, bus["F"] + WIRE / 2)

        # shield return to the ring
        floor = tech.snap(box_bottom - self.ring / 2)
        route.hwire(canvas, "Metal4", box_right, exit_x["O"] + LANE, floor, 0.3)
        route.via(canvas, tech.snap(box_right + 0.2), floor, "Metal1", "Metal4", 0.3, 0.3)
        return floor

