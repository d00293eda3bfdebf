import dataclasses

from .. import route, tech
from ..canvas import Canvas
from ..cell import Cell
from ..primitives import MosMirror

BULKS = {"n": "VSS", "p": "VDD"}  # parent net of both rings
SIGNALS = ("G", "S", "D1", "D2")
DROP = 1.0  # outline bottom to the ends of the signal tracks
PORT = 0.6  # length of a port's pin shape


@dataclasses.dataclass(frozen=True)
class MirrorTwins(Cell):
    """Two placed copies of one current mirror, the right one mirrored, each on signal nets of its own."""

    kind: str = "n"

    @property
    def name(self) -> str:
        return f"{self.kind}mos_mirror_twins"

    @property
    def ports(self):
        return tuple(f"{signal}{side}" for side in "LR" for signal in SIGNALS) + (BULKS[self.kind],)

    def check(self):
        self.require(isinstance(self.kind, str) and self.kind in BULKS, "kind", "'n' or 'p'")

    def child(self) -> MosMirror:
        return MosMirror(kind=self.kind, ratios=(1, 2))

    def children(self):
        return [self.child()]

    def nets(self, side: str) -> list[str]:
        named = {signal: f"{signal}{side}" for signal in SIGNALS} | {"B": BULKS[self.kind]}
        return [named[port] for port in self.child().ports]

    def netlist(self):
        return [self.child().instance(side, self.nets(side)) for side in "LR"]

    def draw(self, canvas: Canvas) -> None:
        child = self.child()
        left = canvas.place(child, 0.0, 0.0)
        columns = route.tracks(left.outline.right + route.TRACK, 2 * len(SIGNALS))
        gap = columns[0] - left.outline.right
        right = canvas.place(child, columns[-1] + gap, 0.0, mirror=True)

        # signals down the channel
        # The right copy takes the tracks in mirrored order, so that the channel is symmetric too.
        end = left.outline.bottom - DROP
        half = route.TRACK_WIRE / 2
        for side, placed, xs in (("L", left, columns[:len(SIGNALS)]), ("R", right, columns[::-1])):
            for signal, x in zip(SIGNALS, xs):
                route.corner(canvas, placed.pin(signal), x, end)
                route.label(canvas, f"{signal}{side}", route.ALONG, x - half, end, x + half, end + PORT)

        # rings
        level = end - DROP
        route.bus(canvas, [left.pin("B"), right.pin("B")], level)
        middle = tech.snap((left.outline.right + right.outline.left) / 2)
        route.label(canvas, BULKS[self.kind], route.ACROSS, middle - PORT / 2, level - half, middle + PORT / 2, level + half)
