import dataclasses

from ..cell import Cell
from ..kit import spice_line
from ..primitives import HbtPair, MosMirror, RppdArray

UNIT_LENGTH = 10.0  # um, rppd unit of the lift, sense and nulling resistors (0.5 um wide)


def mim(name: str, top: str, bottom: str, farads: float) -> str:
    """A square cap_cmim of about this value at the kit's 1.5 fF/um2 and 0.04 fF/um of edge."""
    area = farads * 1e15
    side = 0.0
    for _ in range(20):
        side = (area - 0.16 * side) ** 0.5 / 1.5 ** 0.5
    side = round(side / 0.01) * 0.01
    return spice_line(name, "cmim", [top, bottom], {"w": f"{side:g}u", "l": f"{side:g}u"})


@dataclasses.dataclass(frozen=True)
class HbtOpamp(Cell):
    """Fully differential two-stage op-amp: npn13G2 input pair, PMOS common-source outputs, Miller compensation and a CMFB."""

    label: str = "opamp"  # instance role in the filter, part of the cell name
    emitters: int = 4  # Nx of each input device
    tail: int = 6  # bias units in the input pair's tail
    sink: int = 18  # bias units in each output sink
    cmfb: int = 4  # bias units in the CMFB tail
    lift: int = 22  # rppd units from VDD into each summing node
    sense: int = 20  # rppd units from each output to the CMFB sense node
    null: int = 2  # rppd units of the nulling resistor
    miller: float = 0.45e-12  # compensation capacitance
    bypass: float = 0.5e-12  # across each sense resistor
    output_w: float = 20.0  # second-stage PMOS width, um
    output_l: float = 0.5
    bias_l: float = 4.0  # bias mirror length; fingers follow it so that W/L stays 10 a unit
    cmfb_w: float = 4.0  # CMFB pair, um, in weak inversion so that its tail keeps its headroom at 0.70 V
    cmfb_l: float = 1.0
    degeneration: int = 10  # rppd units in each source of the CMFB pair; they set the CMFB loop's crossover

    ports = ("inp", "inn", "outp", "outn", "vcm", "ib", "VDD", "VSS")

    @property
    def name(self) -> str:
        return f"hbt_{self.label}"

    def check(self):
        self.require(isinstance(self.label, str) and self.label.isidentifier(), "label", "a plain name")
        for field in ("tail", "sink", "cmfb", "lift", "sense", "null"):
            value = getattr(self, field)
            self.require(isinstance(value, int) and 2 <= value <= 200 and value % 2 == 0, field, "an even count from 2 to 200")
        self.require(self.miller >= 0.1e-12 and self.bypass >= 0.05e-12, "miller", "at least 0.1 pF (bypass at least 50 fF)")
        self.require(1.0 <= self.output_w <= 80.0, "output_w", "from 1 to 80 um")
        self.require(0.13 <= self.output_l <= 2.0, "output_l", "from Lmin 0.13 to 2 um")
        self.require(self.bias_l in (1.0, 2.0, 4.0, 8.0), "bias_l", "1, 2, 4 or 8 um")
        self.require(isinstance(self.degeneration, int) and 0 <= self.degeneration <= 40 and self.degeneration % 2 == 0,
                     "degeneration", "an even count from 0 to 40")
        self.require(0.15 <= self.cmfb_w <= 10.0 and 0.13 <= self.cmfb_l <= 10.0, "cmfb_w", "a CMFB pair from 0.15/0.13 to 10/10 um")

    # PARTS
    def pair(self) -> HbtPair:
        return HbtPair(emitters=self.emitters)

    def loads(self) -> MosMirror:
        return MosMirror(kind="p", w=2.0, l=2.0, fingers=2, ratios=(self.cmfb // 2, self.tail // 2, self.tail // 2))

    def bias(self) -> MosMirror:
        return MosMirror(kind="n", w=10.0, l=self.bias_l, fingers=int(self.bias_l), ratios=(2, self.tail, self.sink, self.sink, self.cmfb))

    def resistors(self, role: str, units: int) -> RppdArray:
        return RppdArray(w=0.5, l=UNIT_LENGTH, groups=((f"{role}P", units, "series"), (f"{role}N", units, "series")))

    def children(self):
        parts = [self.pair(), self.loads(), self.bias(), self.resistors("RL", self.lift),
                 self.resistors("RS", self.sense), self.resistors("RZ", self.null)]
        return parts + ([self.resistors("RD", self.degeneration)] if self.degeneration else [])

    def netlist(self):
        second = {"w": f"{self.output_w:g}u", "l": f"{self.output_l:g}u", "ng": 4}
        pair = {"w": f"{self.cmfb_w:g}u", "l": f"{self.cmfb_l:g}u", "ng": 1}
        sources = ("sa", "sb") if self.degeneration else ("ct", "ct")
        return [
            self.pair().instance("PAIR", ["ca", "cb", "inp", "inn", "e", "VSS"]),
            self.loads().instance("LOADS", ["vcmfb", "ca", "cb", "vcmfb", "VDD", "VDD"]),
            self.bias().instance("BIAS", ["ib", "e", "outp", "outn", "ct", "ib", "VSS", "VSS"]),
            spice_line("MOP", "pmos", ["outp", "ca", "VDD", "VDD"], second),
            spice_line("MON", "pmos", ["outn", "cb", "VDD", "VDD"], second),
            self.resistors("RZ", self.null).instance("NULL", ["ca", "zp", "cb", "zn", "VSS"]),
            mim("CCP", "outp", "zp", self.miller),
            mim("CCN", "outn", "zn", self.miller),
            self.resistors("RL", self.lift).instance("LIFT", ["VDD", "inp", "VDD", "inn", "VSS"]),
            self.resistors("RS", self.sense).instance("SENSE", ["outp", "vsense", "outn", "vsense", "VSS"]),
            mim("CSP", "outp", "vsense", self.bypass),
            mim("CSN", "outn", "vsense", self.bypass),
            spice_line("MCS", "nmos", ["vcmfb", "vsense", sources[0], "VSS"], pair),
            spice_line("MCR", "nmos", ["cd", "vcm", sources[1], "VSS"], pair),
            spice_line("MCD", "pmos", ["cd", "cd", "VDD", "VDD"], {"w": "2u", "l": "2u", "ng": 1, "m": self.cmfb}),
        ] + ([self.resistors("RD", self.degeneration).instance("DEGEN", ["sa", "ct", "sb", "ct", "VSS"])] if self.degeneration else [])
