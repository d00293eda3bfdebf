import math
import re
from pathlib import Path

import numpy as np
import pytest

from test_trim import figures, ngspice

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests" / "cases" / "ideal_tanh.spice"
BENCH = ROOT / "benches" / "tran.sp"
RUN = re.compile(r"^tran: run \d+ at (\S+) mVpp in, (\S+) mVpp out, (\S+) dB compression$")
SWINGS = [f"opamp{k}_{name}" for k in (1, 2, 3) for name in ("peak_mv", "high_v", "low_v")]

GAIN = 10 ** (36 / 20)  # the stand-in at gain code 3
POLE = 600e3  # the stand-in at bandwidth code 14
SMALL = 4e-3  # small-signal run, differential Vpp
ONE_DB = 10 ** (-1 / 20)


# HAND VALUES
def fundamental_ratio(x: float) -> float:
    """Fundamental of tanh(x sin t) over x, from (2 / pi) times the integral of tanh(x sin t) sin t on 0 to pi."""
    t = (np.arange(4096) + 0.5) * np.pi / 4096
    return float(2 * np.mean(np.tanh(x * np.sin(t)) * np.sin(t))) / x


def hand(volts: float) -> dict[str, float]:
    """1 dB point of the stand-in whose tanh stage saturates at volts, against its own small-signal run."""
    reference = fundamental_ratio(SMALL / 2 / volts)
    low, high = 1e-3, 10.0
    for _ in range(80):
        middle = (low + high) / 2
        if fundamental_ratio(middle) / reference > ONE_DB:
            low = middle
        else:
            high = middle
    gain = GAIN / math.hypot(1, 100e3 / POLE) * reference
    p1db_in = 2 * volts * low * 1e3
    return {"p1db_in_mvpp": p1db_in, "p1db_out_mvpp": p1db_in * gain * ONE_DB, "tran_gain_db": 20 * math.log10(gain),
            "opamp1_peak_mv": volts * math.tanh(low) * 1e3}


def test_hand_value_against_series():
    # tanh(u) = u - u^3 / 3 + 2 u^5 / 15 - 17 u^7 / 315, and sin^3, sin^5 and sin^7 carry 3/4, 5/8
    # and 35/64 of their fundamental
    for x in (0.05, 0.2):
        assert fundamental_ratio(x) == pytest.approx(1 - x ** 2 / 4 + x ** 4 / 12 - 17 * x ** 6 / 576, abs=1e-7)


# RUNNING
def runs(log: str) -> list[tuple[float, float, float]]:
    return [tuple(map(float, match.groups())) for match in map(RUN.match, log.splitlines()) if match]


def bench(tmp_path: Path, cell: str | None = None, settings: dict | None = None, **params) -> tuple[dict[str, float], str]:
    """benches/tran.sp on the tanh stand-in, as signoff runs a deck: a header, the cell, then the deck without its title."""
    body = BENCH.read_text().split("\n", 1)[1]
    lines = "".join(f"set {name} = {value}\n" for name, value in (settings or {}).items())
    body = body.replace(".control\n", ".control\n" + lines, 1)
    overrides = "".join(f".param {name} = {value!r}\n" for name, value in params.items())
    (tmp_path / "cell.spice").write_text(cell if cell is not None else STAND_IN.read_text())
    deck = tmp_path / "run.sp"
    deck.write_text(f"* tran bench on the tanh stand-in\n.param vdd = 1.2\n.include cell.spice\n{overrides}{body}")
    log = ngspice(deck)
    return figures(log), log


def assert_failed(found: dict, log: str, words: str):
    assert f"tran: no p1db figure, {words}" in log
    for name in ["p1db_out_mvpp", "p1db_in_mvpp", "tran_gain_db"] + SWINGS:
        assert name not in found


# AGAINST THE HAND VALUE
# With 28 mV the first large run (2000 mVpp of linear output) stays below 1 dB and the search climbs.
# With 20 mV it lands past 1 dB and the search comes down from there.
@pytest.mark.parametrize("volts, first_compressed", [(28e-3, False), (20e-3, True)], ids=["climbing", "descending"])
def test_tanh_one_db_point(tmp_path, volts, first_compressed):
    found, log = bench(tmp_path, tanh_volts=volts)
    expected = hand(volts)
    assert "error" not in log.lower()  # signoff voids a run on any ngspice error
    assert found["tran_gain_db"] == pytest.approx(expected["tran_gain_db"], abs=0.005), log
    for name in ("p1db_in_mvpp", "p1db_out_mvpp", "opamp1_peak_mv"):
        assert found[name] == pytest.approx(expected[name], rel=0.003), name
    assert found["tran_runs"] <= 6
    done = runs(log)
    assert len(done) == found["tran_runs"]
    assert done[0][2] == 0
    assert (done[1][2] > 1) == first_compressed
    comps = [comp for _, _, comp in done[1:]]
    assert min(comps) < 1 < max(comps)


def test_swings_of_the_stand_in(tmp_path):
    found, log = bench(tmp_path)
    tanh_peak = found["opamp1_peak_mv"]
    assert found["opamp2_peak_mv"] == pytest.approx(tanh_peak * GAIN, rel=1e-3)
    for k in (1, 2):
        half = found[f"opamp{k}_peak_mv"] / 2e3
        assert found[f"opamp{k}_high_v"] == pytest.approx(0.7 + half, abs=1e-4)
        assert found[f"opamp{k}_low_v"] == pytest.approx(0.7 - half, abs=1e-4)
    assert found["opamp3_peak_mv"] < found["opamp2_peak_mv"]
    assert found["opamp3_high_v"] > 0.7 > found["opamp3_low_v"]


@pytest.mark.parametrize("first", [1600, 3000])
def test_first_amplitude_does_not_move_the_figure(tmp_path, first):
    plain, _ = bench(tmp_path)
    moved, log = bench(tmp_path, settings={"tran_first_mvpp": first})
    assert moved["p1db_out_mvpp"] == pytest.approx(plain["p1db_out_mvpp"], rel=0.003), log


# RANGE
# The linear output at the 1 dB point is 2 volts x1 times the small-signal gain, with x1 = 0.7127
# and 35.87 dB. 50.5 mV puts it at 4477 mVpp, inside the range of 4800, and 58 mV at 5141, past it.
# The search starts at 4000 mVpp here, so that the run count plays no part.
def test_one_db_just_inside_the_range(tmp_path):
    found, log = bench(tmp_path, settings={"tran_first_mvpp": 4000}, tanh_volts=50.5e-3)
    assert found["p1db_in_mvpp"] == pytest.approx(hand(50.5e-3)["p1db_in_mvpp"], rel=0.003), log
    assert found["tran_runs"] <= 6


@pytest.mark.parametrize("volts", [58e-3, 10.0], ids=["just_past", "far_past"])
def test_no_compression_in_range_gives_no_figure(tmp_path, volts):
    found, log = bench(tmp_path, settings={"tran_first_mvpp": 4000}, tanh_volts=volts)
    assert_failed(found, log, "compression stays below 1 dB up to 4800 mVpp of linear output")
    assert found["tran_runs"] <= 6
    assert max(comp for _, _, comp in runs(log)) < 1


def test_no_compression_from_the_usual_start(tmp_path):
    found, log = bench(tmp_path, tanh_volts=10.0)
    assert_failed(found, log, "compression stays below 1 dB up to 4800 mVpp of linear output")
    assert found["tran_runs"] == 6


# RUN LIMIT
# With the range opened, a 1 dB point well above the first amplitude is climbed in steps of at most
# 1.25 (2000, 2500, 3125 and 3906 mVpp of linear output), then on the fitted square law. At 50 mV
# the point (71.4 mVpp in) is closed by the sixth run. At 55 mV (78.5 mVpp in) the sixth run stops
# short at 0.999 dB, and a seventh is never made.
def test_one_db_found_at_the_sixth_run(tmp_path):
    found, log = bench(tmp_path, settings={"tran_max_mvpp": 1e6}, tanh_volts=50e-3)
    assert found["tran_runs"] == 6, log
    assert found["p1db_in_mvpp"] == pytest.approx(hand(50e-3)["p1db_in_mvpp"], rel=0.003)


def test_one_db_past_the_sixth_run_fails(tmp_path):
    found, log = bench(tmp_path, settings={"tran_max_mvpp": 1e6}, tanh_volts=55e-3)
    assert_failed(found, log, "compression stays below 1 dB in 6 transient runs")
    assert found["tran_runs"] == 6
    assert len(runs(log)) == 6


# MISSING OR GARBLED OUTPUT
def test_output_dead_in_the_transient_fails(tmp_path):
    found, log = bench(tmp_path, dead=1)
    assert_failed(found, log, "run 1 at 4 mVpp in could not be measured")
    assert found["tran_runs"] == 1


def test_missing_op_amp_node_fails(tmp_path):
    cell = STAND_IN.read_text().replace("o1p", "q1p")
    found, log = bench(tmp_path, cell=cell)
    assert_failed(found, log, "run 1 at 4 mVpp in could not be measured")


def test_no_output_fails_at_the_trim(tmp_path):
    cell = STAND_IN.read_text().replace("Eoutp outp vcm t4 VSS 0.5", "Routp outp vcm 1k")
    cell = cell.replace("Eoutn outn vcm t4 VSS -0.5", "Routn outn vcm 1k")
    found, log = bench(tmp_path, cell=cell)
    assert_failed(found, log, "the trim search failed")
    assert found["tran_runs"] == 0
