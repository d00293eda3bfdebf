import dataclasses
import math

from ..cell import Cell, decimal, is_count, is_number, on_grid
from ..kit import spice_line
from ..primitives import MosMirror

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ROOM = 300.15  # K, the tt corner
UNIT_OHMS = 5220.0  # rppd unit of 0.5 x 10 um at res_typ and 27 C (runit_tt of benches/bias_startup.sp)
OUTPUTS = 3


def thermal_voltage(kelvin: float = ROOM) -> float:
    return BOLTZMANN * kelvin / CHARGE


def length(value: float) -> str:
    return f"{value:g}u"


@dataclasses.dataclass(frozen=True)
class Bias(Cell):
    """Weak-inversion beta multiplier with an enable and a start-up branch, sourcing one copy of its current per op-amp."""

    current: float = 2.5e-6  # reference target, A
    ratio: int = 8  # K, the degenerated device against the diode
    slope: float = 1.36  # n of the sg13_lv_nmos pair, fitted to the tt operating point
    unit_w: float = 0.5  # rppd unit, um
    unit_l: float = 10.0
    nmos_w: float = 5.0  # pair finger, um
    nmos_l: float = 1.0
    nmos_fingers: int = 4  # of the diode device, the other has ratio times as many
    pmos_w: float = 4.0  # mirror and output copies, um
    pmos_l: float = 2.0

    ports = ("VDD", "VSS", "en") + tuple(f"ibp{index + 1}" for index in range(OUTPUTS))

    @property
    def name(self) -> str:
        """bias, then each field that differs from its default, the current in nA."""
        short = {"current": "i", "ratio": "k", "slope": "n", "unit_w": "uw", "unit_l": "ul", "nmos_w": "nw", "nmos_l": "nl",
                 "nmos_fingers": "nf", "pmos_w": "pw", "pmos_l": "pl"}
        parts = ["bias"]
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if value != field.default:
                text = f"{round(value * 1e9)}" if field.name == "current" else decimal(value) if isinstance(value, float) else f"{value}"
                parts.append(f"{short[field.name]}{text}")
        return "_".join(parts).replace(".", "p")

    @property
    def resistance(self) -> float:
        return self.slope * thermal_voltage() * math.log(self.ratio) / self.current

    @property
    def units(self) -> int:
        """Whole rppd units in series for the reference resistor."""
        unit = UNIT_OHMS * (self.unit_l / 10.0) * (0.5 / self.unit_w)
        return max(1, round(self.resistance / unit))

    def check(self):
        self.require(is_number(self.current) and 0.5e-6 <= self.current <= 10e-6, "current",
                     "from 0.5 to 10 uA, so that the pair stays in weak inversion")
        self.require(is_count(self.ratio) and 2 <= self.ratio <= 32, "ratio", "a whole number from 2 to 32")
        self.require(on_grid(self.current * 1e9, 1.0), "current", "on a 1 nA grid, the last digit that the cell name holds")
        self.snap("current", 1e-9)
        self.require(is_number(self.slope) and 1.0 <= self.slope <= 2.0, "slope", "from 1.0 to 2.0")
        self.require(on_grid(self.slope, 0.001), "slope", "on a 0.001 grid, the last digit that the cell name holds")
        self.snap("slope", 0.001)
        self.require(is_number(self.unit_w) and 0.5 - 1e-9 <= self.unit_w <= 10.0, "unit_w", "from 0.5 um (Rppd.a) to 10 um")
        self.require(is_number(self.unit_l) and 0.5 - 1e-9 <= self.unit_l <= 50.0, "unit_l", "from 0.5 um (the kit's rppd minL) to 50 um")
        for field in ("nmos_w", "pmos_w"):
            value = getattr(self, field)
            self.require(is_number(value) and 0.15 <= value <= 10.0, field, "finger width from 0.15 to 10 um (kit Wmin 0.15 um)")
        for field in ("nmos_l", "pmos_l"):
            value = getattr(self, field)
            self.require(is_number(value) and 0.13 <= value <= 10.0, field, "length from 0.13 to 10 um (kit Lmin 0.13 um)")
        for field in ("unit_w", "unit_l", "nmos_w", "nmos_l", "pmos_w", "pmos_l"):
            value = getattr(self, field)
            self.require(abs(round(value / 0.01) * 0.01 - value) < 1e-9, field, "a multiple of 10 nm")
            self.snap(field, 0.01)
        self.require(is_count(self.nmos_fingers) and 1 <= self.nmos_fingers <= 16, "nmos_fingers", "from 1 to 16")
        self.require(abs(round(self.pmos_w / 0.02) * 0.02 - self.pmos_w) < 1e-9, "pmos_w", "a multiple of 20 nm, because the mirror splits it in two fingers")
        self.require(self.units <= 40, "current", "at most 40 rppd units in the reference resistor")

    def mirror(self) -> MosMirror:
        """The PMOS side of the core and the output copies, one branch each, two fingers a branch."""
        return MosMirror(kind="p", w=round(self.pmos_w / 2, 3), l=self.pmos_l, fingers=2, ratios=(1,) * (2 + OUTPUTS))

    def children(self):
        return [self.mirror()]

    def netlist(self):
        nmos = {"w": length(self.nmos_w), "l": length(self.nmos_l), "ng": 1}
        switch = {"w": "0.5u", "l": "0.13u", "ng": 1}
        foot = {"w": "2u", "l": "0.13u", "ng": 1}
        pull_up = {"w": "0.15u", "l": "10u", "ng": 1}
        resistor = {"w": length(self.unit_w), "l": length(self.unit_l), "b": 0}

        # CORE
        lines = [
            spice_line("MN1", "nmos", ["nb", "nb", "VSS", "VSS"], nmos | {"m": self.nmos_fingers}),
            spice_line("MN2", "nmos", ["pb", "nb", "ns", "VSS"], nmos | {"m": self.ratio * self.nmos_fingers}),
            self.mirror().instance("MIRROR", ["pb", "nb", *(f"ibp{index + 1}" for index in range(OUTPUTS)), "pb", "VDD", "VDD"]),
        ]
        nodes = ["ns"] + [f"nr{index}" for index in range(1, self.units)] + ["ne"]
        lines += [spice_line(f"RREF{index + 1}", "rppd", [first, second, "VSS"], resistor)
                  for index, (first, second) in enumerate(zip(nodes[:-1], nodes[1:]))]

        # ENABLE
        lines += [
            spice_line("MPI", "pmos", ["enb", "en", "VDD", "VDD"], switch),
            spice_line("MNI", "nmos", ["enb", "en", "VSS", "VSS"], switch),
            spice_line("MPOFF", "pmos", ["pb", "en", "VDD", "VDD"], switch),
            spice_line("MNOFF", "nmos", ["nb", "enb", "VSS", "VSS"], switch),
            # The foot switch opens the degenerated branch while en is low, because the wide
            # low-Vt pair otherwise leaks about 1 uA at fast_hot with its gates at VSS.
            spice_line("MNE", "nmos", ["ne", "en", "VSS", "VSS"], foot),
        ]

        # START-UP
        # The pull-up is a long, narrow PMOS so that the sense node draws well under a microamp
        # once the reference runs and the copy in MNS holds it low.
        lines += [
            spice_line("MPS1", "pmos", ["st1", "enb", "VDD", "VDD"], pull_up),
            spice_line("MPS2", "pmos", ["st2", "enb", "st1", "VDD"], pull_up),
            spice_line("MPS3", "pmos", ["st", "enb", "st2", "VDD"], pull_up),
            spice_line("MNS", "nmos", ["st", "nb", "VSS", "VSS"], nmos | {"m": self.nmos_fingers}),
            spice_line("MNK", "nmos", ["st", "enb", "VSS", "VSS"], switch),
            spice_line("MNST", "nmos", ["pb", "st", "VSS", "VSS"], switch),
        ]
        return lines
