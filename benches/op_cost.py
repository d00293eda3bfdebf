import argparse
import math
import os
import re
import shlex
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from seat import flatten, logical_lines, model_index, subcircuits  # noqa: E402

LIMITS = ROOT / "signoff" / "elliptic_lpf.limits.toml"
BENCH = ROOT / "benches" / "ac.sp"
SCHEMATIC = ROOT / "cells" / "elliptic_lpf.spice"
EXTRACTED = ROOT / "build" / "extracted"
OPAMPS = ("hbt_opamp1_s10_lift20_rd12_cc360f", "hbt_opamp2_s12_lift32_rd8_cc420f_iw1p5",
          "hbt_opamp3_s8_lift10_rz4_rd16_cc420f")
PARAMETERS = {"vicm": "0.90", "bwcode": "15", "gaincode": "3"}
VDD = 1.2
CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold")

# OPTION SETS
TODAY = "noopiter reltol=1e-4 rshunt=1e12"
NEWTON_FIRST = "reltol=1e-4 rshunt=1e12"
CANDIDATE = "gminfactor=2 itl1=100 itl2=50 srcsteps=0"
OPTIONS = {"A": TODAY, "B": f"{TODAY} {CANDIDATE}", "C": NEWTON_FIRST, "D": f"{NEWTON_FIRST} {CANDIDATE}",
           "E": f"{TODAY} {CANDIDATE}"}
NODESETS_FROM = {"C": "A", "D": "A", "E": "B"}  # the schematic run whose operating point gives the nodesets
BASE = {"A": "A", "B": "B", "C": "A", "D": "B", "E": "B"}  # the schematic run that a time is held against
SCHEMATIC_VARIANTS = ("A", "B")
PROBES = ("i(vdd)", "v(outp)", "v(outn)")
STEPS = {"Starting dynamic gmin stepping": "gmin", "Starting true gmin stepping": "true gmin",
         "Starting source stepping": "source", "Transient op started": "transient op"}


class StudyError(RuntimeError):
    pass


@dataclass
class Run:
    corner: str
    netlist: str  # schematic or extracted
    variant: str
    seconds: float = math.nan
    iterations: int = 0
    values: dict = field(default_factory=dict)
    nodes: dict = field(default_factory=dict)
    steps: list = field(default_factory=list)
    nodesets: int = 0
    left_out: int = 0
    error: str = ""

    @property
    def label(self) -> str:
        return f"{self.netlist} {self.variant} at {self.corner}"

    @property
    def folder_name(self) -> str:
        return f"{self.netlist}_{self.variant}_{self.corner}"


# CORNERS
def corners() -> dict:
    table = tomllib.loads(LIMITS.read_text())["corner"]
    return {row["name"]: row for row in table}


def models(pdk: Path, corner: dict) -> list[str]:
    """The corner's model libraries, as sign-off writes them at the head of a bench deck."""
    folder = pdk / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    sections = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"), ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}"),
                ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}"), ("cornerDIO.lib", f"dio_{process}")]
    return ([f".lib {folder / name} {section}" for name, section in sections]
            + [f".include {folder / 'sg13g2_bondpad.lib'}", ".option seed=1", f".temp {corner['temp']}",
               f".param vdd={corner.get('vdd', VDD)}"])


def spiceinit(pdk: Path) -> str:
    """The same settings and OSDI models as sign-off's .spiceinit, with this clone on the source path."""
    osdi = pdk / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join([*lines, f"setcs sourcepath = ( $sourcepath '{ROOT}' )", ""])


# DECKS
def bench_netlist(text: str) -> list[str]:
    """The ac bench between its title and its control block, at the study's codes and input, without its options."""
    lines = text.splitlines()[1:]
    if ".control" not in [line.strip() for line in lines]:
        raise StudyError("the ac bench has no .control block")
    lines = lines[:[line.strip() for line in lines].index(".control")]
    found = set()
    kept = []
    for line in lines:
        match = re.match(r"\.param\s+(\w+)\s*=", line)
        if match and match.group(1) in PARAMETERS:
            found.add(match.group(1))
            line = f".param {match.group(1)} = {PARAMETERS[match.group(1)]}"
        elif line.lower().startswith(".option"):
            continue
        kept.append(line)
    missing = sorted(set(PARAMETERS) - found)
    if missing:
        raise StudyError(f"the ac bench sets no {', '.join(missing)}")
    return kept


def cut_subcircuit(text: str, name: str) -> str:
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", re.M | re.S | re.I)
    found = pattern.findall(text)
    if len(found) != 1:
        raise StudyError(f"the schematic defines {name} {len(found)} times")
    return pattern.sub("", text)


def ports(text: str, name: str) -> list[str]:
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise StudyError(f"no subcircuit {name}")
    return match.group(1).split()


def extracted_cells(schematic: str, folder: Path) -> str:
    """The schematic's cells with the three op-amps replaced by their extracted netlists."""
    text = schematic
    added = []
    for name in OPAMPS:
        path = folder / f"{name}.spice"
        if not path.is_file():
            raise StudyError(f"no extracted netlist at {path}")
        extracted = path.read_text()
        if ports(extracted, name) != ports(schematic, name):
            raise StudyError(f"{path.name} has the ports {' '.join(ports(extracted, name))}, not the schematic's")
        text = cut_subcircuit(text, name)
        added.append(extracted)
    return "\n".join([text, *added])


def deck(title: str, header: list[str], netlist: list[str], options: str, nodesets: list[str], capture: bool) -> str:
    control = [".control", "set num_threads=1", "op", "rusage totiter", f"print {' '.join(PROBES)}"]
    if capture:
        control.append("print all > nodes.txt")
    return "\n".join([title, *header, ".include cells.spice", *netlist, f".option {options}", *nodesets,
                      *control, ".endc", ".end", ""])


# NAMED NETS
def named_nets(netlist: list[str], cells: str) -> set[str]:
    """Every net that the deck and the project's cells name, as ngspice names it after flattening. Nodes inside the
    kit's own devices (the rppd's thermal node, the MIM's inner node) are no named nets."""
    try:
        definitions = subcircuits(cells)
    except RuntimeError as error:
        raise StudyError(f"cells: {error}") from None
    found = set()
    instances = []
    for line in logical_lines("\n".join(["* deck", *netlist])):
        words = line.split()
        letter = words[0][0].lower()
        if letter == ".":
            continue
        if letter == "x":
            instances.append(words)
            found.update(words[1:model_index(words)])
        elif letter in "rcldvi":
            found.update(words[1:3])
        elif letter in "eg":
            found.update(words[1:5])
        else:
            raise StudyError(f"unparsed deck line: {line!r}")
    top = sorted(found - {"0"})
    definitions["__deck__"] = (top, instances)
    try:
        leaves = flatten(definitions, "__deck__")
    except RuntimeError as error:
        raise StudyError(f"cells: {error}") from None
    for _, nets, _, _ in leaves:
        found.update(nets)
    return {net.lower() for net in found} - {"0"}


def nodeset_lines(values: dict, schematic_nets: set[str], deck_nets: set[str]) -> tuple[list[str], int]:
    """One .nodeset for every named net of the schematic that the deck has too; the count of those it lacks."""
    missing = sorted(net for net in schematic_nets if net not in values)
    if missing:
        raise StudyError(f"the schematic's operating point has no value for {len(missing)} named nets, such as {missing[0]}")
    lines = [f".nodeset v({net})={values[net]:.10g}" for net in sorted(schematic_nets) if net in deck_nets]
    return lines, len(schematic_nets - deck_nets)


# LOG
def read_log(text: str) -> dict:
    """The iteration count and the probes of one operating point; a failed or garbled run raises."""
    for line in text.splitlines():
        if line.startswith("Error") or "simulation(s) aborted" in line or line.startswith("doAnalyses"):
            raise StudyError(f"ngspice: {line.strip()}")
    counts = re.findall(r"^Total iterations = (.*)$", text, re.M)
    if len(counts) != 1:
        raise StudyError(f"{len(counts)} rusage totiter lines")
    if not re.fullmatch(r"\d+", counts[0].strip()):
        raise StudyError(f"unparsed rusage line: Total iterations = {counts[0]}")
    values = {}
    for probe in PROBES:
        lines = re.findall(rf"^{re.escape(probe)} = (.*)$", text, re.M)
        if len(lines) != 1:
            raise StudyError(f"{len(lines)} print lines for {probe}")
        try:
            values[probe] = float(lines[0])
        except ValueError:
            raise StudyError(f"unparsed print line: {probe} = {lines[0]}") from None
        if not math.isfinite(values[probe]):
            raise StudyError(f"{probe} is {values[probe]}")
    steps = [name for note, name in STEPS.items() if f"Note: {note}" in text]
    if "transient op" in steps:
        raise StudyError("the operating point was reached only by the transient op, which stops short of it")
    return {"iterations": int(counts[0]), "values": values, "steps": steps}


def read_nodes(path: Path) -> dict:
    """Node voltages from `print all`; branch currents and device-internal nodes (with a #) are dropped."""
    if not path.is_file():
        raise StudyError(f"ngspice wrote no {path.name}")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\S+) = (\S+)", line.strip())
        if not match:
            raise StudyError(f"unparsed line in {path.name}: {line!r}")
        if "#" in match.group(1):
            continue
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise StudyError(f"unparsed line in {path.name}: {line!r}") from None
    if not values:
        raise StudyError(f"{path.name} holds no node")
    return values


# RUN
def simulate(folder: Path, text: str, init: str) -> tuple[str, float]:
    """Runs ngspice on the deck in its own folder; the log and the child's processor time, user plus system."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("nodes.txt", "ngspice.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        try:
            child = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                     stdin=subprocess.DEVNULL, env=environment)
        except OSError as error:
            raise StudyError(f"ngspice did not start: {error}") from None
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    output = (folder / "ngspice.log").read_text(errors="replace")
    if child.returncode != 0:
        tail = [line for line in output.splitlines() if line.strip()][-3:]
        raise StudyError(f"ngspice exited with {child.returncode}: {' / '.join(tail)}")
    return output, usage.ru_utime + usage.ru_stime


@dataclass
class Setup:
    pdk: Path
    folder: Path
    netlist: list
    cells: dict  # schematic and extracted cell text
    nets: dict  # named nets of each


def execute(run: Run, setup: Setup, corner: dict, source: "Run | None" = None, ready: "threading.Event | None" = None) -> Run:
    try:
        nodesets = []
        if run.variant in NODESETS_FROM:
            ready.wait()
            if source.error:
                raise StudyError(f"no nodesets, because schematic {source.variant} failed")
            nodesets, run.left_out = nodeset_lines(source.nodes, setup.nets["schematic"], setup.nets[run.netlist])
            run.nodesets = len(nodesets)
        title = f"* Operating point of elliptic_lpf, {run.netlist} op-amps, option set {run.variant}, at {run.corner}"
        capture = run.netlist == "schematic"
        text = deck(title, models(setup.pdk, corner), setup.netlist, OPTIONS[run.variant], nodesets, capture)
        folder = setup.folder / run.folder_name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(setup.cells[run.netlist])
        output, run.seconds = simulate(folder, text, spiceinit(setup.pdk))
        found = read_log(output)
        run.iterations, run.values, run.steps = found["iterations"], found["values"], found["steps"]
        if capture:
            run.nodes = read_nodes(folder / "nodes.txt")
    except StudyError as error:
        run.error = str(error)
    state = f"failed: {run.error}" if run.error else f"{run.seconds:.1f} s, {run.iterations} iterations"
    print(f"{run.label}: {state}", file=sys.stderr, flush=True)
    return run


def plan(names: list[str], variants: list[str]) -> list[Run]:
    """The runs, schematic ones first, then the cheap extracted ones, so that a cut-short study still holds them."""
    needed = {BASE[variant] for variant in variants} | {NODESETS_FROM[v] for v in variants if v in NODESETS_FROM}
    runs = [Run(name, "schematic", variant) for variant in SCHEMATIC_VARIANTS if variant in needed for name in names]
    order = [variant for variant in ("D", "C", "E", "B", "A") if variant in variants]
    return runs + [Run(name, "extracted", variant) for variant in order for name in names]


def study(names: list[str], variants: list[str], workers: int, folder: Path, extracted: Path) -> list[Run]:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise StudyError("PDK_ROOT is not set")
    table = corners()
    unknown = [name for name in names if name not in table]
    if unknown:
        raise StudyError(f"no corner {', '.join(unknown)} in the limits")
    netlist = bench_netlist(BENCH.read_text())
    schematic = SCHEMATIC.read_text()
    cells = {"schematic": schematic, "extracted": extracted_cells(schematic, extracted)}
    setup = Setup(Path(pdk), folder, netlist, cells, {key: named_nets(netlist, text) for key, text in cells.items()})
    runs = plan(names, variants)
    done = {(run.corner, run.variant): threading.Event() for run in runs if run.netlist == "schematic"}
    schematic_runs = {(run.corner, run.variant): run for run in runs if run.netlist == "schematic"}

    def job(run: Run) -> Run:
        key = (run.corner, NODESETS_FROM.get(run.variant, ""))
        try:
            return execute(run, setup, table[run.corner], schematic_runs.get(key), done.get(key))
        finally:
            if run.netlist == "schematic":
                done[(run.corner, run.variant)].set()

    # Schematic runs are queued first, so a run that waits for its nodesets never holds up the run it waits for.
    with ThreadPoolExecutor(workers) as pool:
        list(pool.map(job, runs))
    return runs


# TABLE
def difference(run: Run, runs: list[Run]) -> tuple[float, float] | None:
    """The largest change of the supply current and of either output against option set A of the same netlist."""
    reference = [other for other in runs if (other.corner, other.netlist, other.variant) == (run.corner, run.netlist, "A")]
    if not reference or reference[0].error or run.error:
        return None
    values = reference[0].values
    current = abs(run.values["i(vdd)"] - values["i(vdd)"])
    output = max(abs(run.values[probe] - values[probe]) for probe in ("v(outp)", "v(outn)"))
    return current, output


def ratio(run: Run, runs: list[Run]) -> float | None:
    if run.netlist != "extracted" or run.error:
        return None
    base = [other for other in runs if (other.corner, other.netlist, other.variant) == (run.corner, "schematic", BASE[run.variant])]
    if not base or base[0].error:
        return None
    return run.seconds / base[0].seconds


def table(runs: list[Run], command: str, commit: str) -> str:
    lines = [f"<!-- generated by benches/op_cost.py: {command} -->", "",
             f"Run: `{command}` at commit {commit}.", "",
             "| Corner | Netlist | Options | Processor time (s) | Iterations | Against the schematic | Steps | Nodesets (left out) "
             "| Supply (uA) | Against A: supply (nA), outputs (uV) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for run in sorted(runs, key=lambda item: (CORNERS.index(item.corner) if item.corner in CORNERS else 99, item.netlist != "schematic",
                                              item.variant)):
        if run.error:
            lines.append(f"| {run.corner} | {run.netlist} | {run.variant} | failed: {run.error} | | | | | | |")
            continue
        share = ratio(run, runs)
        change = difference(run, runs)
        against = "" if run.netlist == "schematic" else ("no schematic run" if share is None else f"{share:.1f}x")
        if run.variant == "A":
            moved = "reference"
        elif change is None:
            moved = "no A run"
        else:
            moved = f"{1e9 * change[0]:.3g}, {1e6 * change[1]:.3g}"
        sets = f"{run.nodesets} ({run.left_out})" if run.variant in NODESETS_FROM else ""
        lines.append(f"| {run.corner} | {run.netlist} | {run.variant} | {run.seconds:.1f} | {run.iterations} | {against} | "
                     f"{', '.join(run.steps) or 'Newton'} | {sets} | {-1e6 * run.values['i(vdd)']:.3f} | {moved} |")
    lines += ["", "Option sets:", ""]
    lines += [f"- {name}: `.option {OPTIONS[name]}`" + (f", nodesets from schematic {NODESETS_FROM[name]}" if name in NODESETS_FROM else "")
              for name in OPTIONS]
    return "\n".join(lines) + "\n"


def command_line(argv: list[str]) -> str:
    return " ".join(["python3 benches/op_cost.py", *(shlex.quote(word) for word in argv)])


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 benches/op_cost.py")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--variants", nargs="+", default=list(OPTIONS), choices=list(OPTIONS))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--folder", default="build/op_cost", help="run folders, one for each deck")
    parser.add_argument("--extracted", default=str(EXTRACTED.relative_to(ROOT)))
    parser.add_argument("--out", default="build/op_cost/op_cost.md")
    args = parser.parse_args(argv)
    try:
        runs = study(args.corners, args.variants, args.workers, ROOT / args.folder, ROOT / args.extracted)
    except StudyError as error:
        print(f"op cost: {error}", file=sys.stderr)
        return 1
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "benches", "cells"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    text = table(runs, command_line(argv), f"{head or 'an unknown commit'}{' with uncommitted changes' if dirty else ''}")
    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text)
    failed = [run for run in runs if run.error]
    for run in failed:
        print(f"op cost: {run.label} failed: {run.error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
