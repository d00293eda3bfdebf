import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from konbrik.filters.elliptic import Response, scaled, thesis
from konbrik.filters.synthesis import network, synthesize, unit_length, unit_resistance

UNITS = Path(__file__).resolve().parent / "cases" / "rppd_units.sp"

PLAN = {"R": 115.7e3, "R1": 210e3, "R4": 9.2e3, "RF": 189e3, "RX": 39.8e3}


@pytest.fixture(scope="module")
def design():
    return synthesize()


# IDEAL VALUES
def test_ideal_values_by_hand(design):
    c = 2.5e-12
    omega0 = 0.856 * math.sqrt(1.11e6**2 + 3.88e6**2)
    q = 1.818
    ratio = (1.26e7 / omega0) ** 2  # (ωz/ω0)², 22.5 dB
    r = 1 / (omega0 * c)
    rf = 1 / (0.856 * 2.47e6 * c)
    by_hand = {
        "R": r,
        "R1": q * r,
        "R4": r / (ratio - 1 + 1 / q**2),
        "RF": rf,
        "RX": rf * ratio / 10 ** (36 / 20),
    }
    for name, value in PLAN.items():
        assert by_hand[name] == pytest.approx(value, rel=0.01), name
        assert design.ideal[name] == pytest.approx(value, rel=0.01), name


def test_network_rebuilds_the_target(design):
    response = network(design.ideal, 2.5e-12, 2.5e-12)
    target = scaled()
    for built, wanted in zip(sorted(response.poles, key=lambda p: p.imag), sorted(target.poles, key=lambda p: p.imag)):
        assert built == pytest.approx(wanted, rel=1e-9)
    assert response.notch() == pytest.approx(target.notch(), rel=1e-9)
    assert response.gain == pytest.approx(10 ** (36 / 20), rel=1e-9)


# ROUNDED VALUES
def test_every_resistor_is_whole_units(design):
    assert design.unit_ohms == 1000.0
    assert design.unit_length == pytest.approx((1000 - 2 * 35 / 0.5) * 0.512 / 260, abs=1e-9)
    for name, count in design.units.items():
        assert isinstance(count, int) and count >= 1
        assert abs(design.ideal[name] / design.unit_ohms - count) <= 0.5, name
        assert design.ohms[name] == count * design.unit_ohms


def test_rounded_response_holds(design):
    assert design.f3db == pytest.approx(600e3, rel=0.02)
    assert design.gain_db == pytest.approx(36.0, abs=0.3)
    assert design.attenuation_3mhz > 38
    assert design.attenuation_2mhz > 30
    assert design.peaking < 1.0


def test_rounded_response_from_rounded_values(design):
    omega0 = 1 / (design.ohms["R"] * 2.5e-12)
    q = design.ohms["R1"] / design.ohms["R"]
    ratio = 1 + design.ohms["R"] / design.ohms["R4"] - 1 / q**2
    assert design.response.notch() == pytest.approx(omega0 * math.sqrt(ratio) / (2 * math.pi), rel=1e-9)
    assert design.response.gain == pytest.approx(design.ohms["RF"] / design.ohms["RX"] * ratio, rel=1e-9)


def test_separate_feedback_capacitance_moves_only_rf(design):
    other = synthesize(feedback_capacitance=5e-12)
    assert other.ideal["RF"] == pytest.approx(design.ideal["RF"] / 2, rel=1e-9)
    assert other.ideal["R"] == design.ideal["R"]
    assert other.ideal["RX"] == pytest.approx(design.ideal["RX"] / 2, rel=1e-9)


# PRE-DISTORTION
def test_low_bandwidth_shrinks_c(design):
    low = synthesize(bandwidth_shift=0.9)
    high = synthesize(bandwidth_shift=1.1)
    assert low.capacitance == pytest.approx(0.9 * 2.5e-12)
    assert low.feedback_capacitance == pytest.approx(0.9 * 2.5e-12)
    assert high.capacitance == pytest.approx(1.1 * 2.5e-12)
    assert low.f3db == pytest.approx(design.f3db / 0.9, rel=1e-6)
    assert high.f3db == pytest.approx(design.f3db / 1.1, rel=1e-6)
    assert low.units == design.units == high.units


def test_high_q_shortens_r1(design):
    raised = synthesize(q_shift=1.1)
    lowered = synthesize(q_shift=0.9)
    assert raised.ideal["R1"] == pytest.approx(design.ideal["R1"] / 1.1, rel=1e-9)
    assert lowered.ideal["R1"] == pytest.approx(design.ideal["R1"] / 0.9, rel=1e-9)
    assert raised.units["R1"] < design.units["R1"] < lowered.units["R1"]
    assert raised.peaking < design.peaking < lowered.peaking


# REFUSALS
@pytest.mark.parametrize(
    "arguments, name",
    [
        ({"capacitance": -2.5e-12}, "capacitance"),
        ({"capacitance": 0.0}, "capacitance"),
        ({"feedback_capacitance": 0.0}, "feedback_capacitance"),
        ({"unit_ohms": 0.0}, "unit_ohms"),
        ({"unit_ohms": 393.0}, "unit_ohms"),
        ({"gain_db": 0.0}, "gain_db"),
        ({"gain_db": 22.4}, "gain_db"),
        ({"gain_db": float("nan")}, "gain_db"),
        ({"gain_db": 80.0}, "RX"),
        ({"bandwidth_shift": 0.49}, "bandwidth_shift"),
        ({"bandwidth_shift": 2.01}, "bandwidth_shift"),
        ({"q_shift": 0.49}, "q_shift"),
        ({"q_shift": 2.01}, "q_shift"),
        ({"target": "scaled"}, "target"),
        ({"target": Response(thesis().zeros, thesis().poles[:2])}, "target"),
        ({"target": Response((), thesis().poles)}, "target"),
    ],
)
def test_bad_input_refused(arguments, name):
    with pytest.raises(ValueError, match=name):
        synthesize(**arguments)


@pytest.mark.parametrize(
    "arguments",
    [{"unit_ohms": 395.0}, {"gain_db": 22.6}, {"bandwidth_shift": 0.5}, {"bandwidth_shift": 2.0}, {"q_shift": 0.5}, {"q_shift": 2.0}],
)
def test_limits_accepted(arguments):
    assert synthesize(**arguments).f3db > 0


def test_shortest_unit_is_the_kit_minimum():
    assert unit_length(393.0) < 0.5 < unit_length(395.0)


# KIT DEVICES
def kit_ohms(folder: Path) -> dict[str, float]:
    """Ohms of the 10 um and 0.7 um units of tests/cases/rppd_units.sp, from an ngspice operating point."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    control = (f"* rppd units\n.control\nset num_threads=1\nsetcs sourcepath = ( $sourcepath {kit / 'models'} )\n"
               f"osdi {kit / 'osdi' / 'r3_cmc.osdi'}\nsource {UNITS}\nop\n"
               "let long_ohms = -0.1 / i(v10)\nlet short_ohms = -0.1 / i(v07)\nprint long_ohms short_ohms\n.endc\n")
    (folder / "run.sp").write_text(control)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-500:]
    found = dict(re.findall(r"^(long_ohms|short_ohms) = (\S+)$", done.stdout, re.M))
    assert set(found) == {"long_ohms", "short_ohms"}, done.stdout[-500:]
    return {name: float(value) for name, value in found.items()}


def test_unit_resistance_matches_kit_devices(tmp_path):
    found = kit_ohms(tmp_path)
    assert unit_resistance(10.0) == pytest.approx(found["long_ohms"], rel=0.002)
    assert unit_resistance(0.7) == pytest.approx(found["short_ohms"], rel=0.002)


def test_unit_length_inverts_unit_resistance():
    for ohms in (400.0, 1000.0, 5218.0):
        assert unit_resistance(unit_length(ohms)) == pytest.approx(ohms, rel=1e-12)
