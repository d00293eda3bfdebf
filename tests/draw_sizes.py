"""Scores random legal sizes of every primitive in signoff's DRC, LVS and LEF checks; make test does not run it."""

import argparse
import json
import math
import random
import shutil
import subprocess
import sys
from pathlib import Path

from konbrik import build
from konbrik.cell import RuleError
from konbrik.blocks import HbtOpamp
from konbrik.blocks.opamp import FIELDS
from konbrik.primitives import CmimBank, GuardRing, HbtPair, Mim, MosMirror, MosRow, RppdArray
from konbrik.primitives import cmim_bank, guard_ring, hbt_pair, mim, mos_mirror, rppd_array

CHECKS = ("drc", "lvs", "lef")
TRIES = 200  # draws of one primitive before giving up on a legal set


# DRAWS
def step(rng: random.Random, low: float, high: float, grid: float = 0.01) -> float:
    """Uniform on the grid from low to high."""
    return round(rng.randint(round(low / grid), round(high / grid)) * grid, 3)


def spread(rng: random.Random, low: float, high: float, grid: float = 0.01) -> float:
    """Log-uniform on the grid from low to high, so that small sizes are drawn as often as large ones."""
    return round(round(math.exp(rng.uniform(math.log(low), math.log(high))) / grid) * grid, 3)


def count(rng: random.Random, low: int, high: int) -> int:
    """Log-uniform whole number from low to high."""
    return min(high, max(low, int(math.exp(rng.uniform(math.log(low), math.log(high + 1))))))


def ring(rng: random.Random) -> float:
    low, high = guard_ring.RING
    return step(rng, low, high, 0.005) if rng.random() < 0.5 else step(rng, low, 0.6, 0.005)


def letters(rng: random.Random, size: int) -> str:
    return "".join(rng.choice("ABCDEFGHKMNPRTUWXYZ") for _ in range(size))


def guard_ring_cell(rng: random.Random) -> GuardRing:
    kind = rng.choice(guard_ring.KINDS)
    return GuardRing(width=None, height=None, kind=kind, ring=ring(rng), content=True,
                     net=rng.choice(("VSS", "B", "SUB", "VDD")))


def hbt_pair_cell(rng: random.Random) -> HbtPair:
    low, high = hbt_pair.EMITTERS
    return HbtPair(emitters=rng.randint(low, high), per_side=2 * count(rng, 1, hbt_pair.PER_SIDE // 2),
                   dummies=rng.randint(1, 2), ring=ring(rng))


def mos_mirror_cell(rng: random.Random) -> MosMirror:
    branches = count(rng, 1, mos_mirror.BRANCHES)
    return MosMirror(kind=rng.choice(tuple(mos_mirror.KINDS)), w=spread(rng, 0.15, 10.0), l=spread(rng, 0.13, 10.0),
                     fingers=count(rng, 1, 16), ratios=tuple(count(rng, 1, mos_mirror.RATIO) for _ in range(branches)),
                     dummies=rng.randint(1, 4), ring=ring(rng),
                     bus=mos_mirror.BUS_PITCH if rng.random() < 0.5 else step(rng, mos_mirror.BUS_PITCH, 3.0))


def mos_row_cell(rng: random.Random) -> MosRow:
    size = count(rng, 1, mos_mirror.BRANCHES)
    names = []
    while len(names) < size:
        name = "".join(rng.choice("ABCDEFGHIJKLMNOPQRSTUVWXYZ") for _ in range(count(rng, 1, 8)))
        if name not in names:
            names.append(name)
    counts = [2 * count(rng, 1, mos_mirror.ROW // (2 * size)) for _ in names]
    odd = rng.randrange(size + 1)  # one device one finger short, or none
    if odd < size:
        counts[odd] -= 1
    return MosRow(kind=rng.choice(tuple(mos_mirror.KINDS)), w=spread(rng, 0.15, 10.0), l=spread(rng, 0.13, 10.0),
                  devices=tuple(zip(names, counts)), dummies=rng.randint(1, 4), ring=ring(rng))


def rppd_array_cell(rng: random.Random) -> RppdArray:
    size = count(rng, 1, rppd_array.GROUPS)
    names = []
    while len(names) < size:
        name = "R" + letters(rng, rng.randint(0, 2))
        if name.lower() not in (known.lower() for known in names):
            names.append(name)
    groups = tuple((name, count(rng, 1, rppd_array.UNITS), rng.choice(tuple(rppd_array.CONNECTIONS))) for name in names)
    w_low, w_high, _ = rppd_array.SIZES["w"]
    l_low, l_high, _ = rppd_array.SIZES["l"]
    return RppdArray(w=spread(rng, w_low, w_high), l=spread(rng, l_low, l_high), groups=groups,
                     dummies=rng.randint(1, 4), net=rng.choice(("VSS", "SUB", "GND")), ring=ring(rng))


def cmim_bank_cell(rng: random.Random) -> CmimBank:
    low, high = cmim_bank.UNIT
    return CmimBank(unit=spread(rng, low, high), fixed=2 * count(rng, 1, cmim_bank.FIXED // 2 + 1) - 2,
                    switch=step(rng, 0.15, 0.62), tie=spread(rng, 0.15, 10.0), length=spread(rng, 0.13, 1.0),
                    border=rng.randint(1, 2), ring=ring(rng))


def mim_cell(rng: random.Random) -> Mim:
    low, high = mim.SIDE
    return Mim(w=spread(rng, low, high), l=spread(rng, low, high))


def hbt_opamp_cell(rng: random.Random) -> HbtOpamp:
    """Every field drawn on its own grid; check() refuses the sets whose rows would not fit."""
    values = {}
    for field, (_, kind, low, high, grid) in FIELDS.items():
        if kind == "count":
            value = count(rng, max(low, 1), high)
            values[field] = value - value % grid if value - value % grid >= low else low
        elif kind == "farad":
            values[field] = round(spread(rng, low * 1e15, high * 1e15, 1.0)) * 1e-15
        elif field == "bias_l":
            values[field] = rng.choice((2.0, 4.0, 8.0))
        else:
            values[field] = spread(rng, low, high, grid)
    return HbtOpamp(label=f"draw{rng.randint(0, 999)}", **values)


SAMPLERS = (guard_ring_cell, hbt_pair_cell, mos_mirror_cell, rppd_array_cell, cmim_bank_cell, mos_row_cell, mim_cell, hbt_opamp_cell)


def draw(seed: int, total: int, samplers: tuple = SAMPLERS) -> list:
    """total legal cells, the samplers in turn; a set that check() refuses is drawn again."""
    rng = random.Random(seed)
    cells = {}
    for index in range(total):
        sampler = samplers[index % len(samplers)]
        for _ in range(TRIES):
            try:
                cell = sampler(rng)
            except RuleError:
                continue
            if cell.name.lower() not in cells:
                break
        else:
            raise RuntimeError(f"{sampler.__name__} drew no new legal set in {TRIES} tries")
        cells[cell.name.lower()] = cell
    return list(cells.values())


# SIGNOFF
def configuration(cells: list) -> str:
    lines = ['kind = "analog"', 'kit = "ihp-sg13g2"', "", "[library]", 'layout = "build/gds/{cell}.gds"',
             'schematic = "cells/{cell}.spice"', 'lef = ["lef/{cell}.lef"]']
    for cell in cells:
        lines += ["", "[[cell]]", f'name = "{cell.name}"']
    return "\n".join(lines) + "\n"


def outcomes(report: dict, names: list) -> dict:
    """{cell: {check: passed}} from signoff's report.json; a cell that a check did not list has failed it."""
    found = {name: {check: False for check in CHECKS} for name in names}
    for check in CHECKS:
        if check not in report.get("checks", {}):
            raise ValueError(f"the report holds no {check} check")
        items = report["checks"][check].get("items")
        if not isinstance(items, list):
            raise ValueError(f"the {check} check holds no items")
        for name in names:
            mine = [item for item in items if item.get("name") == name or item.get("name", "").startswith(f"{name}/")]
            found[name][check] = bool(mine) and all(item.get("status") == "pass" for item in mine)
    return found


def failures(report: dict, name: str) -> list[str]:
    lines = []
    for check in CHECKS:
        for item in report["checks"][check].get("items", []):
            if (item.get("name") == name or item.get("name", "").startswith(f"{name}/")) and item.get("status") != "pass":
                lines.append(f"{check} {item.get('name')}: {item.get('text', '')}")
    return lines


def batches(cells: list) -> list[list]:
    """The cells of each signoff run. Each bank has a run of its own, because signoff's DRC
    places every cell of a run in one layout, whose MIM area the kit's MIM.gR bounds."""
    others = [cell for cell in cells if not isinstance(cell, CmimBank)]
    return ([others] if others else []) + [[cell] for cell in cells if isinstance(cell, CmimBank)]


def run(cells: list, folder: Path, signoff: str = "signoff") -> tuple[dict, dict]:
    """({cell: {check: passed}}, {cell: report}) over the runs of every batch."""
    if folder.exists():
        shutil.rmtree(folder)
    found, reports = {}, {}
    for index, batch in enumerate(batches(cells)):
        place = folder / f"run{index}"
        build.write_views(batch, place / "cells", place / "lef", place / "build" / "gds")
        config = place / "signoff" / "draw.toml"
        config.parent.mkdir(parents=True)
        config.write_text(configuration(batch))
        subprocess.run([signoff, "run", "signoff/draw.toml", "--only", ",".join(CHECKS)], cwd=place, check=False)
        path = place / "build" / "signoff" / "draw" / "report.json"
        if not path.is_file():
            raise RuntimeError(f"signoff left no report at {path}")
        report = json.loads(path.read_text())
        names = [cell.name for cell in batch]
        found |= outcomes(report, names)
        reports |= {name: report for name in names}
    return found, reports


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 tests/draw_sizes.py")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, default=25)
    parser.add_argument("--folder", default="build/draw")
    parser.add_argument("--only", choices=[sampler.__name__ for sampler in SAMPLERS], action="append",
                        help="draw only from this sampler; may be given more than once")
    args = parser.parse_args(argv)

    samplers = tuple(sampler for sampler in SAMPLERS if not args.only or sampler.__name__ in args.only)
    cells = draw(args.seed, args.count, samplers)
    print(f"seed {args.seed}, {len(cells)} cells")
    for cell in cells:
        print(f"  {cell!r}")
    found, reports = run(cells, Path(args.folder))

    print(f"\nseed {args.seed}")
    for check in CHECKS:
        clean = sum(found[cell.name][check] for cell in cells)
        print(f"{check.upper():4s} {clean} of {len(cells)} clean")
    clean = sum(all(found[cell.name].values()) for cell in cells)
    print(f"all  {clean} of {len(cells)} clean in DRC, LVS and LEF")
    for cell in cells:
        if not all(found[cell.name].values()):
            print(f"\nFAILED {cell!r}")
            for line in failures(reports[cell.name], cell.name):
                print(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
