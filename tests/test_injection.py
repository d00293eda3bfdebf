import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import inplace  # noqa: E402
import seat  # noqa: E402
from inplace import BenchError, crossover, read_injection  # noqa: E402

DECK = ROOT / "tests" / "cases" / "injection_loops.sp"
SWEEP = "ac dec 40 10 1g"
POLE = 1 / (2 * math.pi * 1e3 * 15.91549e-9)

# HAND CALCULATION
# Seen from a break, the returned side is a source A*v(forward) behind Zs and the forward side a load Zin. Series voltage
# injection alone reads Tv = A + Zs/Zin, while the loop gain is T = A*Zin/(Zin + Zs).
# Differential half: the 1k source resistor, the 2k load and the 2k sense resistor to the virtual ground at cms give
# A = 2000/2 = 1000 behind Zs = 500 ohm, into Zin = 2k (RINP), so T = 800 and Tv = 1000.25 at low frequency.
# Common mode: the two halves in parallel give A = 500/2 = 250 behind Zs = 1250 ohm (500 ohm at the pins plus the
# 2k sense resistors in parallel), into Zin = 4k (RG), so T = 190.5 and Tv = 250.31.
LOOPS = {"loop": (1000.0, 500.0, 2e3), "cmfb": (250.0, 1250.0, 4e3)}


def hand(name, frequency):
    gain, source, load = LOOPS[name]
    forward = gain / (1 + 1j * frequency / POLE)
    return forward * load / (load + source), forward + source / load


def hand_crossing(name, which):
    low, high = 10.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(hand(name, middle)[which]) > 1 else (low, middle)
    return low


def run_deck(folder, groups):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    inplace.simulate(folder, DECK.read_text(), inplace.injection(groups, SWEEP), "injection hand deck")
    return {name: read_injection(folder, name) for name in LOOPS}


def breaks():
    return [inplace.output_break(1), inplace.probe_break("vcmprobe", "icmprobe", "cmg", "cms")]


@pytest.fixture(scope="module")
def shared(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("shared"), [breaks()])


# HAND DECK
@pytest.mark.parametrize("name", LOOPS)
def test_both_readings_at_low_frequency_match_the_hand_calculation(shared, name):
    loop, alone = shared[name]
    frequency = loop[0][0]
    expected, expected_alone = hand(name, frequency)
    assert abs(loop[0][1] - expected) < 0.01 * abs(expected)
    assert abs(alone[0][1] - expected_alone) < 0.01 * abs(expected_alone)
    assert abs(alone[0][1]) / abs(loop[0][1]) == pytest.approx(abs(expected_alone / expected), rel=0.01)


@pytest.mark.parametrize("name", LOOPS)
def test_both_crossovers_match_the_hand_calculation(shared, name):
    loop, alone = shared[name]
    frequency, margin = crossover(loop)
    expected = hand_crossing(name, 0)
    assert frequency == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected / POLE)), abs=0.5)
    nearest = min(loop, key=lambda point: abs(math.log(point[0] / expected)))
    assert abs(nearest[1] - hand(name, nearest[0])[0]) < 0.01 * abs(hand(name, nearest[0])[0])
    frequency_alone, _ = crossover(alone)
    assert frequency_alone == pytest.approx(hand_crossing(name, 1), rel=0.01)
    assert frequency_alone / frequency > 1.2  # the error that the break's impedances make in this deck


# In a symmetric deck neither injection reaches the other loop's reading.
def test_separate_sweeps_read_what_the_shared_ones_read(shared, tmp_path):
    separate = run_deck(tmp_path, [[item] for item in breaks()])
    for name in LOOPS:
        for reading, other in zip(shared[name], separate[name]):
            assert len(reading) == len(other)
            assert all(abs(a[1] - b[1]) <= 1e-6 * abs(b[1]) for a, b in zip(reading, other))


# CONTROL LINES
def test_every_source_is_set_before_every_sweep():
    lines = inplace.injection([[item] for item in breaks()], SWEEP).splitlines()
    sweeps = [index for index, line in enumerate(lines) if line == SWEEP]
    assert len(sweeps) == 4
    for index in sweeps:
        assert len([line for line in lines[index - 6:index] if line.startswith("alter @")]) == 6
    assert len([line for line in inplace.injection([breaks()], SWEEP).splitlines() if line == SWEEP]) == 2


def test_the_seat_runs_each_loop_in_its_own_sweeps_and_keeps_its_operating_point():
    lines = seat.analysis(1).splitlines()
    assert lines[0] == "option keepopinfo"
    assert lines.count(seat.SWEEP) == 4
    assert "alter @voup1[acmag] = 0.5" in lines and "alter @icmprobe[acmag] = 1.0" in lines
    assert lines[-2:] == ["setplot op1", "print v(o1p) v(o1n) i(vdd1)"]


def test_the_decks_hold_every_injection_source():
    corner = inplace.corners()[0]
    text = inplace.deck(corner, 2, "seat", "high", 0.9, seat=("seat_cell", "")).lower().splitlines()
    for item in inplace.output_break(2).series + inplace.output_break(2).shunt:
        assert any(line.startswith(item[0] + " ") for line in text)
    assert "icmprobe 0 cms dc 0 ac 0" in text
    assert not any(line.startswith("ioup1 ") for line in text)
    cm = inplace.deck(corner, 2, "cm", "high", 0.9)
    assert cm.count("ICMPROBE 0 vsense dc 0 ac 0") == len(inplace.opamps())


@pytest.mark.parametrize("mode, name", [("dm", "loop"), ("cm", "cmfb")])
def test_the_in_place_loop_modes_read_their_own_break(monkeypatch, mode, name):
    def fake(folder, text, analysis, label):
        assert f"wrdata {name}_series.txt" in analysis and f"wrdata {name}_shunt.txt" in analysis
        write(folder, name, GOOD_SERIES, GOOD_SHUNT)
        return ""

    monkeypatch.setattr(inplace, "simulate", fake)
    result = inplace.run(inplace.corners()[0], 2, mode, "high", inplace.SUMMING)
    assert [point[0] for point in result["loop"]] == [10.0, 20.0]


# READINGS
def write(folder, name, series, shunt):
    for run, rows in (("series", series), ("shunt", shunt)):
        if rows is not None:
            (folder / f"{name}_{run}.txt").write_text("".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))


GOOD_SERIES = [(10.0, -1000.0, 0.0, 1.0, 0.0), (20.0, -500.0, -5.0, 1.0, 0.0)]
GOOD_SHUNT = [(10.0, 1000.0, 0.0, 1.0, 0.0), (20.0, 500.0, 0.0, 1.0, 0.0)]


def test_a_known_pair_of_readings_combines_as_the_formula_gives(tmp_path):
    write(tmp_path, "loop", GOOD_SERIES, GOOD_SHUNT)
    loop, alone = read_injection(tmp_path, "loop")
    assert alone[0] == (10.0, 1000 + 0j)
    assert loop[0][1] == pytest.approx((1000 * 1000 - 1) / (1000 + 1000 + 2))
    assert loop[1][1] == pytest.approx(((500 + 5j) * 500 - 1) / (500 + 5j + 500 + 2))


@pytest.mark.parametrize("series, shunt, message", [
    (None, GOOD_SHUNT, "wrote no loop_series.txt"),
    (GOOD_SERIES, None, "wrote no loop_shunt.txt"),
    (GOOD_SERIES[:1], GOOD_SHUNT[:1], "holds 1 points"),
    (GOOD_SERIES, GOOD_SHUNT[:1] + [(20.0, 500.0, 0.0, 1.0, 0.0), (40.0, 250.0, 0.0, 1.0, 0.0)], "2 points and the shunt run 3"),
    ([row[:4] for row in GOOD_SERIES], GOOD_SHUNT, "unparsed line"),
    (GOOD_SERIES, [GOOD_SHUNT[0], (30.0, 500.0, 0.0, 1.0, 0.0)], "at 20 Hz where the shunt run is at 30 Hz"),
    ([GOOD_SERIES[0], (20.0, -500.0, -5.0, 0.0, 0.0)], GOOD_SHUNT, "no signal on the forward side at 20 Hz"),
    (GOOD_SERIES, [GOOD_SHUNT[0], (20.0, 500.0, 0.0, 0.0, 0.0)], "no signal on the forward side at 20 Hz"),
    ([GOOD_SERIES[0], (20.0, float("nan"), 0.0, 1.0, 0.0)], GOOD_SHUNT, "not finite"),
    (GOOD_SERIES, [GOOD_SHUNT[0], (20.0, float("inf"), 0.0, 1.0, 0.0)], "not finite"),
    ([GOOD_SERIES[0], (20.0, 1.0, 0.0, 1.0, 0.0)], GOOD_SHUNT[:1] + [(20.0, -1.0, 0.0, 1.0, 0.0)], "cancel"),
])
def test_missing_garbled_zero_or_infinite_readings_fail(tmp_path, series, shunt, message):
    write(tmp_path, "loop", series, shunt)
    with pytest.raises(BenchError, match=message):
        read_injection(tmp_path, "loop")


def test_a_garbled_word_in_a_reading_fails(tmp_path):
    write(tmp_path, "cmfb", GOOD_SERIES, GOOD_SHUNT)
    (tmp_path / "cmfb_shunt.txt").write_text(" 1.0e+01 2.0e+00 0.0 1.0 x\n 2.0e+01 1.0e+00 0.0 1.0 0.0\n")
    with pytest.raises(BenchError, match="unparsed line in cmfb_shunt.txt"):
        read_injection(tmp_path, "cmfb")
