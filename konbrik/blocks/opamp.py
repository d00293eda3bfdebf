import dataclasses

from ..cell import Cell, is_count, is_number
from ..kit import spice_line
from ..primitives import HbtPair, MosMirror, RppdArray
from ..primitives.hbt_pair import EMITTERS

UNIT_LENGTH = 10.0  # um, rppd unit of the lift, sense and nulling resistors (0.5 um wide)


def mim(name: str, top: str, bottom: str, farads: float) -> str:
    """A square cap_cmim of about this value at the kit's 1.5 fF/um2 and 0.04 fF/um of edge."""
    area = farads * 1e15
    side = 0.0
    for _ in range(20):
        side = (area - 0.16 * side) ** 0.5 / 1.5 ** 0.5
    side = round(side / 0.01) * 0.01
    return spice_line(name, "cmim", [top, bottom], {"w": f"{side:g}u", "l": f"{side:g}u"})


def on_grid(value: float, step: float) -> bool:
    return abs(round(value / step) * step - value) < step * 1e-6


# field: (short name in the cell name, kind, low, high, grid); counts are even unless the grid says 1
FIELDS = {
    "emitters": ("nx", "count", EMITTERS[0], EMITTERS[1], 1),
    "tail": ("t", "count", 2, 200, 2),
    "sink": ("s", "count", 2, 200, 2),
    "cmfb": ("c", "count", 1, 200, 1),
    "integral": ("i", "count", 1, 20, 1),
    "lift": ("lift", "count", 2, 200, 2),
    "sense": ("rs", "count", 2, 200, 2),
    "null": ("rz", "count", 2, 200, 2),
    "degeneration": ("rd", "count", 0, 40, 2),
    "miller": ("cc", "farad", 0.1e-12, 5e-12, 1e-15),
    "bypass": ("cs", "farad", 0.05e-12, 5e-12, 1e-15),
    "integrator": ("ci", "farad", 0.1e-12, 5e-12, 1e-15),
    "output_w": ("ow", "um", 1.0, 80.0, 0.01),
    "output_l": ("ol", "um", 0.13, 2.0, 0.01),
    "bias_l": ("bl", "um", 1.0, 8.0, 1.0),
    "cmfb_w": ("cw", "um", 0.15, 10.0, 0.01),
    "cmfb_l": ("cl", "um", 0.13, 10.0, 0.01),
    "integral_w": ("pw", "um", 0.15, 10.0, 0.01),
    "integral_l": ("pl", "um", 0.13, 10.0, 0.01),
    "integrator_w": ("iw", "um", 0.15, 10.0, 0.01),
    "switch_w": ("sw", "um", 0.5, 40.0, 0.01),
    "foot_w": ("fw", "um", 1.0, 80.0, 0.01),
}


@dataclasses.dataclass(frozen=True)
class HbtOpamp(Cell):
    """Fully differential two-stage op-amp: npn13G2 input pair, PMOS common-source outputs, Miller compensation, a PI CMFB and an enable."""

    label: str = "opamp"  # instance role in the filter, first part of the cell name
    emitters: int = 4  # Nx of each input device
    tail: int = 6  # bias units in the input pair's tail
    sink: int = 18  # bias units in each output sink
    cmfb: int = 3  # bias units in the proportional CMFB pair's tail
    integral: int = 1  # bias units in the tail of the pair that the integrator drives
    lift: int = 22  # rppd units from VDD into each summing node
    sense: int = 20  # rppd units from each output to the CMFB sense node
    null: int = 2  # rppd units of the nulling resistor
    degeneration: int = 10  # rppd units in each source of the proportional pair; they set the CMFB crossover
    miller: float = 0.45e-12  # compensation capacitance
    bypass: float = 0.5e-12  # across each sense resistor
    integrator: float = 1.0e-12  # on the integrator's output
    output_w: float = 20.0  # second-stage PMOS width, um
    output_l: float = 0.5
    bias_l: float = 4.0  # bias mirror length; fingers follow it so that W/L stays 10 a unit
    cmfb_w: float = 4.0  # proportional pair, um, in weak inversion
    cmfb_l: float = 1.0
    integral_w: float = 4.0  # integral pair, um
    integral_l: float = 1.0
    integrator_w: float = 2.5  # tail of the slow sensing pair at the bias length, a small fraction of a unit
    switch_w: float = 8.0  # PMOS switch above the lift resistors
    foot_w: float = 20.0  # NMOS switch below the bias mirror

    ports = ("inp", "inn", "outp", "outn", "vcm", "ib", "en", "enb", "VDD", "VSS")

    @property
    def name(self) -> str:
        parts = [f"hbt_{self.label}"]
        for field in dataclasses.fields(self):
            if field.name == "label" or getattr(self, field.name) == field.default:
                continue
            short, kind = FIELDS[field.name][:2]
            value = getattr(self, field.name)
            if kind == "count":
                text = str(value)
            elif kind == "farad":
                text = f"{round(value * 1e15)}f"
            else:
                text = f"{round(value * 100) / 100:g}".replace(".", "p")
            parts.append(f"{short}{text}")
        return "_".join(parts)

    def check(self):
        self.require(isinstance(self.label, str) and self.label.isascii() and self.label.isalnum() and self.label[:1].isalpha(),
                     "label", "a plain name of letters and digits")
        for field, (_, kind, low, high, step) in FIELDS.items():
            value = getattr(self, field)
            if kind == "count":
                parity = "an even count" if step == 2 else "a whole count"
                self.require(is_count(value) and low <= value <= high and value % step == 0, field, f"{parity} from {low} to {high}")
            elif kind == "farad":
                self.require(is_number(value) and low <= value <= high and on_grid(value, step), field,
                             f"from {low * 1e15:g} to {high * 1e15:g} fF in whole fF")
            else:
                self.require(is_number(value) and low <= value <= high and on_grid(value, step), field,
                             f"from {low:g} to {high:g} um on a {step * 1e3:g} nm grid")
            if kind != "count":
                self.snap(field, step)
        self.require(self.bias_l in (1.0, 2.0, 4.0, 8.0), "bias_l", "1, 2, 4 or 8 um, so that the mirror's fingers stay even")
        self.require((self.cmfb + self.integral) % 2 == 0, "integral", "a count that makes cmfb + integral even, for the load mirror's diode")

    # PARTS
    def pair(self) -> HbtPair:
        return HbtPair(emitters=self.emitters)

    def loads(self) -> MosMirror:
        return MosMirror(kind="p", w=2.0, l=2.0, fingers=2, ratios=((self.cmfb + self.integral) // 2, self.tail // 2, self.tail // 2))

    def bias(self) -> MosMirror:
        units = (2, self.tail, self.sink, self.sink, self.cmfb, self.integral)
        return MosMirror(kind="n", w=10.0, l=self.bias_l, fingers=int(self.bias_l), ratios=units)

    def resistors(self, role: str, units: int) -> RppdArray:
        return RppdArray(w=0.5, l=UNIT_LENGTH, groups=((f"{role}P", units, "series"), (f"{role}N", units, "series")))

    def children(self):
        parts = [self.pair(), self.loads(), self.bias(), self.resistors("RL", self.lift),
                 self.resistors("RS", self.sense), self.resistors("RZ", self.null)]
        return parts + ([self.resistors("RD", self.degeneration)] if self.degeneration else [])

    def netlist(self):
        second = {"w": f"{self.output_w:g}u", "l": f"{self.output_l:g}u", "ng": 4}
        pair = {"w": f"{self.cmfb_w:g}u", "l": f"{self.cmfb_l:g}u", "ng": 1}
        integral = {"w": f"{self.integral_w:g}u", "l": f"{self.integral_l:g}u", "ng": 1}
        small_p = {"w": "8u", "l": "1u", "ng": 1}
        switch = {"w": "0.5u", "l": "0.13u", "ng": 1}
        sources = ("sa", "sb") if self.degeneration else ("ct", "ct")

        # SIGNAL PATH
        lines = [
            self.pair().instance("PAIR", ["ca", "cb", "inp", "inn", "e", "VSS"]),
            self.loads().instance("LOADS", ["vcmfb", "ca", "cb", "vcmfb", "VDD", "VDD"]),
            self.bias().instance("BIAS", ["ib", "e", "outp", "outn", "ct", "it", "ib", "foot", "VSS"]),
            spice_line("MOP", "pmos", ["outp", "ca", "VDD", "VDD"], second),
            spice_line("MON", "pmos", ["outn", "cb", "VDD", "VDD"], second),
            self.resistors("RZ", self.null).instance("NULL", ["ca", "zp", "cb", "zn", "VSS"]),
            mim("CCP", "outp", "zp", self.miller),
            mim("CCN", "outn", "zn", self.miller),
            self.resistors("RL", self.lift).instance("LIFT", ["lt", "inp", "lt", "inn", "VSS"]),
        ]

        # CMFB
        # The proportional pair sets the crossover. The integral pair steers its tail between the load
        # diode and cd as the integrator CI charges, so that at DC the outputs sit at vcm whatever the tail
        # and load ratios. CI floats between the sensing pair's output (hold) and a replica of its diode (ar),
        # so that supply steps and start-up move both gates alike. The sensing pair's own diode (ad) must
        # not be the reference, because it follows vsense near the crossover and costs the loop its margin.
        lines += [
            self.resistors("RS", self.sense).instance("SENSE", ["outp", "vsense", "outn", "vsense", "VSS"]),
            mim("CSP", "outp", "vsense", self.bypass),
            mim("CSN", "outn", "vsense", self.bypass),
            spice_line("MCS", "nmos", ["vcmfb", "vsense", sources[0], "VSS"], pair),
            spice_line("MCR", "nmos", ["cd", "vcm", sources[1], "VSS"], pair),
            spice_line("MCD", "pmos", ["cd", "cd", "VDD", "VDD"], {"w": "2u", "l": "2u", "ng": 1, "m": self.cmfb + self.integral}),
            spice_line("MIS", "nmos", ["vcmfb", "hold", "it", "VSS"], integral),
            spice_line("MIR", "nmos", ["cd", "ar", "it", "VSS"], integral),
            spice_line("MAS", "nmos", ["ad", "vsense", "at", "VSS"], pair),
            spice_line("MAR", "nmos", ["hold", "vcm", "at", "VSS"], pair),
            spice_line("MAT", "nmos", ["at", "ib", "foot", "VSS"], {"w": f"{self.integrator_w:g}u", "l": f"{self.bias_l:g}u", "ng": 1}),
            spice_line("MAD", "pmos", ["ad", "ad", "VDD", "VDD"], small_p),
            spice_line("MAH", "pmos", ["hold", "ad", "VDD", "VDD"], small_p),
            spice_line("MRT", "nmos", ["ar", "ib", "foot", "VSS"], {"w": f"{self.integrator_w:g}u", "l": f"{self.bias_l:g}u", "ng": 1}),
            spice_line("MRD", "pmos", ["ar", "ar", "VDD", "VDD"], small_p | {"m": 2}),
            mim("CI", "hold", "ar", self.integrator),
        ]
        if self.degeneration:
            lines.append(self.resistors("RD", self.degeneration).instance("DEGEN", ["sa", "ct", "sb", "ct", "VSS"]))

        # ENABLE
        # With en low the PMOS gates are pulled to VDD, the bias diode to VSS and the lifts are cut at the top.
        # The foot switch opens the mirror's sources too, because its wide low-Vt devices otherwise leak
        # about 1.7 uA per op-amp at fast_hot through the input pair. CI is shorted, so that the
        # integral pair starts balanced.
        lines += [
            spice_line("MLS", "pmos", ["lt", "enb", "VDD", "VDD"], {"w": f"{self.switch_w:g}u", "l": "0.13u", "ng": 2}),
            spice_line("MBO", "nmos", ["ib", "enb", "VSS", "VSS"], switch),
            spice_line("MFT", "nmos", ["foot", "en", "VSS", "VSS"], {"w": f"{self.foot_w:g}u", "l": "0.13u", "ng": 4}),
        ]
        lines += [spice_line(f"MU{node.upper()}", "pmos", [node, "en", "VDD", "VDD"], switch)
                  for node in ("ca", "cb", "vcmfb", "cd", "ad", "ar")]
        lines.append(spice_line("MUHOLD", "pmos", ["hold", "en", "ar", "VDD"], switch))
        return lines
