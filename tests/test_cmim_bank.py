import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import rejects
from konbrik import tech
from konbrik.geometry import labels
from konbrik.primitives import CmimBank
from konbrik.primitives.cmim_bank import WEIGHTS

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cmim_bank.sp"
STAND_IN = ROOT / "tests" / "cases" / "ideal_bank.spice"


# VALIDATION
# A unit of 1.14 um meets MIM.a but not MIM.f, because 1.14 squared is 1.2996 um2.
def test_unit_just_past_its_limits():
    CmimBank(unit=1.15, fixed=4)
    CmimBank(unit=20.0, fixed=0)
    rejects(lambda: CmimBank(unit=1.14), "unit", "MIM.f")
    rejects(lambda: CmimBank(unit=20.01), "unit", "20 um")
    rejects(lambda: CmimBank(unit=6.405), "unit", "10 nm")
    rejects(lambda: CmimBank(unit="6.4"), "unit", "a length")
    rejects(lambda: CmimBank(unit=True), "unit", "a length")


def test_fixed_part_must_pair_about_the_centre():
    CmimBank(fixed=0)
    CmimBank(fixed=128)
    rejects(lambda: CmimBank(fixed=25), "fixed", "even")
    rejects(lambda: CmimBank(fixed=-2), "fixed", "even")
    rejects(lambda: CmimBank(fixed=130), "fixed", "0 to 128")
    rejects(lambda: CmimBank(fixed=False), "fixed", "even")
    rejects(lambda: CmimBank(fixed=26.0), "fixed", "even")


def test_switch_sizes_just_past_their_limits():
    CmimBank(switch=0.15, tie=0.15, length=0.13)
    CmimBank(switch=0.62, tie=10.0, length=1.0)
    rejects(lambda: CmimBank(switch=0.63), "switch", "10 um")
    rejects(lambda: CmimBank(switch=0.605), "switch", "10 nm")
    rejects(lambda: CmimBank(switch=0.14), "switch", "Wmin")
    rejects(lambda: CmimBank(switch=True), "switch", "Wmin")
    rejects(lambda: CmimBank(tie=0.14), "tie", "Wmin")
    rejects(lambda: CmimBank(tie=10.01), "tie", "10 um")
    rejects(lambda: CmimBank(tie="0.5"), "tie", "0.15")
    rejects(lambda: CmimBank(length=0.12), "length", "Lmin")
    rejects(lambda: CmimBank(length=1.01), "length", "1 um")
    rejects(lambda: CmimBank(length="0.13"), "length", "Lmin")


# The kit's deck holds the MIM area of the whole layout to MIM.gR, so one bank must stay within it.
def test_largest_bank_stays_within_the_chip_mim_area():
    largest = CmimBank(unit=20.0, fixed=128, border=2)
    assert largest.grid() == (13, 13)
    assert largest.mim_area == pytest.approx(17 * 17 * 400.0)
    assert largest.mim_area <= tech.RULES["MIM.gR"]
    assert CmimBank(unit=6.4, fixed=26).mim_area == pytest.approx(99 * 6.4 ** 2)


def test_border_just_past_its_limits():
    CmimBank(border=2)
    rejects(lambda: CmimBank(border=0), "border", "1 or 2")
    rejects(lambda: CmimBank(border=3), "border", "1 or 2")
    rejects(lambda: CmimBank(border=True), "border", "1 or 2")


# A bank without fixed units has no F group, and its S label stands on a stub of the F bus.
def test_bank_without_fixed_units_builds(kit, layout):
    bank = CmimBank(unit=2.0, fixed=0)
    top = bank.layout(layout, kit)
    assert not any(" O S cap_cmim" in line for line in bank.netlist())
    assert "S" in labels(top)


# PLACEMENT
@pytest.mark.parametrize("fixed", [26, 4, 0])
def test_every_group_shares_the_array_centre(fixed):
    bank = CmimBank(fixed=fixed)
    placed = bank.groups()
    rows = max(row for row, _ in placed) + 1
    columns = max(column for _, column in placed) + 1
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    for group in ["F", *range(len(WEIGHTS))]:
        cells = [key for key, value in placed.items() if value == group]
        assert len(cells) == (fixed if group == "F" else WEIGHTS[group])
        if cells:
            assert sum(row for row, _ in cells) / len(cells) == pytest.approx(centre[0])
            assert sum(column for _, column in cells) / len(cells) == pytest.approx(centre[1])


def test_dummies_surround_the_array():
    placed = CmimBank(fixed=4).groups()
    rows = max(row for row, _ in placed) + 1
    columns = max(column for _, column in placed) + 1
    edge = [group for (row, column), group in placed.items() if row in (0, rows - 1) or column in (0, columns - 1)]
    assert set(edge) == {"D"}


def test_netlist_lists_every_unit_and_switch():
    bank = CmimBank(fixed=26)
    lines = bank.netlist()
    caps = [line for line in lines if " cap_cmim " in line]
    assert len(caps) == len(bank.groups())
    for bit, weight in enumerate(WEIGHTS):
        assert sum(f" O F{bit} cap_cmim" in line for line in caps) == weight
        assert any(line.startswith(f"XMS{bit} S bb{bit} F{bit} VDD sg13_lv_pmos w={0.5 * weight:g}u") for line in lines)
    assert sum(" O S cap_cmim" in line for line in caps) == 26


# MEASUREMENT
# The bench deck is run on an ideal bank of known steps, so its capacitance and
# figures are held against plain arithmetic.
def run_deck(tmp_path, stand_in: str | None) -> dict:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = DECK.read_text().replace("{vdd}", "1.2").replace("{vdd *", "{1.2 *").replace("{vdd - vdd", "{1.2 - 1.2")
    if stand_in is not None:
        (tmp_path / "bank.spice").write_text(stand_in)
        text = text.replace("\n.end\n", "\n.include bank.spice\n.end\n")
    (tmp_path / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    return {name: float(value) for name, value in figures.items() if re.fullmatch(r"[-+0-9.e]+", value)}


def stand_in(units=(1, 2, 4, 8, 16)) -> str:
    text = STAND_IN.read_text()
    for bit, count in enumerate(units):
        text = re.sub(rf"^C{bit} n{bit} O \S+$", f"C{bit} n{bit} O {62.5 * count}f", text, flags=re.M)
    return text


def test_ideal_bank_reads_back_its_capacitance(tmp_path):
    figures = run_deck(tmp_path, stand_in())
    assert figures["fixed_ff"] == pytest.approx(1625.0, rel=1e-4)
    assert figures["lsb_ff"] == pytest.approx(62.5, rel=1e-4)
    assert figures["msb_ratio"] == pytest.approx(16.0, rel=1e-4)
    assert figures["cap_ff_code21"] == pytest.approx(1625.0 + 21 * 62.5, rel=1e-4)
    assert figures["min_step_ff"] == pytest.approx(62.5, rel=1e-4)


@pytest.mark.parametrize("units, smallest", [((0.5, 2, 4, 8, 16), 31.25), ((1, 2, 4, 8, 14.5), -31.25)])
def test_smallest_step_is_found_at_either_end(tmp_path, units, smallest):
    figures = run_deck(tmp_path, stand_in(units))
    assert figures["min_step_ff"] == pytest.approx(smallest, rel=1e-3)


def test_half_size_msb_fails_the_ratio_row(tmp_path):
    figures = run_deck(tmp_path, stand_in((1, 2, 4, 8, 8)))
    assert not 15.68 <= figures["msb_ratio"] <= 16.32


def test_missing_bank_prints_no_figure(tmp_path):
    figures = run_deck(tmp_path, None)
    assert "msb_ratio" not in figures and "fixed_ff" not in figures
