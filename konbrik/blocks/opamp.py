import dataclasses

from ..canvas import Canvas
from ..cell import Cell, RuleError, is_count, is_number, snapped
from ..kit import spice_line
from ..primitives import HbtPair, Mim, MosMirror, MosRow, RppdArray
from ..primitives.hbt_pair import EMITTERS
from ..primitives.mos_mirror import BRANCHES
from ..shelves import GAP, Part, draw_shelves, footprint, outline, pack, pack_around

UNIT_LENGTH = 10.0  # um, rppd unit of the lift, sense and nulling resistors (0.5 um wide)
LOAD = 2.0  # um, width and length of a load finger
BIAS_BUS = 1.5  # um; at 0.6 um the bias mirror's drain buses put 140 fF between the outputs over the rows' length
SHELF = 8.0  # um, estimate of a shelf's floor and lanes above its tallest part
# pitch of the lanes and tracks of the sensitive nets: the summing nodes, the outputs and the
# Miller nodes, whose coupling at the 0.5 um pitch halved the crossover after extraction
SPACE = {"inp": 4.0, "inn": 4.0, "outp": 1.5, "outn": 1.5, "ca": 1.5, "cb": 1.5, "zp": 1.5, "zn": 1.5, "vsense": 1.5}


@dataclasses.dataclass(frozen=True)
class Loose:
    name: str  # device name in its MosRow
    kind: str
    w: float  # total width, um
    l: float
    nets: tuple  # drain, gate, source
    fingers: int


def mim_side(farads: float) -> float:
    """Side of a square cap_cmim of about this value at the kit's 1.5 fF/um2 and 0.04 fF/um of edge."""
    area = farads * 1e15
    side = 0.0
    for _ in range(20):
        side = (area - 0.16 * side) ** 0.5 / 1.5 ** 0.5
    return snapped(side, 0.01)


def mim(name: str, top: str, bottom: str, farads: float) -> str:
    side = mim_side(farads)
    return spice_line(name, "cmim", [top, bottom], {"w": f"{side:g}u", "l": f"{side:g}u"})


def mim_cell(farads: float) -> Mim:
    side = mim_side(farads)
    return Mim(w=side, l=side)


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
    "output_w": ("ow", "um", 1.0, 40.0, 0.04),  # four fingers on the 10 nm grid
    "output_l": ("ol", "um", 0.13, 2.0, 0.01),
    "bias_l": ("bl", "um", 2.0, 8.0, 1.0),
    "cmfb_w": ("cw", "um", 0.3, 10.0, 0.02),  # two fingers
    "cmfb_l": ("cl", "um", 0.13, 10.0, 0.01),
    "integral_w": ("pw", "um", 0.3, 10.0, 0.02),
    "integral_l": ("pl", "um", 0.13, 10.0, 0.01),
    "integrator_w": ("iw", "um", 0.3, 10.0, 0.02),
    "switch_w": ("sw", "um", 0.5, 20.0, 0.02),
    "foot_w": ("fw", "um", 1.0, 40.0, 0.04),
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
        self.require(self.bias_l in (2.0, 4.0, 8.0), "bias_l", "2, 4 or 8 um, so that each of the mirror's two rows holds whole fingers")
        self.require((self.cmfb + self.integral) % 2 == 0, "integral", "a count that makes cmfb + integral even, for the load mirror's diode")
        try:
            self.parts()
        except RuleError as error:
            raise RuleError(type(self).__name__, "parts", f"every part must be drawable, and {error}", None) from error

    # PARTS
    def pair(self) -> HbtPair:
        return HbtPair(emitters=self.emitters)

    def bias(self) -> MosMirror:
        """One of the two rows of the bias mirror, each with half of every branch's fingers."""
        units = (2, self.tail, self.sink, self.sink, self.cmfb, self.integral)
        return MosMirror(kind="n", w=10.0, l=self.bias_l, fingers=int(self.bias_l) // 2, ratios=units, bus=BIAS_BUS)

    def resistors(self, role: str, units: int) -> RppdArray:
        return RppdArray(w=0.5, l=UNIT_LENGTH, groups=((f"{role}P", units, "series"), (f"{role}N", units, "series")))

    def capacitors(self) -> dict:
        """Instance name: (MIM, top plate, bottom plate), each bottom plate on the lower-impedance node."""
        miller, bypass, integrator = (mim_cell(farads) for farads in (self.miller, self.bypass, self.integrator))
        return {"CCP": (miller, "zp", "outp"), "CCN": (miller, "zn", "outn"),
                "CSP": (bypass, "vsense", "outp"), "CSN": (bypass, "vsense", "outn"),
                "CI": (integrator, "hold", "ar")}

    def loose(self) -> list[Loose]:
        """Every device that no matched primitive holds, with its total width, drain, gate and source."""
        sources = ("sa", "sb") if self.degeneration else ("ct", "ct")
        diode = self.cmfb + self.integral
        devices = [
            # CMFB
            # The proportional pair sets the crossover. The integral pair steers its tail between the load
            # diode and cd as the integrator CI charges, so that at DC the outputs sit at vcm whatever the tail
            # and load ratios. CI floats between the sensing pair's output (hold) and a replica of its diode (ar),
            # so that supply steps and start-up move both gates alike. The sensing pair's own diode (ad) must
            # not be the reference, because it follows vsense near the crossover and costs the loop its margin.
            Loose("CS", "n", self.cmfb_w, self.cmfb_l, ("vcmfb", "vsense", sources[0]), 2),
            Loose("CR", "n", self.cmfb_w, self.cmfb_l, ("cd", "vcm", sources[1]), 2),
            Loose("AS", "n", self.cmfb_w, self.cmfb_l, ("ad", "vsense", "at"), 2),
            Loose("AR", "n", self.cmfb_w, self.cmfb_l, ("hold", "vcm", "at"), 2),
            Loose("IS", "n", self.integral_w, self.integral_l, ("vcmfb", "hold", "it"), 2),
            Loose("IR", "n", self.integral_w, self.integral_l, ("cd", "ar", "it"), 2),
            Loose("AT", "n", self.integrator_w, self.bias_l, ("at", "ib", "foot"), 2),
            Loose("RT", "n", self.integrator_w, self.bias_l, ("ar", "ib", "foot"), 2),
            Loose("AD", "p", 8.0, 1.0, ("ad", "ad", "VDD"), 2),
            Loose("AH", "p", 8.0, 1.0, ("hold", "ad", "VDD"), 2),
            Loose("RD", "p", 16.0, 1.0, ("ar", "ar", "VDD"), 4),

            # LOADS AND SECOND STAGE
            # cd's diode matches the load mirror's diode finger for finger.
            Loose("LV", "p", LOAD * diode, LOAD, ("vcmfb", "vcmfb", "VDD"), diode),
            Loose("LA", "p", LOAD * self.tail, LOAD, ("ca", "vcmfb", "VDD"), self.tail),
            Loose("LB", "p", LOAD * self.tail, LOAD, ("cb", "vcmfb", "VDD"), self.tail),
            Loose("CD", "p", LOAD * diode, LOAD, ("cd", "cd", "VDD"), diode),
            Loose("OP", "p", self.output_w, self.output_l, ("outp", "ca", "VDD"), 4),
            Loose("ON", "p", self.output_w, self.output_l, ("outn", "cb", "VDD"), 4),

            # ENABLE
            # With en low the PMOS gates are pulled to VDD, the bias diode to VSS and the lifts are cut at the top.
            # The foot switch opens the mirror's sources too, because its wide low-Vt devices otherwise leak
            # about 1.7 uA per op-amp at fast_hot through the input pair. CI is shorted, so that the
            # integral pair starts balanced.
            Loose("LS", "p", self.switch_w, 0.13, ("lt", "enb", "VDD"), 2),
            Loose("BO", "n", 0.5, 0.13, ("ib", "enb", "VSS"), 2),
            Loose("FT", "n", self.foot_w, 0.13, ("foot", "en", "VSS"), 4),
        ]
        devices += [Loose(f"U{node.upper()}", "p", 0.5, 0.13, (node, "en", "VDD"), 2) for node in ("ca", "cb", "vcmfb", "cd", "ad", "ar")]
        devices.append(Loose("UHOLD", "p", 0.5, 0.13, ("hold", "en", "ar"), 2))
        return devices

    def rows(self) -> list[tuple]:
        """(MosRow, its devices) for the loose devices, one row for each kind, finger width and length."""
        groups = {}
        for device in self.loose():
            key = (device.kind, snapped(device.w / device.fingers, 0.01), device.l)
            groups.setdefault(key, []).append(device)
        found = []
        for (kind, width, length), devices in groups.items():
            for start in range(0, len(devices), BRANCHES):
                chunk = devices[start:start + BRANCHES]
                row = MosRow(kind=kind, w=width, l=length, devices=tuple((device.name, device.fingers) for device in chunk))
                found.append((row, chunk))
        return found

    def resistor_parts(self) -> dict:
        """Instance name: (array, nets in port order)."""
        parts = {"NULL": (self.resistors("RZ", self.null), ["ca", "zp", "cb", "zn", "VSS"]),
                 "LIFT": (self.resistors("RL", self.lift), ["lt", "inp", "lt", "inn", "VSS"]),
                 "SENSE": (self.resistors("RS", self.sense), ["outp", "vsense", "outn", "vsense", "VSS"])}
        if self.degeneration:
            parts["DEGEN"] = (self.resistors("RD", self.degeneration), ["sa", "ct", "sb", "ct", "VSS"])
        return parts

    def parts(self) -> dict:
        """Instance name: (cell, nets in the cell's port order), for every part of the netlist and the layout."""
        found = {"PAIR": (self.pair(), ["ca", "cb", "inp", "inn", "e", "VSS"])}
        for half in "AB":
            found[f"BIAS{half}"] = (self.bias(), ["ib", "e", "outp", "outn", "ct", "it", "ib", "foot", "VSS"])
        for index, (row, devices) in enumerate(self.rows(), start=1):
            nets = [net for device in devices for net in device.nets]
            found[f"{row.kind.upper()}ROW{index}"] = (row, nets + ["VDD" if row.kind == "p" else "VSS"])
        found |= self.resistor_parts()
        for name, (capacitor, top, bottom) in self.capacitors().items():
            found[name] = (capacitor, [top, bottom])
        return found

    def children(self):
        return [cell for cell, _ in self.parts().values()]

    def netlist(self):
        return [cell.instance(name, nets) for name, (cell, nets) in self.parts().items()]

    # LAYOUT
    def shelves(self, canvas: Canvas) -> list[list[Part]]:
        """Bottom up: the two bias rows, the HbtPair on the axis among the NMOS rows, then the rest with the MIMs on top."""
        parts = [Part(name, cell, tuple(nets), space=tuple((net, pitch) for net, pitch in SPACE.items() if net in nets)) for name, (cell, nets) in self.parts().items()]
        named = {part.name: part for part in parts}
        bias = [named["BIASA"], named["BIASB"]]
        nrows = [part for part in parts if part.name.startswith("NROW")]
        prows = [part for part in parts if part.name.startswith("PROW")]
        others = [part for part in parts if part not in bias + nrows + prows + [named["PAIR"]]]
        middle = len(nrows) // 2
        height = {part.name: outline(canvas, part.cell).height() for part in parts}

        def stack(width: float) -> list[list[Part]]:
            # The lift resistors stand beside the pair, so that the summing nodes stay in one shelf.
            lift = [part for part in others if part.name == "LIFT"]
            rest = [part for part in prows + others if part.name != "LIFT"]
            shelf, rest = pack_around(canvas, named["PAIR"], nrows[:middle], lift + nrows[middle:], rest, width)
            # tallest first, so that the MIMs share the top shelf
            rest = sorted(rest, key=lambda part: -height[part.name])
            return [[part] for part in bias] + [shelf] + pack(canvas, rest, width)[::-1]

        def area(shelves: list) -> float:
            wide = max(sum(footprint(canvas, part) for part in shelf) for shelf in shelves)
            return wide * sum(max(height[part.name] for part in shelf) + SHELF for shelf in shelves)

        # The bias rows set the least width; a wider block can save a shelf.
        least = max(footprint(canvas, part) for part in bias) - GAP
        return min((stack(least * (1 + step / 10)) for step in range(4)), key=area)

    def draw(self, canvas: Canvas) -> None:
        # The summing nodes leave on the right, nearer the pair's channel, and the outputs on the left.
        draw_shelves(canvas, self.shelves(canvas), self.ports, left=("outp", "outn"), space=SPACE)
