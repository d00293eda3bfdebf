import dataclasses
import re

from ..canvas import Canvas
from ..cell import Cell, is_count, um
from .guard_ring import check_ring
from .mos_mirror import BRANCHES, ROW, check_finger, draw_row, row_netlist, row_order

# Device names are capitals only, so that two rows whose ports differ only in case
# cannot share a cell name, and the name reads back with an x before each count.
CAPITALS = re.compile(r"[A-Z]{1,8}")
DUMMY = "DUMMY"  # the dummies' instance is XMDUMMY


@dataclasses.dataclass(frozen=True)
class MosRow(Cell):
    """Single fingers of named devices in one row about a common centroid, each device on nets of its own, with dummies and a tap ring."""

    kind: str = "n"  # p: sg13_lv_pmos in an n-well ring, n: sg13_lv_nmos in a p+ ring
    w: float = 1.0  # finger width, um
    l: float = 1.0
    devices: tuple = (("A", 2), ("B", 2))  # name, fingers
    dummies: int = 1  # at each end
    ring: float = 0.5

    @property
    def name(self) -> str:
        parts = [f"{self.kind}mos_row_w{um(self.w)}_l{um(self.l)}"]
        parts += [f"{name.lower()}x{count}" for name, count in self.devices]
        if self.dummies != 1:
            parts.append(f"d{self.dummies}")
        if self.ring != 0.5:
            parts.append(f"r{um(self.ring)}")
        return "_".join(parts)

    @property
    def ports(self):
        return tuple(f"{name}{end}" for name, _ in self.devices for end in "DGS") + ("B",)

    @property
    def counts(self) -> list[int]:
        return [count for _, count in self.devices]

    def check(self):
        check_finger(self)
        self.require(isinstance(self.devices, tuple) and 1 <= len(self.devices) <= BRANCHES
                     and all(isinstance(device, tuple) and len(device) == 2 for device in self.devices),
                     "devices", f"a tuple of 1 to {BRANCHES} (name, fingers) tuples")
        names = [name for name, _ in self.devices]
        self.require(all(isinstance(name, str) and CAPITALS.fullmatch(name) for name in names),
                     "devices", "names of 1 to 8 capital letters")
        self.require(len(set(names)) == len(names), "devices", "names must not repeat")
        self.require(DUMMY not in names, "devices", f"{DUMMY} names the dummies")
        self.require(all(is_count(count) and 1 <= count <= ROW for count in self.counts),
                     "devices", f"finger counts must be whole numbers from 1 to {ROW}")
        self.require(sum(self.counts) <= ROW, "devices", f"at most {ROW} fingers in the row")
        self.require(sum(self.counts) >= 2, "devices", "at least two fingers in the row, because the gate strap joins two gates")
        self.require(sum(count % 2 for count in self.counts) <= 1, "devices", "at most one device with an odd finger count, for a common centroid")
        self.require_count("dummies", 1, 4, "from 1 to 4 at each end")
        check_ring(self)

    def order(self) -> list:
        """Device index of each finger from left to right, None for a dummy."""
        return row_order(self.counts, self.dummies)

    def nets(self) -> list[tuple]:
        return [(f"{name}D", f"{name}G", f"{name}S") for name, _ in self.devices]

    def netlist(self):
        devices = [(f"M{name}", nets, count) for (name, count), nets in zip(self.devices, self.nets())]
        return row_netlist(self.kind, self.w, self.l, devices, self.dummies)

    def draw(self, canvas: Canvas) -> None:
        draw_row(canvas, self.kind, self.w, self.l, self.order(), self.nets(), self.dummies, self.ring)
