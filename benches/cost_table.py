"""Run time by bench and figures before and after, from the run folders that two sign-off runs leave."""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
COUNTS = {"ac_runs", "bw_runs", "gain_runs", "tran_runs"}  # search and amplitude run counts, which may change
DIGITS = 4


class TableError(RuntimeError):
    pass


# RUN FOLDERS
def logs(folder: Path) -> dict:
    """(bench, run): the log of every run under spec/, with the .cmd file that its start left beside it."""
    spec = folder / "spec"
    if not spec.is_dir():
        raise TableError(f"no spec folder in {folder}")
    found = {}
    for command in sorted(spec.glob("*/*/*.log.cmd")):
        log = command.with_suffix("")
        key = (command.parent.parent.name, command.parent.name)
        if not log.is_file():
            raise TableError(f"{key[1]} of {key[0]} has no {log.name}: the run did not end")
        if key in found:
            raise TableError(f"{key[1]} of {key[0]} holds two run logs")
        found[key] = log
    if not found:
        raise TableError(f"no run logs under {spec}")
    return found


def seconds(log: Path) -> float:
    """From the start of the run (its .cmd file) to its last output."""
    span = log.stat().st_mtime - Path(f"{log}.cmd").stat().st_mtime
    if span < 0:
        raise TableError(f"{log} is older than its command")
    return span


def figures(log: Path) -> dict:
    """Every "name = number" line; a name printed twice or a number that does not parse fails."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            raise TableError(f"{log}: {name} printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise TableError(f"{log}: unreadable figure line {line.strip()!r}") from None
        if not math.isfinite(found[name]):
            raise TableError(f"{log}: {name} is {text}")
    return found


# COMPARISON
def same(before: float, after: float, digits: int = DIGITS) -> bool:
    """Equal when the two lie within half a unit of the fourth significant digit of the larger."""
    larger = max(abs(before), abs(after))
    if larger == 0:
        return True
    return abs(before - after) <= 0.5 * 10 ** (math.floor(math.log10(larger)) - digits + 1)


def compare(before: dict, after: dict) -> list[tuple]:
    """(bench, run, figure, before, after) of every figure that differs in its fourth digit, is missing or is new,
    leaving out the run counts. A run that only one side holds fails."""
    only = sorted(set(before) ^ set(after))
    if only:
        raise TableError(f"runs on one side only: {', '.join('/'.join(key) for key in only)}")
    rows = []
    for key in sorted(before):
        old, new = figures(before[key]), figures(after[key])
        for name in sorted((set(old) | set(new)) - COUNTS):
            if name not in old or name not in new or not same(old[name], new[name]):
                rows.append((*key, name, old.get(name), new.get(name)))
    return rows


def by_bench(found: dict) -> dict:
    """bench: (runs, seconds in all)."""
    table = {}
    for (bench, _), log in found.items():
        count, total = table.get(bench, (0, 0.0))
        table[bench] = (count + 1, total + seconds(log))
    return table


def by_figure(before: dict, after: dict, benches: set) -> list[tuple]:
    """(bench, figure, runs, runs equal to the fourth digit, the largest change as (size, run, before, after)) of every
    figure that the named benches print, leaving out the run counts. A figure missing on one side counts as a change."""
    table = {}
    for key in sorted(before):
        if key[0] not in benches:
            continue
        old, new = figures(before[key]), figures(after[key])
        for name in sorted((set(old) | set(new)) - COUNTS):
            runs, equal, largest = table.get((key[0], name), (0, 0, None))
            first, second = old.get(name), new.get(name)
            if first is not None and second is not None and same(first, second):
                equal += 1
            else:
                size = math.inf if first is None or second is None else abs(second - first) / max(abs(first), abs(second))
                if largest is None or size > largest[0]:
                    largest = (size, key[1], first, second)
            table[(key[0], name)] = (runs + 1, equal, largest)
    return [(*key, *value) for key, value in sorted(table.items())]


# REPORT
def number(value) -> str:
    return "missing" if value is None else f"{value:.6g}"


def report(before_folder: Path, after_folder: Path, source: str, benches: set | None = None) -> str:
    before, after = logs(before_folder), logs(after_folder)
    compare(before, after)
    old, new = by_bench(before), by_bench(after)
    lines = [f"<!-- table written by python3 benches/cost_table.py from {source} -->",
             "| Bench | Runs | Before (s) | After (s) | After / before |", "|---|---|---|---|---|"]
    for bench in sorted(old):
        count, first = old[bench]
        _, second = new[bench]
        lines.append(f"| {bench} | {count} | {first:.0f} | {second:.0f} | {second / first:.2f} |")
    first, second = sum(item[1] for item in old.values()), sum(item[1] for item in new.values())
    lines += [f"| all | {sum(item[0] for item in old.values())} | {first:.0f} | {second:.0f} | {second / first:.2f} |", "",
              "| Bench | Figure | Runs | Equal to the fourth digit | Largest change: run, before, after |", "|---|---|---|---|---|"]
    for bench, name, runs, equal, largest in by_figure(before, after, benches or {key[0] for key in before}):
        change = "none" if largest is None else f"{largest[1]}, {number(largest[2])}, {number(largest[3])}"
        lines.append(f"| {bench} | {name} | {runs} | {equal} | {change} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 benches/cost_table.py")
    parser.add_argument("before", type=Path, help="build/signoff/elliptic_lpf of the earlier run")
    parser.add_argument("after", type=Path, help="the same folder of the later run")
    parser.add_argument("--source", required=True, help="the runs, as the table names them")
    parser.add_argument("--benches", default="", help="comma-separated benches of the figure table; default every bench")
    args = parser.parse_args(argv)
    try:
        print(report(args.before, args.after, args.source, set(filter(None, args.benches.split(","))) or None), end="")
    except (TableError, OSError) as error:
        print(f"cost table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
