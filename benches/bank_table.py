"""Writes the trim bank's tables in doc/cmim_bank.md from the bank runs that make test leaves."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from konbrik.primitives import CmimBank

BANK = CmimBank(unit=6.4, fixed=26)
CODES = 32
CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
GENERATOR = "python3 benches/bank_table.py"
MARKER = f"<!-- table written by {GENERATOR}"


def figures(log: Path) -> dict:
    """{name: value} of every 'name = value' line of an ngspice log; a value that is no number raises."""
    if not log.is_file():
        raise FileNotFoundError(f"no bank run at {log}")
    found = {}
    for name, text in FIGURE.findall(log.read_text()):
        try:
            found[name] = float(text)
        except ValueError:
            raise ValueError(f"{log}: {name} = {text} is not a number") from None
    return found


def codes(values: dict) -> list[float]:
    missing = [code for code in range(CODES) if f"cap_ff_code{code}" not in values]
    if missing:
        raise ValueError(f"the run printed no capacitance for codes {missing}")
    return [values[f"cap_ff_code{code}"] for code in range(CODES)]


def code_table(caps: list[float], source: str) -> list[str]:
    lines = [f"{MARKER} from {source} -->",
             "| Code | C (fF) | Step (fF) | Hand value (fF) | Difference |", "|---|---|---|---|---|"]
    for code, cap in enumerate(caps):
        hand = (BANK.fixed + code) * BANK.unit_ff
        step = f"{cap - caps[code - 1]:.1f}" if code else ""
        lines.append(f"| {code} | {cap:.1f} | {step} | {hand:.1f} | {100 * (cap / hand - 1):+.1f}% |")
    return lines


def corner_table(runs: dict, source: str) -> list[str]:
    lines = [f"{MARKER} from {source} -->",
             "| Figure | " + " | ".join(CORNERS) + " | Row |", "|---|" + "---|" * (len(CORNERS) + 1)]
    rows = [("MSB step over LSB step", "msb_ratio", "{:.2f}", CORNERS, "15.68 to 16.32"),
            ("Smallest step (fF)", "min_step_ff", "{:.1f}", CORNERS, "at least 31.2"),
            ("Code 0 (fF)", "fixed_ff", "{:.1f}", ("tt",), "1575.3 to 1672.7 at tt")]
    for label, name, form, corners, limit in rows:
        cells = []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
                continue
            if name not in runs[corner]:
                raise ValueError(f"the {corner} run printed no {name}")
            cells.append(form.format(runs[corner][name]))
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {limit} |")
    return lines


def replace(text: str, tables: list[list[str]], marker: str = MARKER) -> str:
    """Each table stands in place of one marked table of the document, in order."""
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.startswith(marker)]
    if len(starts) != len(tables):
        raise ValueError(f"the document holds {len(starts)} marked tables, not {len(tables)}")
    for start, table in reversed(list(zip(starts, tables))):
        end = start + 1
        while end < len(lines) and lines[end].startswith("|"):
            end += 1
        lines[start:end] = table
    return "\n".join(lines)


def commit() -> str:
    changed = subprocess.run(["git", "status", "--porcelain", "konbrik", "benches/cmim_bank.sp", "signoff"],
                             capture_output=True, text=True, check=True).stdout
    if changed.strip():
        raise RuntimeError(f"konbrik/, the bench or signoff/ differ from the commit, so no commit can be named:\n{changed}")
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--runs", default="build/signoff/elliptic_lpf/spec/bank", help="folder of the bank runs, one per corner")
    parser.add_argument("--doc", default="doc/cmim_bank.md")
    parser.add_argument("--commit", help="commit of the runs; by default the checked-out one, which must be clean")
    args = parser.parse_args(argv)

    # Every figure comes from the deck's own log, because signoff's printout cuts the list short.
    runs = {corner: figures(Path(args.runs) / corner / "run.log") for corner in CORNERS}
    source = f"signoff run signoff/elliptic_lpf.toml on commit {args.commit or commit()}"
    doc = Path(args.doc)
    doc.write_text(replace(doc.read_text(), [code_table(codes(runs["tt"]), source), corner_table(runs, source)]))
    print(f"{doc}: code 0 {runs['tt']['cap_ff_code0']} fF, MSB over LSB {runs['tt']['msb_ratio']} at tt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
