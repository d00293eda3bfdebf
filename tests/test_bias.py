import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from konbrik.blocks import Bias
from konbrik.blocks.bias import UNIT_OHMS, thermal_voltage
from konbrik.cell import RuleError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bias_startup.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def rejects(factory, field, words):
    with pytest.raises(RuleError) as raised:
        factory()
    assert raised.value.field == field
    assert words in str(raised.value)


# VALIDATION
def test_current_range():
    Bias(current=0.5e-6)
    Bias(current=10e-6)
    rejects(lambda: Bias(current=0.49e-6), "current", "from 0.5 to 10 uA")
    rejects(lambda: Bias(current=10.1e-6), "current", "from 0.5 to 10 uA")


def test_ratio_range():
    Bias(ratio=2)
    rejects(lambda: Bias(ratio=1), "ratio", "from 2 to 32")
    rejects(lambda: Bias(ratio=33), "ratio", "from 2 to 32")
    rejects(lambda: Bias(ratio=8.0), "ratio", "whole number")


def test_slope_range():
    rejects(lambda: Bias(slope=0.99), "slope", "from 1.0 to 2.0")
    rejects(lambda: Bias(slope=2.01), "slope", "from 1.0 to 2.0")


def test_resistor_unit_limits():
    Bias(unit_w=0.5, unit_l=0.5, current=10e-6)
    rejects(lambda: Bias(unit_w=0.49), "unit_w", "Rppd.a")
    rejects(lambda: Bias(unit_l=0.49), "unit_l", "minL")
    rejects(lambda: Bias(unit_l=10.005), "unit_l", "10 nm")


def test_too_many_resistor_units():
    Bias(current=0.5e-6, ratio=8)
    rejects(lambda: Bias(current=0.5e-6, ratio=32), "current", "at most 40 rppd units")


def test_device_sizes_just_past_the_kit_limits():
    Bias(nmos_w=0.15, pmos_l=0.13)
    rejects(lambda: Bias(nmos_w=0.14), "nmos_w", "Wmin")
    rejects(lambda: Bias(pmos_w=10.01), "pmos_w", "Wmin")
    rejects(lambda: Bias(nmos_l=0.12), "nmos_l", "Lmin")
    rejects(lambda: Bias(pmos_l=2.005), "pmos_l", "10 nm")


def test_finger_count_range():
    Bias(nmos_fingers=16)
    rejects(lambda: Bias(nmos_fingers=0), "nmos_fingers", "from 1 to 16")
    rejects(lambda: Bias(nmos_fingers=17), "nmos_fingers", "from 1 to 16")


# NETLIST
def test_ports_in_order():
    spice = Bias().spice()
    assert ".subckt bias VDD VSS en ibp1 ibp2 ibp3\n" in spice


def test_netlist_holds_kit_devices_only():
    bias = Bias()
    lines = bias.netlist() + bias.mirror().netlist()
    models = {[word for word in line.split() if "=" not in word][-1] for line in lines}
    assert models == {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", bias.mirror().name}
    assert all(line.startswith("X") for line in lines)
    resistors = [line for line in lines if " rppd " in line]
    assert len(resistors) == bias.units
    assert all(line.split()[3] == "VSS" and "b=0" in line for line in resistors)


def test_output_copies_share_the_core_mirror():
    bias = Bias()
    assert bias.mirror().ratios == (1, 1, 1, 1, 1)
    instance = [line for line in bias.netlist() if line.startswith("XMIRROR")][0]
    assert instance.split()[1:6] == ["pb", "nb", "ibp1", "ibp2", "ibp3"]
    rejects(lambda: Bias(pmos_w=4.01), "pmos_w", "20 nm")


# SIMULATION
def test_tt_reference_against_the_weak_inversion_formula(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    cell = Bias()
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "bias.spice").write_text(cell.spice())
    deck = DECK.read_text()
    assert deck.count("foreach n 1 2 3 4 5\n") == 1
    (tmp_path / "deck.sp").write_text(deck.replace("foreach n 1 2 3 4 5\n", "foreach n 1\n"))

    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    for name in ("iref_tt", "runit_tt", "startup_c_tt", "startup_d_tt", "ioff_tt", "isupply_tt"):
        assert name in figures, f"{name} missing from the ngspice output\n{done.stdout[-2000:]}{done.stderr[-2000:]}"

    assert figures["runit_tt"] == pytest.approx(UNIT_OHMS, rel=0.02)
    resistance = cell.units * figures["runit_tt"]
    by_hand = cell.slope * thermal_voltage() * math.log(cell.ratio) / resistance  # 2.34 uA at 6 units
    assert figures["iref_tt"] == pytest.approx(by_hand, rel=0.25)
    assert 0 < figures["startup_c_tt"] < 10e-6
    assert 0 < figures["startup_d_tt"] < 10e-6
    assert figures["ioff_tt"] < 10e-9


BIAS_FIELDS = ("current", "ratio", "slope", "unit_w", "unit_l", "nmos_w", "nmos_l", "nmos_fingers", "pmos_w", "pmos_l")


def test_each_field_rejects_bool_text_and_nan_on_its_own_name():
    for field in BIAS_FIELDS:
        for value in (True, "4", None, float("nan")):
            with pytest.raises(RuleError) as raised:
                Bias(**{field: value})
            assert raised.value.field == field, (field, value)


def test_upper_limits_of_the_resistor_unit():
    Bias(unit_w=1.0, unit_l=20.0, current=2.5e-6)
    rejects(lambda: Bias(unit_w=10.01), "unit_w", "to 10 um")
    rejects(lambda: Bias(unit_l=50.01), "unit_l", "to 50 um")
