import dataclasses

from ..cell import Cell, decimal, is_number, on_grid


def variant(base: str, cell, short: dict) -> str:
    """base, then each field that differs from its default, by its short name, in the field's order."""
    parts = [base]
    for field in dataclasses.fields(cell):
        value = getattr(cell, field.name)
        if value != field.default:
            parts.append(f"{short[field.name]}{decimal(value) if isinstance(value, float) else value}")
    return "_".join(parts).replace(".", "p")
from ..filters.synthesis import unit_length
from ..kit import spice_line
from ..primitives import RppdArray

BW_BITS = 5
GAIN_BITS = 3
SEGMENTS = ("SA", "SB", "SC")  # groups of the gain segments, LSB first
OHM_STEP = 0.001  # grid of the gain bank's unit


@dataclasses.dataclass(frozen=True)
class GainBank(Cell):
    """One RX resistor of the gain trim: a fixed rppd string and three binary segments, each shorted by a PMOS switch."""

    base: int = 58  # units always in the string
    step: int = 7  # units of the LSB segment; the others are 2 and 4 times as long
    unit: float = 500.0  # ohms of one rppd unit, 0.5 um wide
    switch_w: float = 8.0  # um, every segment switch
    switch_l: float = 0.13

    ports = ("A", "B") + tuple(f"gb{bit}" for bit in range(GAIN_BITS)) + ("VDD", "VSS")

    @property
    def name(self) -> str:
        return variant("gain_bank", self, {"base": "b", "step": "s", "unit": "u", "switch_w": "w", "switch_l": "l"})

    def check(self):
        self.require_count("base", 2, 200, "a count from 2 to 200")
        self.require(self.base % 2 == 0, "base", "an even count, because the segments take the odd one")
        self.require_count("step", 1, 50, "a whole count from 1 to 50")
        self.require(is_number(self.unit) and 400.0 <= self.unit <= 20000.0, "unit", "from 400 ohm (rppd minL 0.5 um) to 20 kohm")
        self.require(on_grid(self.unit, OHM_STEP), "unit", f"on a {OHM_STEP:g} ohm grid, the last digit that the cell name holds")
        self.snap("unit", OHM_STEP)
        self.require_length("switch_w", 0.3, 10.0, "a finger from 0.3 to 10 um")
        self.require_length("switch_l", 0.13, 1.0, "from Lmin 0.13 to 1 um")

    @property
    def segments(self) -> tuple[int, ...]:
        return tuple(self.step << bit for bit in range(GAIN_BITS))

    def ohms(self, code: int) -> float:
        """String resistance at a gain code, switches taken as shorts."""
        return self.unit * (self.base + sum(units for bit, units in enumerate(self.segments) if not (code >> bit) & 1))

    def array(self) -> RppdArray:
        length = round(unit_length(self.unit) / 0.01) * 0.01
        groups = (("BASE", self.base, "series"),) + tuple((SEGMENTS[bit], units, "series") for bit, units in enumerate(self.segments))
        return RppdArray(w=0.5, l=round(length, 2), groups=groups)

    def children(self):
        return [self.array()]

    def netlist(self):
        # The segments sit at the B end, the summing node, where the switches see about 0.9 V of gate drive.
        nodes = ["A", "n2", "n1", "n0", "B"]
        ports = {"BASEA": nodes[0], "BASEB": nodes[1], "VSS": "VSS"}
        for bit in (2, 1, 0):
            ports[f"{SEGMENTS[bit]}A"], ports[f"{SEGMENTS[bit]}B"] = nodes[3 - bit], nodes[4 - bit]
        array = self.array()
        lines = [array.instance("STRING", [ports[port] for port in array.ports])]
        switch = {"w": f"{self.switch_w:g}u", "l": f"{self.switch_l:g}u", "ng": 1}
        for bit in range(GAIN_BITS):
            ends = (ports[f"{SEGMENTS[bit]}A"], ports[f"{SEGMENTS[bit]}B"])
            lines.append(spice_line(f"MS{bit}", "pmos", [ends[0], f"gb{bit}", ends[1], "VDD"], switch))
        return lines


@dataclasses.dataclass(frozen=True)
class TrimLogic(Cell):
    """Static CMOS inverters that give the banks both polarities of the trim code and the op-amps enb."""

    nmos_w: float = 0.5
    pmos_w: float = 1.0
    l: float = 0.13

    ports = (tuple(f"bw{bit}" for bit in range(BW_BITS)) + tuple(f"gain{bit}" for bit in range(GAIN_BITS)) + ("en",)
             + tuple(f"b{bit}" for bit in range(BW_BITS)) + tuple(f"bb{bit}" for bit in range(BW_BITS))
             + tuple(f"gb{bit}" for bit in range(GAIN_BITS)) + ("enb", "VDD", "VSS"))

    @property
    def name(self) -> str:
        return variant("trim_logic", self, {"nmos_w": "nw", "pmos_w": "pw", "l": "l"})

    def check(self):
        for field in ("nmos_w", "pmos_w"):
            self.require_length(field, 0.3, 10.0, "a finger from 0.3 to 10 um")
        self.require_length("l", 0.13, 1.0, "from Lmin 0.13 to 1 um")

    def inverter(self, name: str, source: str, sink: str) -> list[str]:
        n = {"w": f"{self.nmos_w:g}u", "l": f"{self.l:g}u", "ng": 1}
        p = {"w": f"{self.pmos_w:g}u", "l": f"{self.l:g}u", "ng": 1}
        return [spice_line(f"MP{name}", "pmos", [sink, source, "VDD", "VDD"], p),
                spice_line(f"MN{name}", "nmos", [sink, source, "VSS", "VSS"], n)]

    def netlist(self):
        lines = []
        for bit in range(BW_BITS):
            lines += self.inverter(f"BB{bit}", f"bw{bit}", f"bb{bit}")
            lines += self.inverter(f"B{bit}", f"bb{bit}", f"b{bit}")
        for bit in range(GAIN_BITS):
            lines += self.inverter(f"GB{bit}", f"gain{bit}", f"gb{bit}")
        lines += self.inverter("ENB", "en", "enb")
        return lines


@dataclasses.dataclass(frozen=True)
class CmReference(Cell):
    """The op-amps' 0.70 V output common-mode reference: an rppd divider of VDD, cut by a PMOS switch while en is low."""

    top: int = 10  # units from the switch to vcm
    bottom: int = 14  # units from vcm to VSS
    unit_l: float = 40.0  # um of each 0.5 um wide unit, about 20.7 kohm
    switch_w: float = 4.0

    ports = ("vcm", "enb", "VDD", "VSS")

    @property
    def name(self) -> str:
        return variant("vcm_reference", self, {"top": "t", "bottom": "b", "unit_l": "ul", "switch_w": "sw"})

    def check(self):
        for field in ("top", "bottom"):
            self.require_count(field, 2, 100, "a count from 2 to 100")
            self.require(getattr(self, field) % 2 == 0, field, "an even count, for a common centroid with the other")
        self.require_length("unit_l", 0.5, 50.0, "from the kit's rppd minL 0.5 um to 50 um")
        self.require_length("switch_w", 0.3, 10.0, "a finger from 0.3 to 10 um")

    def array(self) -> RppdArray:
        return RppdArray(w=0.5, l=self.unit_l, groups=(("T", self.top, "series"), ("B", self.bottom, "series")))

    def children(self):
        return [self.array()]

    def netlist(self):
        return [self.array().instance("DIVIDER", ["head", "vcm", "vcm", "VSS", "VSS"]),
                spice_line("MEN", "pmos", ["head", "enb", "VDD", "VDD"], {"w": f"{self.switch_w:g}u", "l": "0.13u", "ng": 1})]
