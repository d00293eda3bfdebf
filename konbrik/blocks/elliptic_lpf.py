import dataclasses

from ..cell import Cell, is_number, on_grid
from ..filters.synthesis import SHIFT_RANGE, synthesize, unit_length, unit_resistance
from ..primitives import CmimBank, RppdArray
from .bias import Bias
from .opamp import UNIT_LENGTH, HbtOpamp
from .trim import BW_BITS, GAIN_BITS, CmReference, GainBank, TrimLogic, variant

SUMMING = 0.90  # V, op-amp inputs
OUTPUT = 0.70  # V, op-amp outputs
VDD = 1.2
LONG_UNIT = 10.0  # um, the 0.5 um wide rppd unit of R, R1 and RF, as in the op-amps
SHORT_UNIT = 500.0  # ohms, the unit of R4 and of the gain bank
GROUPS = {"R1": "DAMP", "R2": "LOOP", "R3": "INTEG", "R4": "INPUT", "R6": "FEED", "RF": "FB"}  # rppd groups, letters only
SIZES = {"sink": (10, 12, 8), "null": (2, 2, 4), "miller": (0.36e-12, 0.42e-12, 0.42e-12), "degeneration": (12, 8, 16),
         "integrator_w": (2.5, 1.5, 2.5)}  # op-amps 1 to 3


def connect(cell: Cell, name: str, **nets) -> str:
    """An instance line with its nets given by port name; every port must be named, and nothing else."""
    missing = [port for port in cell.ports if port not in nets]
    extra = sorted(set(nets) - set(cell.ports))
    if missing or extra:
        raise ValueError(f"{cell.name} instance {name}: ports without a net {missing}, nets without a port {extra}")
    return cell.instance(name, [nets[port] for port in cell.ports])


def units(ohms: float, unit: float) -> int:
    """An even count of units, so that the p and n groups of one array share its centroid."""
    return max(2, 2 * round(ohms / unit / 2))


@dataclasses.dataclass(frozen=True)
class EllipticLpf(Cell):
    """The channel filter: Fleischer-Tow biquad and first-order stage around three HbtOpamps, with bandwidth and gain trim."""

    q_shift: float = 1.1  # Q pre-distortion handed to the synthesis, R1 = R6 = Q·R / q_shift, set for slow_cold
    gain_base: int = 58  # gain bank, 500 ohm units always in each RX
    gain_step: int = 7  # units of the gain bank's LSB segment

    ports = (("inp", "inn", "outp", "outn") + tuple(f"bw{bit}" for bit in range(BW_BITS))
             + tuple(f"gain{bit}" for bit in range(GAIN_BITS)) + ("en", "VDD", "VSS"))

    @property
    def name(self) -> str:
        return variant("elliptic_lpf", self, {"q_shift": "q", "gain_base": "gb", "gain_step": "gs"})

    def check(self):
        low, high = SHIFT_RANGE
        self.require(is_number(self.q_shift) and low <= self.q_shift <= high, "q_shift", f"from {low} to {high}")
        self.require(on_grid(self.q_shift, 0.001), "q_shift", "on a 0.001 grid, the last digit that the cell name holds")
        self.snap("q_shift", 0.001)
        self.require_count("gain_base", 2, 200, "a count from 2 to 200")
        self.require(self.gain_base % 2 == 0, "gain_base", "an even count, because the segments take the odd one")
        self.require_count("gain_step", 1, 50, "a whole count from 1 to 50")

    # VALUES
    def design(self):
        return synthesize(q_shift=self.q_shift)

    def resistors(self) -> dict[str, tuple[float, float, int]]:
        """(unit length in um, unit ohms, units) of R (R2, R3), R1 (R1, R6), R4 and RF.

        R, R1 and RF take long units, which keeps the netlist small and gives them one head share, so
        that Q = R1/R and the real pole hold over the corners. R4 is too small for them.
        """
        ideal = self.design().ideal
        long_ohms = unit_resistance(LONG_UNIT)
        short_length = round(round(unit_length(SHORT_UNIT) / 0.01) * 0.01, 2)
        short_ohms = unit_resistance(short_length)
        found = {name: (LONG_UNIT, long_ohms, units(ideal[name], long_ohms)) for name in ("R", "R1", "RF")}
        found["R4"] = (short_length, short_ohms, units(ideal["R4"], short_ohms))
        return found

    def gain_bank(self) -> GainBank:
        return GainBank(base=self.gain_base, step=self.gain_step)

    def bank(self) -> CmimBank:
        return CmimBank(unit=6.4, fixed=26)

    def array(self, value: str, *names: str) -> RppdArray:
        """The matched pair or pairs of one network value, each side a series group."""
        length, _, count = self.resistors()[value]
        groups = tuple((f"{GROUPS[item]}{side}", count, "series") for item in names for side in "PN")
        return RppdArray(w=0.5, l=length, groups=groups)

    def ohms(self) -> dict[str, float]:
        values = {name: unit * count for name, (_, unit, count) in self.resistors().items()}
        values["RX"] = self.gain_bank().ohms(2 ** (GAIN_BITS - 1))
        return values

    # OP-AMPS
    def lifts(self) -> list[int]:
        """Lift units that hold each summing node at 0.90 V against the resistors to op-amp outputs, op-amp 3 at the middle gain code."""
        values = self.ohms()
        pull = SUMMING - OUTPUT
        currents = [pull / values["R1"] + pull / values["R"], pull / values["R"], pull / values["RX"] + pull / values["RF"]]
        unit = unit_resistance(UNIT_LENGTH)
        return [max(2, 2 * round((VDD - SUMMING) / current / unit / 2)) for current in currents]

    def opamps(self) -> list[HbtOpamp]:
        lifts = self.lifts()
        return [HbtOpamp(label=f"opamp{index + 1}", lift=lifts[index], **{field: sizes[index] for field, sizes in SIZES.items()})
                for index in range(3)]

    def parts(self) -> dict:
        return {"bias": Bias(), "logic": TrimLogic(), "reference": CmReference(), "bank": self.bank(), "gain": self.gain_bank(),
                "r": self.array("R", "R2", "R3"), "r1": self.array("R1", "R1", "R6"), "r4": self.array("R4", "R4"),
                "rf": self.array("RF", "RF")}

    def children(self):
        return [*self.parts().values(), *self.opamps()]

    # NETLIST
    def netlist(self):
        parts = self.parts()
        codes = {f"bw{bit}": f"bw{bit}" for bit in range(BW_BITS)} | {f"gain{bit}": f"gain{bit}" for bit in range(GAIN_BITS)}
        bits = {f"b{bit}": f"b{bit}" for bit in range(BW_BITS)} | {f"bb{bit}": f"bb{bit}" for bit in range(BW_BITS)}
        gain_bits = {f"gb{bit}": f"gb{bit}" for bit in range(GAIN_BITS)}
        supply = {"VDD": "VDD", "VSS": "VSS"}
        out = {1: {"p": "o1p", "n": "o1n"}, 2: {"p": "o2p", "n": "o2n"}, 3: {"p": "outp", "n": "outn"}}
        summing = {k: {"p": f"s{k}p", "n": f"s{k}n"} for k in (1, 2, 3)}

        # BIAS, LOGIC AND REFERENCE
        lines = [connect(parts["bias"], "BIAS", en="en", ibp1="ib1", ibp2="ib2", ibp3="ib3", **supply),
                 connect(parts["logic"], "LOGIC", en="en", enb="enb", **codes, **bits, **gain_bits, **supply),
                 connect(parts["reference"], "REF", vcm="vcm", enb="enb", **supply)]

        # OP-AMPS
        for k, cell in enumerate(self.opamps(), start=1):
            lines.append(connect(cell, f"OP{k}", inp=summing[k]["p"], inn=summing[k]["n"], outp=out[k]["p"], outn=out[k]["n"],
                                 vcm="vcm", ib=f"ib{k}", en="en", enb="enb", **supply))

        # NETWORK
        # A side's input and its op-amp outputs feed the other side's summing nodes, because an
        # output is in phase with the input of its own side.
        ends = {}
        for side, other in (("P", "N"), ("N", "P")):
            s, o = side.lower(), other.lower()
            ends |= {f"{GROUPS['R2']}{side}": (out[2][o], summing[1][o]), f"{GROUPS['R3']}{side}": (out[1][s], summing[2][o]),
                     f"{GROUPS['R1']}{side}": (out[1][s], summing[1][o]), f"{GROUPS['R6']}{side}": (f"in{s}", summing[2][o]),
                     f"{GROUPS['R4']}{side}": (f"in{s}", summing[1][o]), f"{GROUPS['RF']}{side}": (out[3][s], summing[3][o])}
            for name, (top, bottom) in ((f"C1{side}", (out[1][s], summing[1][o])), (f"C2{side}", (out[2][s], summing[2][o])),
                                        (f"CF{side}", (out[3][s], summing[3][o]))):
                lines.append(connect(parts["bank"], name, S=bottom, O=top, **bits, VDD="VDD"))
            for name, start in ((f"RXI{side}", f"in{s}"), (f"RXO{side}", out[2][s])):
                lines.append(connect(parts["gain"], name, A=start, B=summing[3][o], **gain_bits, **supply))
        for key in ("r", "r1", "r4", "rf"):
            array = parts[key]
            nets = {"VSS": "VSS"}
            for group, _, _ in array.groups:
                nets[f"{group}A"], nets[f"{group}B"] = ends[group]
            lines.append(connect(array, key.upper(), **nets))
        return lines
