import re
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import opamp_parasitics  # noqa: E402
from opamp_parasitics import Extracted, NetlistError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "opamp_extracted.spice"


@pytest.fixture(scope="module")
def case():
    return Extracted(CASE)


def femto(value: float) -> float:
    return round(value * 1e15, 6)


def changed(tmp_path: Path, old: str, new: str) -> Path:
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "changed.spice"
    path.write_text(text.replace(old, new))
    return path


# SUMS
def test_summing_nodes_split_by_where_they_go(case):
    assert {key: femto(value) for key, value in case.load("inp").items()} == {"vss": 12.5, "vdd": 0.75, "other": 16.74, "total": 29.99}
    assert {key: femto(value) for key, value in case.load("inn").items()} == {"vss": 7.0, "vdd": 0.0, "other": 23.01, "total": 30.01}


def test_first_stage_outputs_are_found_by_name_in_any_case(case):
    assert femto(case.load("ca")["total"]) == 14.5
    assert femto(case.load("cb")["vdd"]) == 8.0


def test_devices_are_left_out(case):
    # outn's cap_cmim to zn is a C element with a model, and a capacitor on one net adds nothing
    assert femto(case.load("outn")["total"]) == 41.01
    assert (case.parasitics, case.devices) == (22, 8)


def test_coupling_in_both_node_orders_is_summed(case):
    assert femto(case.coupling("outp", "inp")) == 1.6
    assert femto(case.coupling("inp", "outp")) == 1.6


def test_absent_coupling_is_zero(case):
    assert case.coupling("outn", "inp") == 0.0


# BUDGETS
def test_budgets_just_past_each_limit():
    assert opamp_parasitics.verdict(29.99, 30.0) == "met"
    assert opamp_parasitics.verdict(30.01, 30.0) == "missed by 0.01"
    assert opamp_parasitics.verdict(1.99, 2.0) == "met"
    assert opamp_parasitics.verdict(2.01, 2.0) == "missed by 0.01"


def test_tables_judge_the_case(case):
    loads = opamp_parasitics.load_table([case])
    assert "| hbt_opamp_case | inp | 12.50 | 0.75 | 16.74 | 29.99 | met |" in loads
    assert "| hbt_opamp_case | inn | 7.00 | 0.00 | 23.01 | 30.01 | missed by 0.01 |" in loads
    couplings = opamp_parasitics.coupling_table([case])
    assert "| hbt_opamp_case | outp | inp | 1.600 | met |" in couplings
    assert "| hbt_opamp_case | outn | inn | 2.010 | missed by 0.01 |" in couplings
    assert "| hbt_opamp_case | outp | ca | 5.000 | beside its Miller path |" in couplings


def test_pieces_of_a_resistance_extraction_join_their_net():
    assert opamp_parasitics.net_of("inp__inpn3") == "inp"
    assert opamp_parasitics.net_of("x1_ca") == "x1_ca"


def test_values_with_units():
    assert opamp_parasitics.farads("2.5fF") == pytest.approx(2.5e-15)
    assert opamp_parasitics.farads("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        opamp_parasitics.farads("1.2.3f")


# FAILURES
def test_missing_file_fails(tmp_path, capsys):
    assert opamp_parasitics.main([str(tmp_path / "none.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err


def test_missing_net_fails(tmp_path, capsys):
    path = tmp_path / "renamed.spice"
    path.write_text(re.sub(r"\bcb\b", "cd", CASE.read_text()))
    assert opamp_parasitics.main([str(path)]) == 1
    assert "no net cb in hbt_opamp_case" in capsys.readouterr().err


def test_net_without_parasitics_fails(tmp_path):
    path = changed(tmp_path, "Cw18 cb VDD 0.008p\n", "")
    path.write_text(path.read_text().replace("Cw19 ca cb 2f\n", ""))
    with pytest.raises(NetlistError, match="net cb of hbt_opamp_case has no parasitic capacitor"):
        Extracted(path).load("cb")


@pytest.mark.parametrize("line", ["Cw3 inp inn 4.0.1f", "Cw3 inp inn", "Cw3 inp inn four", "Cw3 inp inn -4f", "Cw3 inp inn 4f 5f"])
def test_garbled_capacitor_fails(tmp_path, line):
    with pytest.raises(NetlistError, match=":16: "):
        Extracted(changed(tmp_path, "Cw3 inp inn 4f", line))


def test_hierarchical_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="must be flat"):
        Extracted(changed(tmp_path, ".ends hbt_opamp_case", ".ends hbt_opamp_case\n.subckt other a b\n.ends other"))


def test_script_exits_non_zero_on_a_garbled_line(tmp_path):
    path = changed(tmp_path, "Cw3 inp inn 4f", "Cw3 inp inn 4f$")
    done = subprocess.run([sys.executable, str(BENCHES / "opamp_parasitics.py"), str(path)], capture_output=True, text=True)
    assert done.returncode == 1
    assert "cannot read the value 4f$" in done.stderr
    assert done.stdout == ""
