import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import inplace  # noqa: E402
CASE = ROOT / "tests" / "cases" / "no_dc_solution.sp"
BENCHES = ("ac.sp", "tran.sp", "startup.sp", "cmim_bank.sp")
COUNTS = ("itl1=100", "itl2=50", "srcsteps=0")

# The deck without a solution takes 37,370 iterations under the ac bench's options: dynamic
# gmin stepping, ngspice's true gmin stepping and its transient operating point, each ending
# on its own count. The bound below leaves room for another ngspice version's accounting.
MOST_ITERATIONS = 50_000


def option_line(bench: str) -> str:
    lines = [line.split(";")[0].strip() for line in (ROOT / "benches" / bench).read_text().splitlines()
             if line.startswith(".option")]
    assert len(lines) == 1, f"{bench} has {len(lines)} .option lines"
    return lines[0]


def run(tmp_path: Path, options: str, solvable: bool = False) -> str:
    text = CASE.read_text().replace("* OPTIONS\n", f"* OPTIONS\n{options}\n")
    if solvable:
        text = text.replace("B1 0 x I = v(x) > 0 ? -1m : 1m", "B1 0 x I = v(x) > 0 ? -1m : -1m")
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    return done.stdout + "\n" + done.stderr


def iterations(log: str) -> int:
    found = re.findall(r"^Total iterations = (\d+)$", log, re.M)
    assert len(found) == 1, "ngspice printed no iteration count"
    return int(found[0])


@pytest.mark.parametrize("bench", BENCHES)
def test_every_bench_bounds_its_solves_by_count(bench):
    line = option_line(bench)
    for word in COUNTS:
        assert word in line.split(), f"{bench}: {word} missing from {line!r}"


@pytest.mark.parametrize("bench", BENCHES)
def test_deck_without_solution_fails_within_its_counts(tmp_path, bench):
    log = run(tmp_path, option_line(bench))
    assert "The operating point could not be simulated successfully" in log
    assert "v(x) = " not in log
    assert iterations(log) < MOST_ITERATIONS


def test_solvable_deck_passes_under_the_same_counts(tmp_path):
    log = run(tmp_path, option_line("ac.sp"), solvable=True)
    assert "could not be simulated" not in log
    assert re.search(r"^v\(x\) = -1\.0+e\+00$", log, re.M), log
    assert iterations(log) < 1000


def test_missing_iteration_count_fails():
    with pytest.raises(AssertionError):
        iterations("v(x) = 1\n")


# SEAT AND IN-PLACE BENCHES
@pytest.mark.parametrize("mode", ["seat", "dm", "op"])
def test_in_place_decks_bound_their_solves_by_count(mode):
    corner = inplace.corners()[0]
    text = inplace.deck(corner, 1, mode, "high", inplace.SUMMING)
    lines = [line for line in text.splitlines() if line.startswith(".option")]
    assert len(lines) == 1
    for word in COUNTS:
        assert word in lines[0].split()


def test_open_loop_deck_bounds_its_solves_by_count():
    text = inplace.open_loop_deck(inplace.corners()[0], 1, "high")
    lines = [line for line in text.splitlines() if line.startswith(".option")]
    assert len(lines) == 1 and all(word in lines[0].split() for word in COUNTS)


def test_seat_bench_fails_a_deck_without_solution(tmp_path):
    text = CASE.read_text().replace("* OPTIONS\n", f"* OPTIONS\n.option rshunt=1e12 {inplace.COUNTS}\n")
    netlist = text.split(".control")[0] + ".end\n"
    with pytest.raises(inplace.BenchError, match="ngspice failed"):
        inplace.simulate(tmp_path, netlist, "op\nprint v(x)", "no solution")
