import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import op_cost  # noqa: E402
from op_cost import (OPAMPS, Run, StudyError, bench_netlist, deck, difference, extracted_cells, named_nets,  # noqa: E402
                     nodeset_lines, plan, read_log, read_nodes, simulate)

CASES = ROOT / "tests" / "cases"
INIT = "set num_threads=1\nset numdgt=10\n"

GOOD_LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Total iterations = 659
i(vdd) = -1.535752548e-04
v(outp) = 6.9860299020e-01
v(outn) = 6.9860298906e-01
Note: Simulation executed from .control section
"""


# LOG
def test_a_clean_log_gives_iterations_probes_and_steps():
    found = read_log(GOOD_LOG)
    assert found["iterations"] == 659
    assert found["values"] == {"i(vdd)": -1.535752548e-04, "v(outp)": 0.6986029902, "v(outn)": 0.69860298906}
    assert found["steps"] == ["gmin"]
    assert read_log(GOOD_LOG.replace("Note: Starting dynamic gmin stepping\n", ""))["steps"] == []


@pytest.mark.parametrize("old, new, words", [
    ("Total iterations = 659\n", "", "0 rusage"),
    ("Total iterations = 659", "Total iterations = 659\nTotal iterations = 12", "2 rusage"),
    ("Total iterations = 659", "Total iterations = 6x9", "unparsed rusage"),
    ("Total iterations = 659", "Total iterations =", "0 rusage"),
    ("v(outn) = 6.9860298906e-01\n", "", "0 print lines for v\\(outn\\)"),
    ("v(outp) = 6.9860299020e-01", "v(outp) = 6.98602990-01?", "unparsed print"),
    ("i(vdd) = -1.535752548e-04", "i(vdd) = nan", "i\\(vdd\\) is nan"),
    ("i(vdd) = -1.535752548e-04", "i(vdd) = -1.5e-04\ni(vdd) = -1.6e-04", "2 print lines"),
])
def test_a_missing_or_garbled_line_fails(old, new, words):
    assert old in GOOD_LOG
    with pytest.raises(StudyError, match=words):
        read_log(GOOD_LOG.replace(old, new))


@pytest.mark.parametrize("line", ["Error: The operating point could not be simulated successfully.",
                                  "doAnalyses: OP:  Timestep too small; trouble with d-instance d1",
                                  "op simulation(s) aborted"])
def test_a_failed_operating_point_fails_even_with_values_printed(line):
    with pytest.raises(StudyError, match="ngspice"):
        read_log(line + "\n" + GOOD_LOG)


def test_an_operating_point_by_the_transient_op_fails():
    with pytest.raises(StudyError, match="transient op"):
        read_log("Note: Transient op started\nNote: Transient op finished successfully\n" + GOOD_LOG)


def test_node_list_drops_branches_and_fails_on_a_garbled_or_missing_file(tmp_path):
    path = tmp_path / "nodes.txt"
    with pytest.raises(StudyError, match="wrote no"):
        read_nodes(path)
    path.write_text("outp = 7.0e-01\nxdut.xop1.ca = 9.1e-01\nvdd#branch = -1.5e-04\nxq1#collci = 1.1\n")
    assert read_nodes(path) == {"outp": 0.7, "xdut.xop1.ca": 0.91}
    path.write_text("outp = 7.0e-01\nxdut.xop1.ca = oops\n")
    with pytest.raises(StudyError, match="unparsed"):
        read_nodes(path)
    path.write_text("vdd#branch = -1.5e-04\n")
    with pytest.raises(StudyError, match="no node"):
        read_nodes(path)


# NODESETS
def test_nodesets_cover_every_shared_named_net_and_count_the_missing():
    values = {"outp": 0.7, "xdut.xop1.ca": 0.91, "xdut.xop1.xlift.rlp_1": 0.95, "xdut.xop1.xq.dt": 0.0}
    schematic = {"outp", "xdut.xop1.ca", "xdut.xop1.xlift.rlp_1"}
    lines, missing = nodeset_lines(values, schematic, {"outp", "xdut.xop1.ca", "xdut.xop1.net_12_3"})
    assert lines == [".nodeset v(outp)=0.7", ".nodeset v(xdut.xop1.ca)=0.91"]
    assert missing == 1
    lines, missing = nodeset_lines(values, schematic, schematic)
    assert len(lines) == 3 and missing == 0


def test_a_named_net_without_a_value_fails():
    with pytest.raises(StudyError, match="no value for 1 named nets"):
        nodeset_lines({"outp": 0.7}, {"outp", "xdut.e"}, {"outp", "xdut.e"})


def test_named_nets_follow_the_hierarchy_and_leave_out_device_nodes():
    netlist = bench_netlist((CASES / "op_cost_bench.sp").read_text())
    nets = named_nets(netlist, (CASES / "op_cost_cells.spice").read_text())
    assert nets == {"vdd", "icm", "outp", "outn", "x1.mid"}


# DECKS
def test_the_bench_keeps_its_netlist_at_the_study_codes_without_options_or_control():
    netlist = bench_netlist((CASES / "op_cost_bench.sp").read_text())
    assert [line for line in netlist if line.startswith(".param")] == [
        ".param vicm = 0.90", ".param bwcode = 15", ".param gaincode = 3"]
    assert not [line for line in netlist if line.startswith((".option", ".control", ".end", "echo"))]
    assert netlist[0] == ""


def test_a_bench_without_the_codes_or_a_control_block_fails():
    text = (CASES / "op_cost_bench.sp").read_text()
    with pytest.raises(StudyError, match="gaincode"):
        bench_netlist(text.replace(".param gaincode = 0\n", ""))
    with pytest.raises(StudyError, match="no .control"):
        bench_netlist(text.replace(".control", "* control"))


def opamp(name, ports="inp inn outp outn vcm ib en enb VDD VSS", body="R1 inp inn 1k"):
    return f".subckt {name} {ports}\n{body}\n.ends {name}\n"


def test_extracted_cells_replace_the_three_opamps(tmp_path):
    schematic = "".join(opamp(name, body="XROW inp inn row") for name in OPAMPS) + opamp("elliptic_lpf", body="XOP1 a b c")
    for name in OPAMPS:
        (tmp_path / f"{name}.spice").write_text(f"* {name}, extracted\n" + opamp(name, body="Cw0 inp VSS 1f"))
    text = extracted_cells(schematic, tmp_path)
    assert "XROW" not in text and text.count("Cw0 inp VSS 1f") == 3 and "XOP1 a b c" in text


def test_a_missing_or_misported_extracted_opamp_fails(tmp_path):
    schematic = "".join(opamp(name) for name in OPAMPS)
    with pytest.raises(StudyError, match="no extracted netlist"):
        extracted_cells(schematic, tmp_path)
    for name in OPAMPS:
        (tmp_path / f"{name}.spice").write_text(opamp(name))
    (tmp_path / f"{OPAMPS[1]}.spice").write_text(opamp(OPAMPS[1], ports="inn inp outp outn vcm ib en enb VDD VSS"))
    with pytest.raises(StudyError, match="not the schematic's"):
        extracted_cells(schematic, tmp_path)


def test_plan_queues_the_schematic_runs_it_needs_first():
    runs = plan(["tt"], ["C"])
    assert [(run.netlist, run.variant) for run in runs] == [("schematic", "A"), ("extracted", "C")]
    runs = plan(["tt", "slow_cold"], ["D", "A"])
    assert [run.netlist for run in runs[:4]] == ["schematic"] * 4
    assert [(run.variant, run.corner) for run in runs[4:]] == [("D", "tt"), ("D", "slow_cold"), ("A", "tt"), ("A", "slow_cold")]


# COMPARISON
@pytest.mark.parametrize("outp, outn", [(0.7003, 0.7001), (0.7001, 0.7003)])
def test_the_difference_takes_the_larger_output_change_in_either_order(outp, outn):
    reference = Run("tt", "extracted", "A", values={"i(vdd)": -1.5e-4, "v(outp)": 0.7, "v(outn)": 0.7})
    other = Run("tt", "extracted", "D", values={"i(vdd)": -1.6e-4, "v(outp)": outp, "v(outn)": outn})
    current, output = difference(other, [reference, other])
    assert current == pytest.approx(1e-5)
    assert output == pytest.approx(3e-4)


def test_no_difference_without_a_good_reference():
    other = Run("tt", "extracted", "D", values={"i(vdd)": -1.6e-4, "v(outp)": 0.7, "v(outn)": 0.7})
    assert difference(other, [other]) is None
    failed = Run("tt", "extracted", "A", error="ngspice exited with 1")
    assert difference(other, [failed, other]) is None


# NGSPICE
def run_case(folder, bench, options, nodesets=(), capture=True):
    folder.mkdir(exist_ok=True)
    shutil.copy(CASES / "op_cost_cells.spice", folder / "cells.spice")
    text = deck("* study test", [], bench_netlist((CASES / bench).read_text()), options, list(nodesets), capture)
    output, seconds = simulate(folder, text, INIT)
    return read_log(output), seconds


def test_ngspice_run_gives_the_probes_and_nodes_that_seed_newton(tmp_path):
    first = tmp_path / "first"
    found, seconds = run_case(first, "op_cost_bench.sp", op_cost.OPTIONS["A"])
    assert seconds > 0 and found["iterations"] > 0 and found["steps"] == ["gmin"]
    assert 0.5 < found["values"]["v(outp)"] < 0.8
    nodes = read_nodes(first / "nodes.txt")
    nets = named_nets(bench_netlist((CASES / "op_cost_bench.sp").read_text()), (CASES / "op_cost_cells.spice").read_text())
    lines, missing = nodeset_lines(nodes, nets, nets)
    assert missing == 0 and len(lines) == 5
    second, _ = run_case(tmp_path / "second", "op_cost_bench.sp", op_cost.OPTIONS["D"], lines, capture=False)
    assert second["steps"] == []
    assert second["values"]["v(outp)"] == pytest.approx(found["values"]["v(outp)"], abs=1e-6)


def test_ngspice_run_whose_operating_point_fails_fails(tmp_path):
    with pytest.raises(StudyError):
        run_case(tmp_path, "op_cost_clash.sp", op_cost.OPTIONS["A"])
