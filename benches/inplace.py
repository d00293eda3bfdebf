"""In-place op-amp bench: each op-amp in its seat in the filter network, at every corner."""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from konbrik.blocks import Bias, HbtOpamp  # noqa: E402
from konbrik.blocks.elliptic_lpf import EllipticLpf  # noqa: E402
from konbrik.blocks.trim import BW_BITS, GAIN_BITS  # noqa: E402
from konbrik.filters.synthesis import unit_length, unit_resistance  # noqa: E402
from konbrik.blocks.opamp import UNIT_LENGTH, mim  # noqa: E402
from konbrik.kit import spice_line  # noqa: E402
from konbrik.write.spice import definitions  # noqa: E402

LIMITS = ROOT / "signoff" / "elliptic_lpf.limits.toml"
FILTER = EllipticLpf()
BW_CODE = 14  # 26 + 14 units of 62.5 fF, the synthesis' 2.5 pF
GAIN_CODES = {"high": 2 ** GAIN_BITS - 1, "mid": 2 ** (GAIN_BITS - 1), "low": 0}  # ends and middle of the gain code
OUTPUTS = {1: ("o1p", "o1n"), 2: ("o2p", "o2n"), 3: ("outp", "outn")}  # the block's output nets of each op-amp
SUMMING = 0.90
OUTPUT = 0.70
VDD = 1.2
PORTS = " ".join(HbtOpamp.ports)


COUNTS = "itl1=100 itl2=50 srcsteps=0"  # every solve bounded by count, as in the filter's benches


class BenchError(RuntimeError):
    pass


# CORNERS
def corners() -> list[dict]:
    table = tomllib.loads(LIMITS.read_text())["corner"]
    found = []
    for corner in table:
        found.append({"name": corner["name"], "temp": corner["temp"], "mos": f"mos_{corner['process']}",
                      "hbt": f"hbt_{corner.get('hbt', 'typ')}", "res": f"res_{corner.get('res', 'typ')}",
                      "cap": f"cap_{corner.get('cap', 'typ')}"})
    return found


# SIZING
def unit_ohms() -> float:
    """One 0.5 by 10 um rppd unit by the synthesis' resistor model."""
    return unit_resistance(UNIT_LENGTH)


def resistor_values(gain_end: str = "high") -> dict:
    """The block's network values, with RX at an end or the middle of the gain code and C at the bench's code."""
    ohms = FILTER.ohms()
    ohms["R2"] = ohms["R3"] = ohms["R"]
    ohms["R6"] = ohms["R1"]
    ohms["RX"] = FILTER.gain_bank().ohms(GAIN_CODES[gain_end])
    ohms["C"] = ohms["CF"] = (FILTER.bank().fixed + BW_CODE) * 62.5e-15
    return ohms


def opamps() -> list[HbtOpamp]:
    return FILTER.opamps()


# DECK
def rppd(name: str, a: str, b: str, ohms: float) -> str:
    return spice_line(name, "rppd", [a, b, "0"], {"w": "0.5u", "l": f"{unit_length(ohms):.3f}u", "b": 0})


def block(mode: str, probe: int, seat: str = "") -> list[str]:
    """The filter's own netlist, opened for the bench: each op-amp's pins through probe sources, its supply and outputs
    through current probes, and the reference through a step source. In the seat mode op-amp `probe` is the cell `seat`,
    whose two last pins are its CMFB loop opened at the sense node."""
    lines = []
    for line in FILTER.netlist():
        words = line.split()
        if words[0].startswith("XOP"):
            k = int(words[0][3:])
            nets = dict(zip(HbtOpamp.ports, words[1:-1]))
            if (nets["inp"], nets["inn"], (nets["outp"], nets["outn"])) != (f"s{k}p", f"s{k}n", OUTPUTS[k]):
                raise BenchError(f"op-amp {k} of the filter is not wired as the bench expects: {line}")
            nets |= {"inp": f"y{k}p", "inn": f"y{k}n", "outp": f"{OUTPUTS[k][0]}_pin", "outn": f"{OUTPUTS[k][1]}_pin", "VDD": f"vdd{k}"}
            seated = mode == "seat" and probe == k
            line = " ".join([words[0], *nets.values(), *(["cms", "cmg", seat] if seated else [words[-1]])])
            line += " cmac=1" if (mode == "cm" and probe == k) else ""
        elif words[0] == "XREF":
            if words[1] != "vcm":
                raise BenchError(f"the filter's reference does not drive vcm: {line}")
            line = " ".join([words[0], "vcmd", *words[2:]])
        lines.append(line)
    return lines


def subcircuits(cells: list) -> str:
    return "\n".join(definitions(cells))


def corner_lines(corner: dict) -> list[str]:
    return [f".lib cornerMOSlv.lib {corner['mos']}", f".lib cornerHBT.lib {corner['hbt']}",
            f".lib cornerRES.lib {corner['res']}", f".lib cornerCAP.lib {corner['cap']}", f".temp {corner['temp']}"]


def reference(mode: str) -> list[str]:
    """The 0.70 V CMFB reference: an rppd divider, stepped by 20 mV in the step mode."""
    lines = [spice_line("MCMT", "pmos", ["vcmt", "enb", "vdd", "vdd"], {"w": "4u", "l": "0.13u", "ng": 1}),
             rppd("RCMT", "vcmt", "vcmd", 5 * 26.1e3), rppd("RCMB", "vcmd", "0", 7 * 26.1e3)]
    step = " pulse(0 20m 1u 10n 10n 1 2)" if mode == "step" else ""
    return lines + [f"VCMSTEP vcm vcmd dc 0{step}"]


def sense_break(cell: HbtOpamp) -> tuple[str, str]:
    """The instance line of the row that holds the CMFB sense devices, and the line with their gates on vsg."""
    for name, (part, nets) in cell.parts().items():
        devices = dict(getattr(part, "devices", ()))
        if "CS" in devices and "AS" in devices:
            broken = ["vsg" if port in ("CSG", "ASG") else net for port, net in zip(part.ports, nets)]
            if broken.count("vsg") != 2 or [nets[part.ports.index(port)] for port in ("CSG", "ASG")] != ["vsense", "vsense"]:
                raise BenchError(f"{cell.name}: the sense devices' gates are not both on vsense")
            return part.instance(name, nets), part.instance(name, broken)
    raise BenchError(f"{cell.name} has no row that holds both CMFB sense devices")


def deck(corner: dict, probe: int, mode: str, gain_end: str, input_cm: float, header: str = "", seat: tuple = ()) -> str:
    """mode: op, off (en low), dm (differential loop of op-amp `probe`), cm (its CMFB loop), step, en and supply (start-up),
    or seat (both loops of op-amp `probe`, for sign-off).

    header: a models file that replaces the corner's libraries. seat: (name, definitions) of the cell that takes op-amp
    `probe`'s place.
    """
    y = {k: {"p": f"y{k}p", "n": f"y{k}n"} for k in (1, 2, 3)}
    x = {k: {"p": f"s{k}p", "n": f"s{k}n"} for k in (1, 2, 3)}
    models = [f".include {header}"] if header else corner_lines(corner)
    # The seat takes Newton iterations first: with noopiter, gmin stepping ran for more than 5 minutes on
    # op-amp 3's extracted netlist at slow_hot, which Newton solves at once.
    options = f".option rshunt=1e12 {COUNTS}" if mode == "seat" else f".option noopiter rshunt=1e12 {COUNTS}"  # as the ac bench
    lines = [f"In-place bench {corner['name']} {mode} opamp{probe} gain {gain_end}", *models, options]
    text = subcircuits(FILTER.children())
    if seat:
        text += "\n" + seat[1]
    cells = opamps()
    if mode == "cm":
        breaks = [sense_break(cell) for cell in cells]
        for line, broken in dict(breaks).items():
            if text.count(line) != [pair[0] for pair in breaks].count(line):
                raise BenchError(f"the row of the CMFB sense devices ({line.split()[0]}) was not found once in each op-amp")
            text = text.replace(line, "VCMPROBE vsg vsense dc 0 ac {cmac}\nICMPROBE 0 vsense dc 0 ac 0\n" + broken)
        text = text.replace(f"{PORTS}\n", f"{PORTS} params: cmac=0\n")
    lines.append(text)

    # SOURCES
    # The codes follow the supply, so that the logic sees legal levels during a supply ramp too.
    step = " pulse(0 20m 1u 10n 10n 1 2)" if mode == "step" else ""
    gain = GAIN_CODES[gain_end]
    lines += [*supplies(mode), "VGND VSS 0 dc 0", f"VCMI cmi 0 dc {input_cm}",
              "EINP inp cmi vdiff 0 0.5", "EINN inn cmi vdiff 0 -0.5", "VDIFF vdiff 0 dc 0",
              f"VCMSTEP vcm vcmd dc 0{step}"]
    lines += [f"EBW{bit} bw{bit} 0 vdd 0 {(BW_CODE >> bit) & 1}" for bit in range(BW_BITS)]
    lines += [f"EGAIN{bit} gain{bit} 0 vdd 0 {(gain >> bit) & 1}" for bit in range(GAIN_BITS)]
    if mode == "seat":
        lines += ["VCMPROBE cmg cms dc 0 ac 1", "ICMPROBE 0 cms dc 0 ac 0"]
    for k in (1, 2, 3):
        dm = 0.5 if (mode in ("dm", "seat") and probe == k) else 0.0
        p, n = OUTPUTS[k]
        lines += [f"VPRP{k} {y[k]['p']} {x[k]['p']} dc 0", f"VPRN{k} {y[k]['n']} {x[k]['n']} dc 0", f"VDD{k} vdd{k} vdd dc 0",
                  f"VOUP{k} {p}_pin {p} dc 0 ac {dm}", f"VOUN{k} {n}_pin {n} dc 0 ac {-dm}"]
        if dm:
            lines += [f"IOUP{k} 0 {p}_pin dc 0 ac 0", f"IOUN{k} 0 {n}_pin dc 0 ac 0"]
    lines += ["CLP outp 0 1p", "CLN outn 0 1p", *block(mode, probe, seat[0] if seat else "")]
    if mode in STARTUP:
        lines += startup_control(mode)
    lines.append(".end")
    return "\n".join(lines) + "\n"


# START-UP
STARTUP = {"en": 2e-6, "supply": 10e-6}  # event: the en edge, or the end of the 0 to 1.2 V supply ramp
STARTUP_SPAN = 30e-6


def supplies(mode: str) -> list[str]:
    """The supply and the enable; enb is driven as en's complement, as the filter's own inverter will."""
    if mode == "off":
        return ["VSUP vdd 0 dc 1.2", "VEN en 0 dc 0"]
    if mode == "en":
        edge = STARTUP["en"]
        return ["VSUP vdd 0 dc 1.2", f"VEN en 0 dc 1.2 pwl(0 0 {edge:g} 0 {edge + 10e-9:g} 1.2)"]
    if mode == "supply":
        return [f"VSUP vdd 0 dc 1.2 pwl(0 0 {STARTUP['supply']:g} 1.2)", "VEN en vdd dc 0"]
    return ["VSUP vdd 0 dc 1.2", "VEN en 0 dc 1.2"]


def startup_control(mode: str) -> list[str]:
    """The deck's own control block, which leaves the vectors that benches/startup.ctl reads."""
    reference_drop = "v(xbias.ns) - v(xbias.ne)"  # across the Bias block's reference resistor
    lines = [".control", "op", f"let startup_value = {reference_drop}", "set startup_ref_value = $&startup_value",
             f"tran 20n {STARTUP_SPAN:g}", f"let startup_event = {STARTUP[mode]:g}", f"let startup_ref = {reference_drop}",
             "let startup_ref_op = $startup_ref_value", "let startup_idd = -i(vsup)"]
    lines += [f"let cm{k} = (v({OUTPUTS[k][0]}) + v({OUTPUTS[k][1]})) / 2" for k in (1, 2, 3)]
    lines += ["set startup_outputs = ( cm1 cm2 cm3 )", f"set startup_case = {mode}"]
    if mode == "en":
        lines.append("set startup_off")
    return lines + [".endc", f".include {ROOT / 'benches' / 'startup.ctl'}"]


def loads(values: dict, k: int) -> list[tuple[str, str, float]]:
    """(kind, name, value) of what op-amp k's outputs drive in the filter; every far end is a summing node."""
    return {1: [("r", "R1", values["R1"]), ("r", "R3", values["R"]), ("c", "C1", values["C"])],
            2: [("r", "R2", values["R"]), ("r", "RXO", values["RX"]), ("c", "C2", values["C"])],
            3: [("r", "RF", values["RF"]), ("c", "CF", values["CF"]), ("g", "CL", 1e-12)]}[k]


def open_loop_deck(corner: dict, k: int, gain_end: str, header: str = "", seat: tuple = ()) -> str:
    """Op-amp k alone, its pins at the summing-node level, its outputs loaded as in the filter with the far ends at 0.90 V.

    header and seat as for deck(); the seat cell's opened CMFB loop is closed again by a probe source.
    """
    values = resistor_values(gain_end)
    cell = opamps()[k - 1]
    models = [f".include {header}"] if header else corner_lines(corner)
    text = subcircuits([Bias()] if seat else [Bias(), cell]) + ("\n" + seat[1] if seat else "")
    lines = [f"Open-loop bench {corner['name']} opamp{k} gain {gain_end}", *models, f".option {COUNTS}", text,
             "VSUP vdd 0 dc 1.2", "VEN en 0 dc 1.2", "VENB enb 0 dc 0", f"VSUM sum 0 dc {SUMMING}",
             "VINP y1p sum dc 0 ac 0.5", "VINN y1n sum dc 0 ac -0.5",
             "XBIAS vdd 0 en ib1 ib2 ib3 bias", *reference("ol"), "VDD1 vdd1 0 dc 1.2"]
    if seat:
        lines += ["VCMPROBE cmg cms dc 0", f"XOP1 y1p y1n o1p o1n vcm ib1 en enb vdd1 0 cms cmg {seat[0]}"]
    else:
        lines.append(f"XOP1 y1p y1n o1p o1n vcm ib1 en enb vdd1 0 {cell.name}")
    for side in "pn":
        for kind, name, value in loads(values, k):
            if kind == "r":
                lines.append(rppd(f"{name}{side}", f"o1{side}", "sum", value))
            elif kind == "c":
                lines.append(mim(f"{name}{side}", f"o1{side}", "sum", value))
            else:
                lines.append(f"{name}{side} o1{side} 0 {value}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


CONTROL = """* driver
.control
set num_threads=1
setcs sourcepath = ( $sourcepath {models} )
osdi {osdi}/psp103.osdi
osdi {osdi}/r3_cmc.osdi
source circuit.sp
{analysis}
.endc
"""


def simulate(folder: Path, text: str, analysis: str, label: str) -> str:
    """Runs the deck with its analysis in the folder, keeps ngspice's output in ngspice.log and returns it."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    kit = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    Path(folder, "circuit.sp").write_text(text)
    Path(folder, "run.sp").write_text(CONTROL.format(models=kit / "models", osdi=kit / "osdi", analysis=analysis))
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"ngspice did not start for {label}: {error}") from error
    output = done.stdout + done.stderr
    Path(folder, "ngspice.log").write_text(output)
    if done.returncode != 0 or any(word in output for word in ("Error", "aborted", "too small", "failed!")):
        raise BenchError(f"ngspice failed for {label}: {output[-800:]}")
    return done.stdout


def run(corner: dict, probe: int, mode: str, gain_end: str, input_cm: float) -> dict:
    if mode == "op":
        nodes = " ".join(f"v(y{k}p) v(y{k}n) v(xop{k}.e) v({OUTPUTS[k][0]}) v({OUTPUTS[k][1]}) i(vdd{k}) i(voup{k}) i(voun{k})"
                         for k in (1, 2, 3))
        analysis = f"op\nprint {nodes} i(vsup) v(vcm)"
    elif mode == "off":
        analysis = "op\nprint i(vdd1) i(vdd2) i(vdd3) i(vsup)"
    elif mode in STARTUP:
        analysis = ""
    elif mode == "step":
        analysis = "\n".join(["tran 5n 6u"] + [f"let cm{k} = (v({OUTPUTS[k][0]}) + v({OUTPUTS[k][1]})) / 2" for k in (1, 2, 3)]
                              + [f"wrdata step{k}.txt cm{k}" for k in (1, 2, 3)])
    elif mode == "ol":
        analysis = "ac dec 40 10 2g\nlet curve = (v(o1p) - v(o1n)) / (v(y1p) - v(y1n))\nwrdata curve.txt curve"
    else:
        opened = output_break(probe) if mode == "dm" else cmfb_break(probe)
        analysis = injection([[opened]], "ac dec 40 10 2g")
    with tempfile.TemporaryDirectory(prefix="inplace_") as folder:
        text = open_loop_deck(corner, probe, gain_end) if mode == "ol" else deck(corner, probe, mode, gain_end, input_cm)
        stdout = simulate(Path(folder), text, analysis, f"{corner['name']} {mode} opamp{probe}")
        if mode in ("op", "off"):
            return parse_op(stdout)
        if mode in STARTUP:
            return parse_figures(stdout, [f"startup_{mode}_us"] + (["idd_off_ua"] if mode == "en" else []))
        if mode == "step":
            return {k: read_real(Path(folder, f"step{k}.txt")) for k in (1, 2, 3)}
        if mode == "ol":
            return {"gain": read_complex(Path(folder, "curve.txt"))}
        return {"loop": read_injection(Path(folder), opened.name)[0]}


# LOOP GAIN
@dataclass(frozen=True)
class Break:
    """A loop opened by series voltage sources, with the shunt current sources that drive the same node.

    The returned side is the one the loop drives (the op-amp's output pin, the sense node), the forward side the one
    that carries the signal on into the loop. Both currents are taken out of the injection node.
    """
    name: str
    series: tuple  # (device, ac magnitude) of the voltage run
    shunt: tuple  # (device, ac magnitude) of the current run
    forward: str
    returned: str
    into_forward: str
    into_returned: str


def output_break(k: int) -> Break:
    """Op-amp k's differential loop at its output pins, driven +0.5 and -0.5 on the two sides.

    VOUP runs from the pin to the network, so its current leaves the pin towards the forward side.
    """
    p, n = OUTPUTS[k]
    into_forward = f"(i(voup{k}) - i(voun{k}))"
    return Break("loop", ((f"voup{k}", 0.5), (f"voun{k}", -0.5)), ((f"ioup{k}", 0.5), (f"ioun{k}", -0.5)),
                 f"v({p}) - v({n})", f"v({p}_pin) - v({n}_pin)", into_forward, f"1 - {into_forward}")


def cmfb_break(k: int) -> Break:
    """Op-amp k's CMFB loop in the cm mode, between the sense node and the gates that it drives."""
    return probe_break(f"v.xop{k}.vcmprobe", f"i.xop{k}.icmprobe", f"xop{k}.vsg", f"xop{k}.vsense")


def probe_break(source: str, current: str, gates: str, sense: str) -> Break:
    """A CMFB break whose series source runs from the gates to the sense node, with the current driven into the sense node."""
    return Break("cmfb", ((source, 1.0),), ((current, 1.0),), f"v({gates})", f"v({sense})", f"(-i({source}))",
                 f"1 + i({source})")


def injection(groups: list[list[Break]], sweep: str) -> str:
    """ngspice lines for a series-voltage and a shunt-current sweep of each group of breaks, every source set before each
    sweep. Each break leaves NAME_series.txt (returned and forward voltages) and NAME_shunt.txt (currents into the
    returned and the forward side), for read_injection."""
    every = [item for group in groups for item in group]
    lines = ["set wr_singlescale"]
    for group in groups:
        for run in ("series", "shunt"):
            for item in every:
                for kind in ("series", "shunt"):
                    for device, magnitude in getattr(item, kind):
                        lines.append(f"alter @{device}[acmag] = {magnitude if (item in group and kind == run) else 0}")
            lines.append(sweep)
            for item in group:
                returned, forward = (item.returned, item.forward) if run == "series" else (item.into_returned, item.into_forward)
                lines += [f"let {item.name}_returned = {returned}", f"let {item.name}_forward = {forward}",
                          f"wrdata {item.name}_{run}.txt {item.name}_returned {item.name}_forward"]
    return "\n".join(lines)


def read_injection(folder: Path, name: str) -> tuple[list, list]:
    """The loop gain of a break by double injection, and its reading by voltage injection alone.

    With Tv = -v(returned)/v(forward) and Ti = i(returned)/i(forward), T = (Tv Ti - 1)/(Tv + Ti + 2) (R. D. Middlebrook,
    Measurement of loop gain in feedback systems, 1975).
    """
    series = read_columns(folder / f"{name}_series.txt", 5)
    shunt = read_columns(folder / f"{name}_shunt.txt", 5)
    if len(series) != len(shunt):
        raise BenchError(f"{name}: the series run holds {len(series)} points and the shunt run {len(shunt)}")
    loop, alone = [], []
    for first, second in zip(series, shunt):
        frequency = first[0]
        if not all(math.isfinite(value) for value in first + second):
            raise BenchError(f"{name}: a reading at {frequency:g} Hz is not finite")
        if not math.isclose(frequency, second[0], rel_tol=1e-9):
            raise BenchError(f"{name}: the series run is at {frequency:g} Hz where the shunt run is at {second[0]:g} Hz")
        returned, forward = complex(first[1], first[2]), complex(first[3], first[4])
        into_returned, into_forward = complex(second[1], second[2]), complex(second[3], second[4])
        if forward == 0 or into_forward == 0:
            raise BenchError(f"{name}: no signal on the forward side at {frequency:g} Hz")
        voltage, current = -returned / forward, into_returned / into_forward
        if voltage + current + 2 == 0:
            raise BenchError(f"{name}: the two readings cancel at {frequency:g} Hz")
        loop.append((frequency, (voltage * current - 1) / (voltage + current + 2)))
        alone.append((frequency, voltage))
    return loop, alone


# MEASUREMENT
def parse_op(text: str) -> dict:
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() and parts[0].strip()[0] in "vi":
            try:
                found[parts[0].strip().lower()] = float(parts[1])
            except ValueError as error:
                raise BenchError(f"unreadable operating-point line: {line!r}") from error
    if not found:
        raise BenchError("the operating point printed no value")
    return found


def parse_figures(text: str, names: list[str]) -> dict:
    """Lines of the form "name = number", as signoff reads them; each name must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} was printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"unreadable figure line: {line!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure for {', '.join(missing)}")
    return found


def read_columns(path: Path, count: int, least: int = 2) -> list[list[float]]:
    """Rows of an ngspice wrdata file, at least `least` of them, each with at least `count` numbers."""
    if not path.exists():
        raise BenchError(f"ngspice wrote no {path.name}")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) < count:
                raise ValueError
            rows.append([float(field) for field in fields[:count]])
        except ValueError as error:
            raise BenchError(f"unparsed line in {path.name}: {line!r}") from error
    if len(rows) < least:
        raise BenchError(f"{path.name} holds {len(rows)} points")
    return rows


def read_complex(path: Path, least: int = 2) -> list[tuple[float, complex]]:
    return [(frequency, complex(real, imaginary)) for frequency, real, imaginary in read_columns(path, 3, least)]


def read_real(path: Path) -> list[tuple[float, float]]:
    return [(time, value) for time, value in read_columns(path, 2)]


def overshoot(points: list[tuple[float, float]], start: float = 1e-6) -> tuple[float, float]:
    """Overshoot of a step response, as a share of the step, and the step itself; the last point is taken as settled."""
    before = [value for time, value in points if time < start]
    after = [value for time, value in points if time >= start]
    if not before or len(after) < 2:
        raise BenchError("the step response does not span the step")
    initial, final = before[-1], after[-1]
    step = final - initial
    if abs(step) < 1e-6:
        raise BenchError("the output did not follow the step")
    peak = max(after) if step > 0 else min(after)
    return max(0.0, (peak - final) / step), step


def crossover(points: list[tuple[float, complex]]) -> tuple[float, float]:
    """The last frequency where |T| falls through 1, and the phase margin there in degrees.

    The phase is read at the crossing itself and wrapped into (-360, 0], because a filter loop can sit at
    -180 degrees far below the op-amp's own crossing while its gain stays above 1.
    """
    if abs(points[0][1]) <= 1:
        raise BenchError("the loop gain is below 1 at the lowest frequency")
    found = None
    for index in range(1, len(points)):
        low, high = abs(points[index - 1][1]), abs(points[index][1])
        if low > 1 >= high:
            found = index
    if found is None:
        raise BenchError("the loop gain never falls through 1")
    (f1, t1), (f2, t2) = points[found - 1], points[found]
    share = math.log(abs(t1)) / (math.log(abs(t1)) - math.log(abs(t2)))
    frequency = math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))
    value = t1 * (t2 / t1) ** share
    phase = math.degrees(cmath.phase(value))
    phase = phase - 360 if phase > 0 else phase
    return frequency, 180.0 + phase


def floor_below(points: list[tuple[float, complex]], frequency: float) -> float:
    """The smallest loop gain in dB a decade and more below a frequency."""
    return min(db(value) for point, value in points if point < frequency / 10)


def db(value: complex) -> float:
    return 20 * math.log10(abs(value))


# TARGETS
TARGETS = {"gain_db": 60.0, "ugb_mhz": 20.0, "pm_deg": 55.0, "summing": (0.87, 0.93), "tail_mv": 120.0, "tail_low_cm_mv": 90.0,
           "current_ua": 75.0, "output_cm": (OUTPUT, 0.010), "startup_us": 10.0, "idd_off_ua": 1.0}
INPUT_CMS = (0.85, 0.90, 0.95)


def job(task: tuple) -> tuple:
    corner, probe, mode, gain_end, input_cm = task
    return task, run(corner, probe, mode, gain_end, input_cm)


def tasks() -> list[tuple]:
    found = []
    for corner in corners():
        for gain_end in ("high", "low"):
            for input_cm in INPUT_CMS:
                found.append((corner, 0, "op", gain_end, input_cm))
            for probe in (1, 2, 3):
                found += [(corner, probe, "dm", gain_end, SUMMING), (corner, probe, "cm", gain_end, SUMMING)]
        found += [(corner, probe, "ol", "high", SUMMING) for probe in (1, 2, 3)]
        found.append((corner, 0, "step", "high", SUMMING))
        found += [(corner, 0, mode, "high", SUMMING) for mode in (*STARTUP, "off")]
    return found


def figures(results: dict) -> dict:
    """Per corner and op-amp: every figure of the table, worst over gain ends and input common modes where it applies."""
    table = {}
    for corner in corners():
        name = corner["name"]
        for k in (1, 2, 3):
            row = {}
            ops = {key[2:]: value for key, value in results.items() if len(key) == 4 and key[0] == name and key[1] == "op"}
            at_nominal = [ops[(end, SUMMING)] for end in ("high", "low")]
            row["summing_min"] = min(op[f"v(y{k}p)"] for op in at_nominal)
            row["summing_max"] = max(op[f"v(y{k}p)"] for op in at_nominal)
            row["tail_mv"] = 1e3 * min(op[f"v(xop{k}.e)"] for op in at_nominal)
            row["tail_low_cm_mv"] = 1e3 * min(ops[(end, 0.85)][f"v(xop{k}.e)"] for end in ("high", "low"))
            row["summing_low_cm"] = min(ops[(end, 0.85)][f"v(y{k}p)"] for end in ("high", "low"))
            row["current_ua"] = 1e6 * max(-op[f"i(vdd{k})"] for op in at_nominal)
            row["output_cm"] = worst_output_cm([(op[f"v({OUTPUTS[k][0]})"] + op[f"v({OUTPUTS[k][1]})"]) / 2 for op in ops.values()])
            row["return_ua"] = 1e6 * max(-op[f"i(voup{k})"] for op in at_nominal)
            for mode in ("dm", "cm"):
                readings = []
                for end in ("high", "low"):
                    points = results[(name, k, mode, end, SUMMING)]["loop"]
                    frequency, margin = crossover(points)
                    readings.append((frequency, margin, math.degrees(cmath.phase(points[0][1])), floor_below(points, frequency)))
                row[f"{mode}_ugb_mhz"] = min(item[0] for item in readings) / 1e6
                row[f"{mode}_pm_deg"] = min(item[1] for item in readings)
                row[f"{mode}_low_phase"] = max(abs(item[2]) for item in readings)
                row[f"{mode}_floor_db"] = min(item[3] for item in readings)
            row["gain_db"] = db(results[(name, k, "ol", "high", SUMMING)]["gain"][0][1])
            row["overshoot_pct"] = 100 * overshoot(results[(name, 0, "step", "high", SUMMING)][k])[0]
            table[(name, k)] = row
    return table


def worst_output_cm(levels: list[float]) -> float:
    """The output common mode farthest from 0.70 V."""
    if not levels:
        raise BenchError("no operating point to read the output common mode from")
    return max(levels, key=lambda level: abs(level - OUTPUT))


def corner_figures(results: dict) -> dict:
    """Per corner: the start-up times from the en edge and from the end of the supply ramp, and the en-low current."""
    table = {}
    for corner in corners():
        name = corner["name"]
        en, supply = results[(name, 0, "en", "high", SUMMING)], results[(name, 0, "supply", "high", SUMMING)]
        off = results[(name, 0, "off", "high", SUMMING)]
        table[name] = {"startup_en_us": en["startup_en_us"], "startup_supply_us": supply["startup_supply_us"],
                       "idd_off_ua": en["idd_off_ua"], "opamps_off_ua": [-1e6 * off[f"i(vdd{k})"] for k in (1, 2, 3)]}
    return table


def corner_misses(row: dict) -> list[str]:
    found = []
    if not row["startup_en_us"] <= TARGETS["startup_us"]:
        found.append("start-up from en")
    if not row["startup_supply_us"] <= TARGETS["startup_us"]:
        found.append("start-up from the supply")
    if not row["idd_off_ua"] <= TARGETS["idd_off_ua"]:
        found.append("en-low current")
    return found


def misses(row: dict) -> list[str]:
    found = []
    if row["gain_db"] < TARGETS["gain_db"]:
        found.append("open-loop gain")
    if row["dm_ugb_mhz"] < TARGETS["ugb_mhz"]:
        found.append("bandwidth")
    for mode, label in (("dm", "differential margin"), ("cm", "CMFB margin")):
        if row[f"{mode}_pm_deg"] < TARGETS["pm_deg"]:
            found.append(label)
    low, high = TARGETS["summing"]
    if not (low <= row["summing_min"] and row["summing_max"] <= high):
        found.append("summing node")
    if row["tail_mv"] < TARGETS["tail_mv"]:
        found.append("tail")
    if row["tail_low_cm_mv"] < TARGETS["tail_low_cm_mv"]:
        found.append("tail at 0.85 V input")
    level, band = TARGETS["output_cm"]
    if not abs(row["output_cm"] - level) <= band:
        found.append("output common mode")
    if row["current_ua"] > TARGETS["current_ua"]:
        found.append("current")
    return found


def report(table: dict, starts: dict, command: str, commit: str) -> str:
    lines = [f"<!-- generated by {command}; edit benches/inplace.py, not this file -->",
             "# Op-amps in place: figures per corner", "",
             f"Run: `{command}` at commit {commit}, on the schematic netlists, in the filter network of kit rppd and cap_cmim devices, "
             "driven by the Bias block, at both ends of the gain code and at 0.85, 0.90 and 0.95 V input common mode. "
             "Both loops are read by double injection (a series-voltage and a shunt-current sweep), the differential loop at the "
             "op-amp's output pins and the CMFB loop between the sense node and the gates that it drives.", "",
             "| Corner | Op-amp | Open-loop gain (dB) | Crossover (MHz) | Margin (deg) | CMFB crossover (MHz) | CMFB margin (deg) | CM step overshoot | "
             "Output CM (V) | Summing node (V) | Tail (mV) | At 0.85 V input: node (V), tail (mV) | Current (uA) | Returned (uA) | Missed |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (name, k), row in table.items():
        cmfb = f"{row['cm_pm_deg']:.1f}" + (f" (-180 at 10 Hz, least {row['cm_floor_db']:.0f} dB below)" if row["cm_low_phase"] > 150 else "")
        differential = f"{row['dm_pm_deg']:.1f}" + (f" (-180 at 10 Hz, least {row['dm_floor_db']:.0f} dB below)" if row["dm_low_phase"] > 150 else "")
        lines.append(
            f"| {name} | {k} | {row['gain_db']:.1f} | {row['dm_ugb_mhz']:.1f} | {differential} | "
            f"{row['cm_ugb_mhz']:.2f} | {cmfb} | {row['overshoot_pct']:.0f}% | {row['output_cm']:.4f} | "
            f"{row['summing_min']:.3f} to {row['summing_max']:.3f} | {row['tail_mv']:.0f} | "
            f"{row['summing_low_cm']:.3f}, {row['tail_low_cm_mv']:.0f} | {row['current_ua']:.1f} | {row['return_ua']:.1f} | "
            f"{', '.join(misses(row)) or 'none'} |")
    lines += ["", "The output common mode is the one farthest from 0.70 V over both gain ends and the three input common modes. "
              "Targets: open-loop gain at least 60 dB, crossover at least 20 MHz, both margins at least 55 degrees, output common mode "
              "within 10 mV of 0.70 V, summing nodes within 0.87 to 0.93 V, tail at least 120 mV at 0.90 V input and 90 mV at 0.85 V input, "
              "at most 75 uA per op-amp with its lift.", "",
              "## Start-up and en-low current", "",
              "Schematic figures from benches/startup.ctl, in the same bench at 0.90 V input and the high end of the gain code. "
              "The en case steps en (and enb) at 2 us with the supply settled. The supply case ramps VDD from 0 to 1.2 V in 10 us with en tied "
              "to VDD and is timed from the end of the ramp. Each time runs until every output common mode is within 10 mV of 0.70 V and the "
              "voltage across the Bias block's reference resistor within 10% of its operating-point value, for good. The en-low current is "
              "the whole bench's draw from VDD (the Bias block, the vcm divider and the three op-amps) just before the en edge, with the input "
              "source at 0.90 V connected.", "",
              "| Corner | Start-up from en (us) | Start-up from the supply (us) | en low (uA) | Of which op-amps 1, 2, 3 (nA) | Missed |",
              "|---|---|---|---|---|---|"]
    for name, row in starts.items():
        each = ", ".join(f"{1e3 * value:.1f}" for value in row["opamps_off_ua"])
        lines.append(f"| {name} | {row['startup_en_us']:.2f} | {row['startup_supply_us']:.2f} | {row['idd_off_ua']:.3f} | {each} | "
                     f"{', '.join(corner_misses(row)) or 'none'} |")
    lines += ["", "Targets: both start-up times within 10 us, at most 1 uA from VDD with en low.", ""]
    return "\n".join(lines)


def command_line(workers: int, out: str) -> str:
    """The command as the report names it, with the output file relative to the project, so that no machine's path is written."""
    words = ["python3 benches/inplace.py", f"--workers {workers}"]
    where = Path(out).resolve()
    relative = where.relative_to(ROOT) if where.is_relative_to(ROOT) else Path(where.name)
    if relative != Path("doc/opamp_figures.md"):
        words.append(f"--out {relative}")
    return " ".join(words)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 benches/inplace.py")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 2)
    parser.add_argument("--out", default="doc/opamp_figures.md")
    args = parser.parse_args(argv)
    results = {}
    with ProcessPoolExecutor(args.workers) as pool:
        for (corner, probe, mode, gain_end, input_cm), result in pool.map(job, tasks()):
            key = (corner["name"], mode, gain_end, input_cm) if mode == "op" else (corner["name"], probe, mode, gain_end, input_cm)
            results[key] = result
    table = figures(results)
    starts = corner_figures(results)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "konbrik", "benches"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    command = command_line(args.workers, args.out)
    text = report(table, starts, command, f"{head or 'an unknown commit'}{' with uncommitted changes' if dirty else ''}")
    Path(args.out).write_text(text)
    print(text)
    return 1 if any(misses(row) for row in table.values()) or any(corner_misses(row) for row in starts.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
