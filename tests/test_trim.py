import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from konbrik.filters.synthesis import network, synthesize

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STAND_IN = CASES / "ideal_elliptic_lpf.spice"
ROWS = ("f3db_khz", "gain_db", "att_2mhz_db", "att_3mhz_db", "peaking_db", "idd_ua")
CODES = ("bw_code", "bw_left_low", "bw_left_high", "gain_code", "gain_left_low", "gain_left_high")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
RUN = re.compile(r"^trim: run \d+ at bw code (\d+) and gain code (\d+),")

C_UNIT = 62.5e-15  # the stand-in's unit, so that code 14 gives 2.5 pF
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


@pytest.fixture(scope="module")
def design():
    return synthesize()


@pytest.fixture(scope="module")
def nominal(design):
    """f3db (kHz) and 10 kHz gain (dB) of the stand-in with every C at 2.5 pF and RX at 40 kOhm."""
    response = network(design.ohms, 2.5e-12, 2.5e-12)
    return response.f3db() / 1e3, float(response.gain_db(10e3))


# RUNNING
def ngspice(deck: Path, root: Path = ROOT) -> str:
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True,
                          env={**os.environ, "ROOT": str(root)})
    return done.stdout + "\n" + done.stderr


def figures(log: str) -> dict[str, float]:
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            name, value = match.groups()
            assert name not in found, f"{name} printed twice"
            found[name] = float(value)
    return found


def codes_run(log: str) -> list[tuple[int, int]]:
    return [(int(match[1]), int(match[2])) for match in map(RUN.match, log.splitlines()) if match]


START = "set trim_bw_start = 11\nset trim_gain_start = 4\n"  # the ac bench's start, the typical corner's codes


def bench(tmp_path: Path, start: tuple[int, int] = (15, 3), root: Path = ROOT, **params) -> tuple[dict[str, float], str]:
    """benches/ac.sp on the stand-in, as signoff runs a deck: a header, the cell, then the deck without its title.

    The search starts from the middle codes unless start names others, because the hand cases below
    walk from there.
    """
    body = (root / "benches" / "ac.sp").read_text().split("\n", 1)[1]
    assert body.count(START) == 1
    body = body.replace(START, f"set trim_bw_start = {start[0]}\nset trim_gain_start = {start[1]}\n")
    overrides = "".join(f".param {name} = {value!r}\n" for name, value in params.items())
    text = f"* ac bench on the ideal stand-in\n.param vdd = 1.2\n.include $ROOT/tests/cases/{STAND_IN.name}\n{overrides}{body}"
    tmp_path.mkdir(parents=True, exist_ok=True)
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    log = ngspice(deck, root)
    return figures(log), log


def c_unit(product_khz: float, nominal_khz: float) -> float:
    """The unit that makes f3db(code) = product_khz / (26 + code)."""
    return C_UNIT * nominal_khz * 40 / product_khz


def r_gain(gain_at_middle: float, nominal_db: float) -> float:
    """RX that puts the 10 kHz gain at gain code 3 on gain_at_middle."""
    return 40e3 * 10 ** ((nominal_db - gain_at_middle) / 20)


def assert_failed(found: dict, log: str, words: str):
    assert words in log
    assert "ac: no figures, the trim search failed" in log
    for name in ROWS + CODES:
        assert name not in found


# STAND-IN
def spice_number(text: str) -> float:
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumk])?", text.lower())
    assert match, text
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def test_stand_in_holds_the_synthesis_values(design):
    params = dict(re.findall(r"(\w+) = (\S+)", "\n".join(line for line in STAND_IN.read_text().splitlines() if line.startswith(".param"))))
    ohms = design.ohms
    for name, key in (("r_unit", "R"), ("r_q", "R1"), ("r_notch", "R4"), ("r_feedback", "RF"), ("r_gain", "RX")):
        assert spice_number(params[name]) == pytest.approx(ohms[key])
    assert spice_number(params["c_unit"]) * 40 == pytest.approx(design.capacitance)
    assert design.capacitance == design.feedback_capacitance


# AGAINST THE TRANSFER FUNCTION
def test_figures_match_the_transfer_function(tmp_path, design):
    found, log = bench(tmp_path)
    assert (found["bw_code"], found["gain_code"]) == (14, 3), log
    assert "error" not in log.lower()  # signoff voids a run on any ngspice error
    response = network(design.ohms, 2.5e-12, 2.5e-12)
    low, high = response.attenuation([2e6, 3e6])
    assert found["f3db_khz"] == pytest.approx(response.f3db() / 1e3, rel=0.005)
    assert found["gain_db"] == pytest.approx(float(response.gain_db(10e3)), abs=0.05)
    assert found["att_2mhz_db"] == pytest.approx(float(low), abs=0.05)
    assert found["att_3mhz_db"] == pytest.approx(float(high), abs=0.05)
    assert found["peaking_db"] == pytest.approx(response.peaking(), abs=0.05)


# BANDWIDTH SEARCH
# Each case sets f3db(code) = product / (26 + code) in kHz. The hand calculation:
# 23958 gives 614.3, 599.0 and 584.3 kHz at codes 13 to 15, so 14;
# 16172 gives 622.0, 599.0 and 577.6 kHz at codes 0 to 2, so 1;
# 33542 gives 609.9, 599.0 and 588.5 kHz at codes 29 to 31, so 30;
# 23517 gives 603.0 and 587.9 kHz at codes 13 and 14, so 13;
# 23880 gives 612.3 and 597.0 kHz at codes 13 and 14, so 14.
@pytest.mark.parametrize("product, expected", [
    (23958, 14), (16172, 1), (33542, 30), (23517, 13), (23880, 14),
], ids=["middle", "near_low_end", "near_high_end", "lower_closer", "upper_closer"])
def test_bandwidth_lands_on_hand_code(tmp_path, nominal, product, expected):
    found, log = bench(tmp_path, c_unit=c_unit(product, nominal[0]))
    assert found["bw_code"] == expected, log
    assert found["f3db_khz"] == pytest.approx(product / (26 + expected), rel=0.002)
    assert found["bw_left_low"] == expected
    assert found["bw_left_high"] == 31 - expected
    assert found["bw_runs"] <= 6
    runs = codes_run(log)
    assert runs[0] == (15, 3)
    near = expected + 1 if found["f3db_khz"] > 600 else expected - 1
    assert {expected, near} <= {bw for bw, gain in runs}


# A start on the answer confirms only the neighbour on the target's side of each code, in 3 runs:
# 598.95 kHz at code 14 is below 600, so code 13, and 36.147 dB at gain code 3 is above 36, so code 2.
def test_start_on_the_answer_takes_three_runs(tmp_path, nominal):
    found, log = bench(tmp_path, start=(14, 3), c_unit=c_unit(23958, nominal[0]))
    assert (found["bw_code"], found["gain_code"]) == (14, 3), log
    assert codes_run(log) == [(14, 3), (13, 3), (14, 2)]
    assert (found["ac_runs"], found["bw_runs"], found["gain_runs"]) == (3, 2, 1)


# The figures come from the run at the chosen codes, which is not the last run here.
def test_figures_come_from_the_run_at_the_chosen_codes(tmp_path, nominal):
    found, log = bench(tmp_path, start=(14, 3), c_unit=c_unit(23958, nominal[0]), tail1=0.21)
    assert codes_run(log)[-1] == (14, 2)
    first = next(line for line in log.splitlines() if line.startswith("trim: run 1 at bw code 14 and gain code 3,"))
    assert first.endswith(f"{found['f3db_khz']:g} kHz and {found['gain_db']:g} dB")
    assert found["tail_min_v"] == pytest.approx(0.21, abs=1e-9)


# A search that returns codes it never ran prints no figure, so no figure is read from another run.
def test_no_logged_run_at_the_chosen_codes_fails(tmp_path, nominal):
    copy = tmp_path / "copy"
    for folder in ("benches", "tests/cases"):
        shutil.copytree(ROOT / folder, copy / folder)
    done = subprocess.run(["patch", "-p1", "--batch", "-i", str(ROOT / "tests" / "faults" / "trim_unlogged_code.patch")],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found, log = bench(tmp_path / "run", start=(14, 3), root=copy, c_unit=c_unit(23958, nominal[0]))
    assert_failed(found, log, "trim: no logged run at the chosen bw code 14 and gain code 4")
    assert codes_run(log) == [(14, 3), (13, 3), (14, 2)]


# From the ac bench's own start (11, 4), 647.5 kHz predicts code 14 and 36.90 dB at gain code 4
# predicts 3, so the search lands where it does from the middle, on the same run's figures, in
# 5 runs: (11, 4), (14, 4), (13, 4), (14, 3) and (14, 2).
def test_start_moves_the_runs_but_not_the_figures(tmp_path, nominal):
    middle, _ = bench(tmp_path / "middle", c_unit=c_unit(23958, nominal[0]))
    found, log = bench(tmp_path / "typical", start=(11, 4), c_unit=c_unit(23958, nominal[0]))
    assert codes_run(log)[:2] == [(11, 4), (14, 4)]
    for name in ROWS + ("bw_code", "gain_code"):
        assert found[name] == middle[name], name
    assert found["ac_runs"] == 5


@pytest.mark.parametrize("start", [(32, 3), (-1, 3), (15, 8), (14.5, 3)], ids=["bw_above", "bw_below", "gain_above", "half_code"])
def test_start_off_the_range_fails(tmp_path, nominal, start):
    found, log = bench(tmp_path, start=start, c_unit=c_unit(23958, nominal[0]))
    assert_failed(found, log, "trim: the start codes")
    assert found["ac_runs"] == 0


# 35400 = 600 kHz times 59 puts the answer at code 33, and 13800 (times 23) at code -3.
@pytest.mark.parametrize("product", [35400, 13800], ids=["beyond_high_end", "beyond_low_end"])
def test_bandwidth_beyond_the_range_fails(tmp_path, nominal, product):
    found, log = bench(tmp_path, c_unit=c_unit(product, nominal[0]))
    assert_failed(found, log, "bandwidth search failed, the closest code")
    assert found["bw_runs"] <= 6


# With a slope of 0.3, f3db = product / (26 + 0.3 code) moves 3.3 times slower than predicted, so
# the search walks one code per run from code 12 or 13. An answer at code 10 takes exactly 6 runs
# (15, 13, 12, 11, 10, 9), one at code 8 would need an eighth.
def test_bandwidth_settles_in_six_runs(tmp_path, nominal):
    found, log = bench(tmp_path, c_unit=c_unit(600 * 29, nominal[0]), bw_slope=0.3)
    assert found["bw_code"] == 10, log
    assert found["bw_runs"] == 6


def test_bandwidth_fails_past_six_runs(tmp_path, nominal):
    found, log = bench(tmp_path, c_unit=c_unit(600 * 28.4, nominal[0]), bw_slope=0.3)
    assert_failed(found, log, "bandwidth search failed, no settled code in 6 ac runs")
    assert found["bw_runs"] == 6
    assert found["ac_runs"] == 6


# GAIN SEARCH
# Gain at code 3 and the step per code, in dB. In the hand calculation 36.147 leaves 3 (35.397 and 36.897 at
# codes 2 and 4); 33.75 reaches 36.0 at code 6; 37.5 reaches 36.0 at code 1; 36.2 keeps 3
# (0.20 against 0.55 dB at code 2); 36.5 moves to 2 (0.25 against 0.50 dB at code 3).
@pytest.mark.parametrize("middle, expected", [
    (None, 3), (33.75, 6), (37.5, 1), (36.2, 3), (36.5, 2),
], ids=["middle", "near_high_end", "near_low_end", "upper_closer", "lower_closer"])
def test_gain_lands_on_hand_code(tmp_path, nominal, middle, expected):
    params = {} if middle is None else {"r_gain": r_gain(middle, nominal[1])}
    found, log = bench(tmp_path, **params)
    assert found["gain_code"] == expected, log
    assert found["gain_db"] == pytest.approx((middle or nominal[1]) + 0.75 * (expected - 3), abs=0.01)
    assert found["gain_left_low"] == expected
    assert found["gain_left_high"] == 7 - expected
    assert found["bw_code"] == 14
    assert found["gain_runs"] <= 4
    runs = codes_run(log)
    near = expected + 1 if found["gain_db"] < 36 else expected - 1
    assert {expected, near} <= {gain for bw, gain in runs if bw == 14}


# 32.5 dB at code 3 leaves 35.5 dB at code 7, and 39.5 dB leaves 37.25 dB at code 0.
@pytest.mark.parametrize("middle", [32.5, 39.5], ids=["beyond_high_end", "beyond_low_end"])
def test_gain_beyond_the_range_fails(tmp_path, nominal, middle):
    found, log = bench(tmp_path, r_gain=r_gain(middle, nominal[1]))
    assert_failed(found, log, "gain search failed, the closest code")
    assert found["gain_runs"] <= 4


# A true step of 0.15 dB from 35.55 dB puts 36.0 dB at code 6, reached in exactly 4 runs
# (4, 5, 6, 7), where 7 is the neighbour on the target's side of 36.00 dB. A step of 0.1 dB
# from 35.42 dB at gain code 0 puts 36.02 dB at code 6, and the prediction stays at 1, so the
# walk from a start at code 0 would need a fifth and sixth run (1 to 6).
def test_gain_settles_in_four_runs(tmp_path, nominal):
    found, log = bench(tmp_path, r_gain=r_gain(35.55, nominal[1]), gain_step=0.15)
    assert found["gain_code"] == 6, log
    assert found["gain_runs"] == 4


def test_gain_fails_past_four_runs(tmp_path, nominal):
    found, log = bench(tmp_path, start=(15, 0), r_gain=r_gain(35.72, nominal[1]), gain_step=0.1)
    assert_failed(found, log, "gain search failed, no settled code in 4 ac runs")
    assert found["gain_runs"] == 4


# MISSING OR GARBLED MEASURES
def test_no_three_db_point_in_the_sweep_fails(tmp_path):
    found, log = bench(tmp_path, c_unit=1e-15)
    assert_failed(found, log, "could not be measured")
    assert found["ac_runs"] == 1


@pytest.mark.parametrize("case", ["ideal_trim_unnamed.sp", "ideal_trim_dead.sp", "ideal_trim_shorted.sp"])
def test_unmeasurable_output_fails(case):
    log = ngspice(CASES / case)
    found = figures(log)
    assert "could not be measured" in log
    assert found == {"ac_runs": 1}


# OPERATING POINT
def test_supply_current_against_hand_value(tmp_path):
    found, log = bench(tmp_path)
    assert found["idd_ua"] == pytest.approx(60.0, abs=0.01)  # three op-amps of 20 uA each
    assert found["output_cm_v"] == pytest.approx(0.70, abs=1e-6)


@pytest.mark.parametrize("lowest", [1, 2, 3])
def test_lowest_tail(tmp_path, lowest):
    tails = {f"tail{k}": 0.25 + 0.05 * k for k in (1, 2, 3)}
    tails[f"tail{lowest}"] = 0.2
    found, log = bench(tmp_path, **tails)
    assert found["tail_min_v"] == pytest.approx(0.2, abs=1e-9)


# The plain stand-in has its lowest summing nodes at op-amp 2 (0.771 V). A 50 uA sink on one node
# of another op-amp pulls that node well below it.
@pytest.mark.parametrize("lifted", [1, 2, 3])
def test_lowest_summing_node(tmp_path, lifted):
    plain, _ = bench(tmp_path)
    found, log = bench(tmp_path, **{f"lift{lifted}": 50e-6})
    assert plain["summing_min_v"] == pytest.approx(0.771, abs=0.001)
    assert found["summing_min_v"] < plain["summing_min_v"] - 0.05


@pytest.mark.parametrize("offsets, expected", [((20e-3, 0, -5e-3), 20.0), ((5e-3, 0, -30e-3), 30.0), ((0, -12e-3, 0), 12.0)])
def test_worst_output_common_mode(tmp_path, offsets, expected):
    found, log = bench(tmp_path, **{f"cm_offset{k}": value for k, value in zip((1, 2, 3), offsets)})
    assert found["output_cm_worst_mv"] == pytest.approx(expected, abs=1e-3)
    assert found["output_cm_v"] == pytest.approx(0.70 + offsets[2], abs=1e-6)
