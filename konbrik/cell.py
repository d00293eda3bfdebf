"""The base of every Konbrik cell: one frozen dataclass writes the SPICE, GDS and LEF views."""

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

    def lef(self, layout: db.Layout | None = None, kit: Kit | None = None) -> str:
        if layout is None:
            layout = db.Layout()
            layout.dbu = tech.DBU
        top = layout.cell(self.name) or self.layout(layout, kit)
        return lef.abstract(top)
