"""The base of every Konbrik cell: one frozen dataclass writes the SPICE, GDS and LEF views."""

import math

import klayout.db as db

from . import tech
from .canvas import Canvas
from .kit import Kit, default_kit
from .write import gds, lef, spice


class RuleError(ValueError):
    """An illegal parameter value, named with its field and the rule it breaks."""

    def __init__(self, cell: str, field: str, rule: str, value):
        self.field = field
        self.rule = rule
        super().__init__(f"{cell}.{field} = {value!r}: {rule}")


def is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def is_count(value) -> bool:
    return isinstance(value, int) and not isinstance(value, bool)


def on_grid(value: float, step: float) -> bool:
    return abs(round(value / step) * step - value) < 1e-9


def snapped(value: float, step: float) -> float:
    """The grid value nearest to value, as the float that its decimal reads as (49.835000000001 gives 49.835)."""
    places = max(0, 1 - math.floor(math.log10(step)))
    return round(round(value / step) * step, places)


def decimal(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".")


def um(value: float) -> str:
    """A length as it stands in a cell name: 0.305 is 0p305."""
    return decimal(value).replace(".", "p")


class Cell:
    """Subclasses are frozen dataclasses; they set ports and implement check, netlist and draw."""

    ports: tuple = ()

    def __post_init__(self):
        self.check()

    @property
    def name(self) -> str:
        raise NotImplementedError

    def check(self) -> None:
        pass

    def require(self, ok: bool, field: str, rule: str) -> None:
        if not ok:
            raise RuleError(type(self).__name__, field, rule, getattr(self, field))

    def require_length(self, field: str, low: float, high: float, rule: str, step: float = 0.01, why: str = "") -> None:
        """A length in um from low to high on a grid of step; rule names the limits, why the reason for the grid."""
        value = getattr(self, field)
        self.require(is_number(value), field, f"a length in um, {rule}")
        self.require(low - 1e-9 <= value <= high + 1e-9, field, rule)
        self.require(on_grid(value, step), field, f"on the {step * 1000:g} nm grid{why}")
        self.snap(field, step)

    def snap(self, field: str, step: float) -> None:
        """Stores a field that has passed its grid test as its grid value.

        Float noise would otherwise give two unequal cells one name, whose views then clash in a build.
        """
        object.__setattr__(self, field, snapped(getattr(self, field), step))

    def require_count(self, field: str, low: int, high: int, rule: str) -> None:
        value = getattr(self, field)
        self.require(is_count(value) and low <= value <= high, field, rule)

    def netlist(self) -> list[str]:
        """The body of the SPICE subcircuit."""
        raise NotImplementedError

    def children(self) -> list:
        """Cells that the netlist instantiates as subcircuits."""
        return []

    def instance(self, name: str, nets: list[str]) -> str:
        if len(nets) != len(self.ports):
            raise ValueError(f"{self.name} takes {len(self.ports)} nets ({' '.join(self.ports)}), got {len(nets)}")
        return f"X{name} {' '.join(nets)} {self.name}"

    def draw(self, canvas: Canvas) -> None:
        raise NotImplementedError

    def spice(self) -> str:
        return spice.subcircuit(self)

    def layout(self, layout: db.Layout, kit: Kit | None = None) -> db.Cell:
        return gds.draw_top(self, layout, kit or default_kit())

    def drawn_in(self, layout: db.Layout, kit: Kit | None = None) -> db.Cell:
        """The cell's top cell in this layout, drawn on first use."""
        return gds.drawn(self, layout) or self.layout(layout, kit)

    def lef(self, layout: db.Layout | None = None, kit: Kit | None = None) -> str:
        if layout is None:
            layout = db.Layout()
            layout.dbu = tech.DBU
        return lef.abstract(self.drawn_in(layout, kit))
