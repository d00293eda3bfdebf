import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import inplace  # noqa: E402
from konbrik.write.spice import statements  # noqa: E402
from inplace import OUTPUTS, SUMMING, BenchError, crossover, db, parse_op, read_complex, read_injection  # noqa: E402

DEFAULT_GAIN_END = "high"
FIGURES = ("gain_db", "ugb_mhz", "pm_deg", "cmfb_ugb_mhz", "cmfb_pm_deg", "output_cm_mv", "current_ua")
SUFFIX = "_seat"


# NETLIST
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
MIM = "cap_cmim"
TWO_PINS = "rcldvi"  # elements whose first two words after the name are nets
SENSE = ("cms", "cmg")  # the sense node and the gates that it drives, brought out of the seat cell


def logical_lines(text: str) -> list[str]:
    """SPICE lines with their + continuations joined, comments and blank lines dropped."""
    try:
        return [statement for _, statement in statements(text)]
    except ValueError as error:
        raise BenchError(f"continuation with no line before it: {error}") from None


def model_index(words: list[str]) -> int:
    """Position of the subcircuit name in an instance line: the last word that is no parameter."""
    plain = [index for index, word in enumerate(words) if index > 1 and "=" not in word]
    if not plain:
        raise BenchError(f"instance line without a subcircuit: {' '.join(words)}")
    return plain[-1]


def subcircuits(text: str) -> dict:
    """name: (ports, element lines) of every subcircuit; anything outside them but .end fails."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise BenchError(f"unparsed line: {line!r}")
            if any("=" in word or word.lower() == "params:" for word in words[2:]):
                raise BenchError(f"subcircuit parameters are not supported: {line!r}")
            current = words[1].lower()
            found[current] = (words[2:], [])
        elif head == ".ends":
            if current is None:
                raise BenchError(f"unparsed line: {line!r}")
            current = None
        elif head == ".end" and current is None:
            continue
        elif current is None or head.startswith("."):
            raise BenchError(f"unparsed line: {line!r}")
        else:
            found[current][1].append(words)
    if current is not None:
        raise BenchError(f"subcircuit {current} has no .ends")
    return found


def flatten(definitions: dict, cell: str) -> list[tuple[str, list[str], str, list[str]]]:
    """(name, nets, model, parameters) of every element under the cell, with inner nets named by their path."""
    leaves = []

    def expand(name: str, nets: dict, path: str, depth: int) -> None:
        if depth > 20:
            raise BenchError(f"subcircuit {name} contains itself")
        for words in definitions[name][1]:
            letter = words[0][0].lower()
            if letter == "x":
                index = model_index(words)
                pins, model, parameters = words[1:index], words[index], words[index + 1:]
            elif letter in TWO_PINS and len(words) >= 4:
                pins, model, parameters = words[1:3], "", words[3:]
            elif letter == "m" and len(words) >= 6:
                pins, model, parameters = words[1:5], words[5], words[6:]
            else:
                raise BenchError(f"unparsed line in {name}: {' '.join(words)}")
            mapped = [nets.get(pin.lower(), pin if pin == "0" else f"{path}{pin}".lower()) for pin in pins]
            if letter == "x" and model.lower() in definitions:
                ports = definitions[model.lower()][0]
                if len(ports) != len(mapped):
                    raise BenchError(f"{words[0]} in {name} gives {len(mapped)} nets to {model}, which has {len(ports)} ports")
                if parameters:
                    raise BenchError(f"subcircuit parameters are not supported: {' '.join(words)}")
                expand(model.lower(), dict(zip((port.lower() for port in ports), mapped)), f"{path}{words[0]}.", depth + 1)
            else:
                leaves.append((f"{words[0]}{'.' + path.rstrip('.') if path else ''}", mapped, model, parameters))

    ports = definitions[cell.lower()][0]
    expand(cell.lower(), {port.lower(): port for port in ports}, "", 0)
    return leaves


def sense_node(leaves: list) -> str:
    """The one net that a MIM joins to each output: the node where the CMFB senses the output common mode."""
    joined = {}
    for _, nets, model, _ in leaves:
        if model.lower() == MIM:
            for output in ("outp", "outn"):
                if output in (net.lower() for net in nets):
                    joined.setdefault(output, set()).update(net for net in nets if net.lower() != output)
    found = joined.get("outp", set()) & joined.get("outn", set())
    if len(found) != 1:
        raise BenchError(f"{len(found)} nets are joined to both outputs by a MIM, not one: {sorted(found)}")
    return found.pop()


def seat_netlist(path: Path, cell: str) -> tuple[str, str]:
    """The cell, flattened and renamed, with its CMFB loop opened at the sense node: the gates there move to a new
    pin, and the node itself is brought out too. The filter closes the loop through a probe source."""
    if not path.is_file():
        raise BenchError(f"no netlist at {path}")
    definitions = subcircuits(path.read_text())
    if cell.lower() not in definitions:
        raise BenchError(f"{path.name} defines no subcircuit {cell}")
    ports = definitions[cell.lower()][0]
    if [port.lower() for port in ports] != [port.lower() for port in inplace.HbtOpamp.ports]:
        raise BenchError(f"{cell} has the ports {' '.join(ports)}, not {inplace.PORTS}")
    leaves = flatten(definitions, cell)
    sense = sense_node(leaves)

    name = cell + SUFFIX
    lines = [f".subckt {name} {' '.join(ports)} {' '.join(SENSE)}"]
    gates = 0
    for element, nets, model, parameters in leaves:
        if model.lower() in MOS and len(nets) == 4 and nets[1] == sense:
            nets = [nets[0], SENSE[1], *nets[2:]]
            gates += 1
        nets = [SENSE[0] if net == sense else net for net in nets]
        lines.append(" ".join([element, *nets, *([model] if model else []), *parameters]))
    if gates == 0:
        raise BenchError(f"no MOS gate on the sense node {sense}")
    return name, "\n".join([*lines, f".ends {name}", ""])


# RUN
# Ten points a decade read the crossover 0.1% lower and the margins within 0.01 degree of the forty of
# benches/inplace.py (op-amp 1's schematic at tt).
SWEEP = "ac dec 10 10 2g"


def breaks(k: int) -> list:
    """The differential loop at op-amp k's output pins and the CMFB loop at the sense node."""
    return [inplace.output_break(k), inplace.probe_break("vcmprobe", "icmprobe", SENSE[1], SENSE[0])]


def analysis(k: int) -> str:
    """Both loops by double injection, and the operating point that keepopinfo leaves in op1.

    Each loop takes a series and a shunt sweep of its own. With both loops in one pair of sweeps, op-amp 1's extracted
    netlist at fast_cold read 0.6% more crossover, 0.7 degree less margin and 2% more CMFB crossover, because its outputs
    and sense node are not symmetric.
    """
    p, n = OUTPUTS[k]
    groups = [[item] for item in breaks(k)]
    return "\n".join(["option keepopinfo", inplace.injection(groups, SWEEP), "setplot op1", f"print v({p}) v({n}) i(vdd{k})"])


OPEN_LOOP = "ac lin 1 10 10\nlet gain = (v(o1p) - v(o1n)) / (v(y1p) - v(y1n))\nwrdata gain.txt gain"


def operating_value(op: dict, name: str) -> float:
    if name not in op:
        raise BenchError(f"the operating point printed no {name}")
    return op[name]


def figures(k: int, op: dict, gain: list, loop: list, cmfb: list) -> dict:
    p, n = OUTPUTS[k]
    frequency, margin = crossover(loop)
    cmfb_frequency, cmfb_margin = crossover(cmfb)
    found = {"gain_db": db(gain[0][1]), "ugb_mhz": frequency / 1e6, "pm_deg": margin,
             "cmfb_ugb_mhz": cmfb_frequency / 1e6, "cmfb_pm_deg": cmfb_margin,
             "output_cm_mv": 1e3 * (operating_value(op, f"v({p})") + operating_value(op, f"v({n})")) / 2,
             "current_ua": -1e6 * operating_value(op, f"i(vdd{k})")}
    for name, value in found.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
    return found


def gain_end(code: str) -> str:
    """The end of the gain code that sign-off's gaincode names; the bench knows the ends and the middle only."""
    ends = {str(value): end for end, value in inplace.GAIN_CODES.items()}
    if code not in ends:
        raise BenchError(f"gaincode {code} is none of {', '.join(sorted(ends))}")
    return ends[code]


def measure(k: int, header: Path, netlist: Path, folder: Path, corner: str, end: str = DEFAULT_GAIN_END) -> dict:
    """Both runs of op-amp k in the folder: the filter with the seat cell, and the seat cell alone in open-loop."""
    if not header.is_file():
        raise BenchError(f"no models header at {header}")
    seat = seat_netlist(netlist, inplace.opamps()[k - 1].name)
    text = inplace.deck({"name": corner}, k, "seat", end, SUMMING, header=str(header), seat=seat)
    stdout = inplace.simulate(folder, text, analysis(k), f"{corner} seat opamp{k}")
    alone = folder / "open_loop"
    alone.mkdir(exist_ok=True)
    inplace.simulate(alone, inplace.open_loop_deck({"name": corner}, k, end, header=str(header), seat=seat), OPEN_LOOP,
                     f"{corner} open-loop opamp{k}")
    return figures(k, parse_op(stdout), read_complex(alone / "gain.txt", 1), read_injection(folder, "loop")[0],
                   read_injection(folder, "cmfb")[0])


def environment(name: str) -> str:
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 benches/seat.py")
    parser.add_argument("opamp", type=int, choices=(1, 2, 3))
    args = parser.parse_args(argv)
    try:
        vdd = float(environment("SIGNOFF_VDD"))
        if abs(vdd - inplace.VDD) > 1e-9:
            raise BenchError(f"the filter's bench runs at {inplace.VDD} V, not {vdd} V")
        end = gain_end(os.environ.get("SIGNOFF_GAINCODE") or str(inplace.GAIN_CODES[DEFAULT_GAIN_END]))
        found = measure(args.opamp, Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST")),
                        Path(environment("SIGNOFF_DIR")), environment("SIGNOFF_CORNER"), end)
    except (BenchError, ValueError) as error:
        print(f"seat bench: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
