import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import inplace  # noqa: E402
from inplace import (BenchError, corner_misses, crossover, misses, overshoot, parse_figures, parse_op, read_complex,  # noqa: E402
                     worst_output_cm)


def two_pole(gain, first, second, frequencies):
    return [(f, gain / (1 + 1j * f / first) / (1 + 1j * f / second)) for f in frequencies]


def grid(low=10.0, high=2e9, per_decade=40):
    count = int(math.log10(high / low) * per_decade)
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


def hand_crossing(gain, first, second):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = gain / (1 + 1j * middle / first) / (1 + 1j * middle / second)
        low, high = (middle, high) if abs(value) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(gain / (1 + 1j * low / first) / (1 + 1j * low / second)))


# CROSSOVER
@pytest.mark.parametrize("second", [20e6, 60e6])
def test_crossover_matches_a_two_pole_hand_calculation(second):
    frequency, margin = crossover(two_pole(1e4, 1e3, second, grid()))
    expected_frequency, expected_margin = hand_crossing(1e4, 1e3, second)
    assert frequency == pytest.approx(expected_frequency, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_crossover_reads_the_last_crossing_in_either_order():
    dip = [(f, value * (0.5 if 1e4 < f < 3e4 else 1.0)) for f, value in two_pole(1e3, 1e3, 50e6, grid())]
    # a dip below 1 at 10 to 30 kHz is crossed first; the op-amp's own crossing comes later
    last, _ = crossover(dip)
    assert last > 1e5
    single, _ = crossover(two_pole(1e3, 1e3, 50e6, grid()))
    assert last == pytest.approx(single, rel=1e-6)


def test_crossover_wraps_a_phase_that_starts_at_minus_180():
    inverted = [(f, -value) for f, value in two_pole(1e4, 1e3, 1e9, grid())]
    frequency, margin = crossover(inverted)
    # the lag of -180 degrees at low frequency plus about -90 at the crossing wraps to +90, read as -270
    assert frequency == pytest.approx(hand_crossing(1e4, 1e3, 1e9)[0], rel=0.01)
    assert margin == pytest.approx(-90, abs=1)


def test_crossover_refuses_undecided_loops():
    with pytest.raises(BenchError, match="below 1 at the lowest"):
        crossover(two_pole(0.5, 1e3, 1e6, grid()))
    with pytest.raises(BenchError, match="never falls through 1"):
        crossover([(f, 10.0 + 0j) for f in grid()])


# FILES
def test_missing_and_garbled_outputs_fail(tmp_path):
    with pytest.raises(BenchError, match="wrote no"):
        read_complex(tmp_path / "loop.txt")
    (tmp_path / "loop.txt").write_text(" 1.0e+01  2.0e+00\n")
    with pytest.raises(BenchError, match="unparsed"):
        read_complex(tmp_path / "loop.txt")
    (tmp_path / "loop.txt").write_text(" 1.0e+01  2.0e+00  nan?\n 2.0e+01  1.0e+00  0.0\n")
    with pytest.raises(BenchError, match="unparsed"):
        read_complex(tmp_path / "loop.txt")
    with pytest.raises(BenchError, match="unreadable"):
        parse_op("v(y1p) = nonsense\n")
    with pytest.raises(BenchError, match="printed no value"):
        parse_op("Doing analysis at TEMP = 27\n")


def test_overshoot_of_a_known_step():
    zeta = 0.5
    points = [(t * 1e-8, 0.0 if t * 1e-8 < 1e-6 else
               1 - math.exp(-zeta * 2e7 * (t * 1e-8 - 1e-6)) / math.sqrt(1 - zeta ** 2)
               * math.sin(2e7 * math.sqrt(1 - zeta ** 2) * (t * 1e-8 - 1e-6) + math.acos(zeta))) for t in range(2000)]
    share, step = overshoot(points)
    assert share == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), abs=0.01)
    assert step == pytest.approx(1.0, abs=1e-3)
    with pytest.raises(BenchError, match="did not follow"):
        overshoot([(t * 1e-7, 0.5) for t in range(40)])


# SECOND SIMULATION
# The loop-gain method in ngspice on an ideal two-pole loop, held against the hand calculation.
def test_voltage_injection_in_ngspice_matches_the_hand_calculation(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "loop.sp").write_text("\n".join([
        "Two-pole loop", "Gm 0 a y 0 1m", "Ra a 0 1meg", "Ca a 0 1p", "Eb b 0 a 0 1", "Rb b c 1k", "Cb c 0 15.9p",
        "Einv x 0 c 0 -1", "Vi y x dc 0 ac 1", ".control", "set num_threads=1", "ac dec 40 1k 1g",
        "let loop = -v(x) / v(y)", "wrdata loop.txt loop", ".endc", ".end", ""]))
    subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, timeout=60, check=True)
    frequency, margin = crossover(read_complex(tmp_path / "loop.txt"))
    expected_frequency, expected_margin = hand_crossing(1e3, 1 / (2 * math.pi * 1e6 * 1e-12), 1 / (2 * math.pi * 1e3 * 15.9e-12))
    assert frequency == pytest.approx(expected_frequency, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=1.0)


@pytest.mark.xfail(strict=True, reason="listed miss: op-amp 1 draws 46.4 uA at tt against 35.2 uA from its designed branches, "
                   "because the weak-inversion sinks at 0.7 V carry 1.38 times their mirror ratio against the diode at 0.15 V; the PI CMFB "
                   "removed the output common-mode error but leaves the sinks' ratio as it was")
def test_op_amp_current_against_its_designed_branches():
    corner = [item for item in inplace.corners() if item["name"] == "tt"][0]
    result = inplace.run(corner, 0, "op", "mid", inplace.SUMMING)
    rest = -result["i(vsup)"] + sum(result[f"i(vdd{k})"] for k in (1, 2, 3))  # the Bias block, the reference and the logic
    values = inplace.resistor_values("mid")
    for k, cell in enumerate(inplace.opamps(), start=1):
        unit = 2.34e-6 / 2  # the bias block's output into a diode of two units, by its own run
        returned = -result[f"i(voup{k})"]
        lift = 2 * (inplace.VDD - result[f"v(y{k}p)"]) / (cell.lift * inplace.unit_ohms())
        designed = 2 * (cell.sink * unit - returned) + (cell.tail + cell.cmfb + cell.integral) * unit + lift
        assert -result[f"i(vdd{k})"] == pytest.approx(designed, rel=0.25)
    assert rest > 0


# OUTPUT COMMON MODE AND CORNER FIGURES
def passing_row(**changes) -> dict:
    row = {"gain_db": 70.0, "dm_ugb_mhz": 30.0, "dm_pm_deg": 60.0, "cm_pm_deg": 60.0, "summing_min": 0.89, "summing_max": 0.91,
           "tail_mv": 150.0, "tail_low_cm_mv": 110.0, "current_ua": 50.0, "output_cm": 0.70}
    return row | changes


def test_a_passing_row_misses_nothing():
    assert misses(passing_row()) == []


def test_worst_output_common_mode_in_either_order():
    assert worst_output_cm([0.695, 0.703]) == 0.695
    assert worst_output_cm([0.703, 0.695]) == 0.695
    assert worst_output_cm([0.7041, 0.6962]) == 0.7041
    assert worst_output_cm([0.6962, 0.7041]) == 0.7041
    with pytest.raises(BenchError, match="no operating point"):
        worst_output_cm([])


@pytest.mark.parametrize("level, missed", [(0.7099, False), (0.7101, True), (0.6901, False), (0.6899, True), (float("nan"), True)])
def test_output_common_mode_just_inside_and_past_10_mv(level, missed):
    assert ("output common mode" in misses(passing_row(output_cm=level))) == missed


@pytest.mark.parametrize("tail, missed", [(90.1, False), (89.9, True)])
def test_tail_at_the_low_input_common_mode_just_past_90_mv(tail, missed):
    assert ("tail at 0.85 V input" in misses(passing_row(tail_low_cm_mv=tail))) == missed


def test_start_up_and_en_low_current_just_past_their_limits():
    good = {"startup_en_us": 9.99, "startup_supply_us": 9.99, "idd_off_ua": 0.999}
    assert corner_misses(good) == []
    assert corner_misses(good | {"startup_en_us": 10.01}) == ["start-up from en"]
    assert corner_misses(good | {"startup_supply_us": 10.01}) == ["start-up from the supply"]
    assert corner_misses(good | {"idd_off_ua": 1.001}) == ["en-low current"]
    assert corner_misses(good | {"startup_en_us": 1e9, "idd_off_ua": float("nan")}) == ["start-up from en", "en-low current"]


def test_figure_lines_missing_garbled_or_twice_fail():
    assert parse_figures("startup_en_us = 2.5\nidd_off_ua = 0.3\n", ["startup_en_us", "idd_off_ua"]) == {
        "startup_en_us": 2.5, "idd_off_ua": 0.3}
    with pytest.raises(BenchError, match="no figure for idd_off_ua"):
        parse_figures("startup_en_us = 2.5\n", ["startup_en_us", "idd_off_ua"])
    with pytest.raises(BenchError, match="unreadable"):
        parse_figures("startup_en_us = 2.5us\n", ["startup_en_us"])
    with pytest.raises(BenchError, match="no figure"):
        parse_figures("idd_off_ua = \n", ["idd_off_ua"])
    with pytest.raises(BenchError, match="twice"):
        parse_figures("startup_en_us = 2.5\nstartup_en_us = 2.6\n", ["startup_en_us"])


# SECOND SIMULATION AND HAND CALCULATION
def test_output_common_mode_at_tt_sits_at_the_divider_level():
    corner = [item for item in inplace.corners() if item["name"] == "tt"][0]
    result = inplace.run(corner, 0, "op", "mid", inplace.SUMMING)
    divider = 1.2 * 14 / 24  # the reference's bottom units over all its units, before the drop across its enable switch
    assert result["v(vcm)"] == pytest.approx(divider, abs=5e-3)
    for k in (1, 2, 3):
        p, n = inplace.OUTPUTS[k]
        level = (result[f"v({p})"] + result[f"v({n})"]) / 2
        assert level == pytest.approx(result["v(vcm)"], abs=2e-3)


def test_en_low_current_of_the_start_up_run_matches_the_operating_point():
    corner = [item for item in inplace.corners() if item["name"] == "fast_hot"][0]
    start = inplace.run(corner, 0, "en", "high", inplace.SUMMING)
    off = inplace.run(corner, 0, "off", "high", inplace.SUMMING)
    total = -1e6 * off["i(vsup)"]  # the whole filter, op-amps included
    assert total > 0.01
    assert start["idd_off_ua"] == pytest.approx(total, rel=0.05)


# CMFB LOOP BREAK
def test_sense_break_moves_both_sense_gates_and_nothing_else():
    for cell in inplace.opamps():
        line, broken = inplace.sense_break(cell)
        old, new = line.split(), broken.split()
        changed = [(before, after) for before, after in zip(old, new) if before != after]
        assert changed == [("vsense", "vsg"), ("vsense", "vsg")]


def test_sense_break_refuses_an_opamp_without_the_sense_row(monkeypatch):
    cell = inplace.opamps()[0]
    parts = {name: part for name, part in cell.parts().items() if not name.startswith("NROW")}
    monkeypatch.setattr(type(cell), "parts", lambda self: parts)
    with pytest.raises(inplace.BenchError, match="no row that holds both"):
        inplace.sense_break(cell)


def test_cm_deck_breaks_the_loop_once_in_each_opamp():
    text = inplace.deck(inplace.corners()[0], 1, "cm", "high", 0.9)
    cells = inplace.opamps()
    assert text.count("VCMPROBE vsg vsense") == len(cells)
    assert text.count(" vsg ") == 3 * len(cells)


def test_only_the_seat_takes_newton_iterations_first():
    corner = inplace.corners()[0]
    seat = inplace.deck(corner, 1, "seat", "high", 0.9, seat=("seat_cell", ""))
    assert ".option rshunt=1e12" in seat and "noopiter" not in seat
    assert ".option noopiter rshunt=1e12" in inplace.deck(corner, 1, "op", "high", 0.9)


def test_command_line_names_no_machine_path(tmp_path):
    assert inplace.command_line(2, str(inplace.ROOT / "doc" / "opamp_figures.md")) == "python3 benches/inplace.py --workers 2"
    assert inplace.command_line(2, str(inplace.ROOT / "figures.md")) == "python3 benches/inplace.py --workers 2 --out figures.md"
    assert inplace.command_line(4, str(tmp_path / "a.md")) == "python3 benches/inplace.py --workers 4 --out a.md"
