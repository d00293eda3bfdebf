import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "startup_rc.sp"
CONTROL = ROOT / "benches" / "startup.ctl"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
NEVER = 1e9
DEFAULTS = {"event": "2u", "tau_a": "1u", "tau_b": "0.5u", "tau_ref": "0.4u", "final_a": "0.7", "final_b": "0.7",
            "final_ref": "1.0", "bump": "0", "bump_at": "8u", "bump_width": "0.5u"}


def measure(tmp_path, drop: str | None = None, instead: str = "", **changes) -> tuple[dict, str]:
    """Run the RC deck with some parameters changed, or with one control line dropped or replaced."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = DECK.read_text()
    values = DEFAULTS | changes
    line = ".param " + " ".join(f"{key}={value}" for key, value in values.items())
    first = [item for item in text.splitlines() if item.startswith(".param event=")]
    assert len(first) == 1
    text = text.replace(first[0], line)
    assert text.count("../../benches/startup.ctl") == 1
    text = text.replace("../../benches/startup.ctl", str(CONTROL))
    if drop:
        assert text.count(drop) == 1, drop
        text = text.replace(drop, instead)
    (tmp_path / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}, output


# HAND CALCULATION
def test_rc_settling_matches_the_closed_form(tmp_path):
    figures, output = measure(tmp_path)
    assert "Error" not in output
    # 0.7 (1 - exp(-t/tau)) enters 0.70 V +-10 mV at tau ln(70)
    assert figures["startup_en_us"] == pytest.approx(1.0 * math.log(70), rel=0.002)
    assert figures["idd_off_ua"] == pytest.approx(0.25, rel=1e-3)


def test_a_slow_reference_sets_the_time(tmp_path):
    figures, _ = measure(tmp_path, tau_ref="3u", tau_a="0.2u", tau_b="0.2u")
    assert figures["startup_en_us"] == pytest.approx(3.0 * math.log(10), rel=0.002)


@pytest.mark.parametrize("slow, fast", [("tau_a", "tau_b"), ("tau_b", "tau_a")])
def test_the_slowest_output_sets_the_time_in_either_order(tmp_path, slow, fast):
    figures, _ = measure(tmp_path, **{slow: "1.5u", fast: "0.3u"})
    assert figures["startup_en_us"] == pytest.approx(1.5 * math.log(70), rel=0.002)


# LIMITS OF THE BAND
@pytest.mark.parametrize("final, settles", [("0.7099", True), ("0.7101", False), ("0.6901", True), ("0.6899", False)])
def test_output_just_inside_and_just_past_10_mv(tmp_path, final, settles):
    figures, _ = measure(tmp_path, final_a=final)
    assert (figures["startup_en_us"] < 10) == settles
    if not settles:
        assert figures["startup_en_us"] == NEVER


@pytest.mark.parametrize("final, settles", [("0.901", True), ("0.899", False), ("1.099", True), ("1.101", False)])
def test_reference_just_inside_and_just_past_10_percent(tmp_path, final, settles):
    figures, _ = measure(tmp_path, final_ref=final)
    assert (figures["startup_en_us"] < 10) == settles
    if not settles:
        assert figures["startup_en_us"] == NEVER


def test_a_signal_that_leaves_the_band_again_counts_from_its_last_entry(tmp_path):
    figures, _ = measure(tmp_path, bump="0.02")
    # b rises towards 0.72 for 0.5 us from 8 us, reaching 0.72 - 0.02/e, and decays back with tau_b = 0.5 us
    peak = 0.02 * (1 - math.exp(-1))
    expected = 8.5 + 0.5 * math.log(peak / 0.01) - 2.0
    assert figures["startup_en_us"] == pytest.approx(expected, rel=0.002)


def test_a_signal_that_ends_outside_the_band_never_settles(tmp_path):
    figures, _ = measure(tmp_path, bump="0.02", bump_width="100u")
    assert figures["startup_en_us"] == NEVER


# MISSING INPUTS
@pytest.mark.parametrize("line", ["let cm2 = v(cmb)", "let startup_event = event", "let startup_ref = v(ref)",
                                  "let startup_ref_op = $startup_ref_value", "set startup_outputs = ( cm1 cm2 )"])
def test_a_missing_vector_fails(tmp_path, line):
    figures, output = measure(tmp_path, drop=line)
    assert "Error" in output
    assert figures["startup_en_us"] == NEVER


def test_a_dead_or_garbled_reference_fails(tmp_path):
    figures, _ = measure(tmp_path, final_ref="0")
    assert figures["startup_en_us"] == NEVER
    figures, output = measure(tmp_path, drop="let startup_ref_op = $startup_ref_value", instead="let startup_ref_op = 0")
    assert "Error" in output
    assert figures["startup_en_us"] == NEVER


def test_a_missing_supply_current_fails(tmp_path):
    figures, output = measure(tmp_path, drop="let startup_idd = v(si) * 1u")
    assert "Error" in output
    assert figures["idd_off_ua"] == NEVER
