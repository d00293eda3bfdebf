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


def equal_count(before: dict, differing: list) -> int:
    figures_in_all = sum(len(set(figures(log)) - COUNTS) for log in before.values())
    return figures_in_all - len(differing)


# REPORT
def number(value) -> str:
    return "missing" if value is None else f"{value:.6g}"


def report(before_folder: Path, after_folder: Path, source: str) -> str:
    before, after = logs(before_folder), logs(after_folder)
    differing = compare(before, after)
    old, new = by_bench(before), by_bench(after)
    lines = [f"<!-- table written by python3 benches/cost_table.py from {source} -->",
             "| Bench | Runs | Before (s) | After (s) | After / before |", "|---|---|---|---|---|"]
    for bench in sorted(old):
        count, first = old[bench]
        _, second = new[bench]
        lines.append(f"| {bench} | {count} | {first:.0f} | {second:.0f} | {second / first:.2f} |")
    first, second = sum(item[1] for item in old.values()), sum(item[1] for item in new.values())
    lines += [f"| all | {sum(item[0] for item in old.values())} | {first:.0f} | {second:.0f} | {second / first:.2f} |", "",
              f"{equal_count(before, differing)} figures are equal to their fourth digit. "
              f"{len(differing)} differ, leaving out the run counts:", "",
              "| Bench | Run | Figure | Before | After |", "|---|---|---|---|---|"]
    lines += [f"| {bench} | {run} | {name} | {number(old_value)} | {number(new_value)} |"
              for bench, run, name, old_value, new_value in differing]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 benches/cost_table.py")
    parser.add_argument("before", type=Path, help="build/signoff/elliptic_lpf of the earlier run")
    parser.add_argument("after", type=Path, help="the same folder of the later run")
    parser.add_argument("--source", required=True, help="the runs, as the table names them")
    args = parser.parse_args(argv)
    try:
        print(report(args.before, args.after, args.source), end="")
    except (TableError, OSError) as error:
        print(f"cost table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
