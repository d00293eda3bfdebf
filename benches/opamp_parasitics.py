import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from konbrik.write.spice import statements as spice_statements  # noqa: E402

GENERATOR = "python3 benches/opamp_parasitics.py"
GROUND = ("vss", "0", "gnd", "untied_substrate")  # substrate taps and node 0 count as VSS
SUPPLY = ("vdd",)
INPUTS = ("inp", "inn")
OUTPUTS = ("outp", "outn")
FIRST_STAGE = ("ca", "cb")
NETS = INPUTS + OUTPUTS + FIRST_STAGE
MILLER = (("outp", "ca"), ("outn", "cb"))  # each output's own Miller capacitor and nulling resistor
SUMMING_BUDGET_FF = 30.0
COUPLING_BUDGET_FF = 2.0

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?(f)?", re.IGNORECASE)


class NetlistError(Exception):
    pass


def farads(word: str) -> float:
    found = NUMBER.fullmatch(word)
    if not found:
        raise ValueError(word)
    value, scale, _ = found.groups()
    return float(value) * SCALE[scale.lower()] if scale else float(value)


def net_of(node: str) -> str:
    # Resistance extraction splits a net into pieces named NET__PIECE, and every piece belongs to NET.
    return node.lower().partition("__")[0] or node.lower()


def statements(text: str) -> list[tuple[int, str]]:
    """(first line number, statement) with continuation lines joined and comments dropped."""
    try:
        return spice_statements(text)
    except ValueError as error:
        raise NetlistError(str(error)) from None


class Extracted:
    """The parasitic capacitors of one flat extracted netlist, summed per pair of nets.

    A parasitic is a C element with two nodes and a bare value. A C element with a model name and
    sizes, and every X instance (cap_cmim, transistors, rppd), is a device and is left out.
    """

    def __init__(self, path: Path):
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        self.path = path
        self.cell = None
        self.ports = []
        self.nodes = set()
        self.pairs = defaultdict(float)  # frozenset of two nets: farads
        self.parasitics = 0
        self.devices = 0
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise NetlistError(f"{path}: cannot read it ({error})") from None
        for number, line in statements(text):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if self.cell is not None:
                    raise NetlistError(f"{path}:{number}: a second .subckt, but the netlist must be flat")
                if len(words) < 2:
                    raise NetlistError(f"{path}:{number}: a .subckt with no name")
                self.cell, self.ports = words[1], [net_of(word) for word in words[2:] if "=" not in word]
                self.nodes.update(self.ports)
            elif head.startswith("."):
                continue
            elif head[0] == "c":
                self.capacitor(words, f"{path}:{number}")
            elif head[0] == "x":
                self.devices += 1
                self.nodes.update(net_of(word) for word in [word for word in words if "=" not in word][1:-1])
            elif head[0] in "bdefghijklmqrv":
                self.nodes.update(net_of(word) for word in words[1:3])
            else:
                raise NetlistError(f"{path}:{number}: cannot read '{line[:80]}'")
        if self.cell is None:
            raise NetlistError(f"{path}: no .subckt line")
        if not self.pairs:
            raise NetlistError(f"{path}: no parasitic capacitor, so it was not extracted with parasitics")

    def capacitor(self, words: list[str], where: str):
        if len(words) < 4:
            raise NetlistError(f"{where}: cannot read the capacitor '{' '.join(words)}'")
        value = words[3]
        if re.fullmatch(r"[a-z]\w*", value, re.IGNORECASE) and words[4:] and all("=" in word for word in words[4:]):
            self.devices += 1  # a capacitor model with its sizes, such as cap_cmim
            self.nodes.update(net_of(word) for word in words[1:3])
            return
        try:
            amount = farads(value)
        except ValueError:
            raise NetlistError(f"{where}: cannot read the value {value} of '{' '.join(words)}'") from None
        if len(words) > 4 and not all("=" in word for word in words[4:]):
            raise NetlistError(f"{where}: cannot read the capacitor '{' '.join(words)}'")
        if amount < 0:
            raise NetlistError(f"{where}: a negative parasitic capacitor '{' '.join(words)}'")
        first, second = net_of(words[1]), net_of(words[2])
        self.nodes.update((first, second))
        self.parasitics += 1
        if first != second:
            self.pairs[frozenset((first, second))] += amount

    def find(self, net: str) -> str:
        name = net.lower()
        if name not in self.nodes:
            raise NetlistError(f"{self.path}: no net {net} in {self.cell}")
        if not any(name in pair for pair in self.pairs):
            raise NetlistError(f"{self.path}: net {net} of {self.cell} has no parasitic capacitor")
        return name

    def load(self, net: str) -> dict:
        """Farads from net to VSS (with the substrate), to VDD and to every other net, with their total."""
        name = self.find(net)
        sums = {"vss": 0.0, "vdd": 0.0, "other": 0.0}
        for pair, amount in self.pairs.items():
            if name not in pair:
                continue
            (other,) = pair - {name}
            key = "vss" if other in GROUND else "vdd" if other in SUPPLY else "other"
            sums[key] += amount
        sums["total"] = sum(sums.values())
        return sums

    def coupling(self, first: str, second: str) -> float:
        return self.pairs.get(frozenset((self.find(first), self.find(second))), 0.0)

    def largest(self, net: str, count: int) -> list[tuple[str, float]]:
        name = self.find(net)
        others = [(next(iter(pair - {name})), amount) for pair, amount in self.pairs.items() if name in pair]
        return sorted(others, key=lambda item: -item[1])[:count]


def verdict(femtofarads: float, budget: float) -> str:
    return "met" if femtofarads <= budget else f"missed by {femtofarads - budget:.2f}"


def load_table(netlists: list[Extracted]) -> list[str]:
    lines = ["| Op-amp | Net | To VSS (fF) | To VDD (fF) | To other nets (fF) | Total (fF) | Budget of 30 fF |",
             "|---|---|---|---|---|---|---|"]
    for netlist in netlists:
        for net in NETS:
            sums = {key: value * 1e15 for key, value in netlist.load(net).items()}
            budget = verdict(sums["total"], SUMMING_BUDGET_FF) if net in INPUTS else ""
            lines.append(f"| {netlist.cell} | {net} | {sums['vss']:.2f} | {sums['vdd']:.2f} | {sums['other']:.2f} | "
                         f"{sums['total']:.2f} | {budget} |")
    return lines


def coupling_table(netlists: list[Extracted]) -> list[str]:
    lines = ["| Op-amp | From | To | Coupling (fF) | Budget of 2 fF |", "|---|---|---|---|---|"]
    for netlist in netlists:
        rows = [(output, net, "budget") for output in OUTPUTS for net in INPUTS]
        rows += [(output, net, "beside its Miller path" if (output, net) in MILLER else "crossed")
                 for output in OUTPUTS for net in FIRST_STAGE]
        rows += [(*INPUTS, "summing nodes")]
        for first, second, kind in rows:
            amount = netlist.coupling(first, second) * 1e15
            budget = verdict(amount, COUPLING_BUDGET_FF) if kind == "budget" else kind
            lines.append(f"| {netlist.cell} | {first} | {second} | {amount:.3f} | {budget} |")
    return lines


def detail(netlists: list[Extracted], count: int) -> list[str]:
    lines = []
    for netlist in netlists:
        for net in NETS:
            parts = ", ".join(f"{other} {amount * 1e15:.2f}" for other, amount in netlist.largest(net, count))
            lines.append(f"{netlist.cell} {net}: {parts}")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Parasitic capacitance of the op-amps' nets in extracted netlists")
    parser.add_argument("netlists", nargs="+", type=Path, help="flat netlists from signoff extract")
    parser.add_argument("--largest", type=int, default=0, help="also list each net's largest capacitors (fF)")
    args = parser.parse_args(argv)

    try:
        netlists = [Extracted(path) for path in args.netlists]
        lines = [f"{netlist.cell}: {netlist.parasitics} parasitic capacitors read, {netlist.devices} devices left out"
                 for netlist in netlists]
        lines += [""] + load_table(netlists) + [""] + coupling_table(netlists)
        if args.largest:
            lines += [""] + detail(netlists, args.largest)
    except NetlistError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
