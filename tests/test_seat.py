import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import inplace  # noqa: E402
import seat  # noqa: E402
from inplace import BenchError  # noqa: E402

PORTS = "inp inn outp outn vcm ib en enb VDD VSS"

# A sense pair one level down, a second MIM on outp only, and a drain on the sense node.
TOY = f"""* toy op-amp
.subckt sense_pair A B OUT G VSS
XR1 A OUT VSS rppd w=0.5u l=10u b=0
XR2 B OUT VSS rppd w=0.5u l=10u b=0
XM1 d G s VSS sg13_lv_nmos w=4u l=1u ng=1
.ends sense_pair
.subckt toy {PORTS}
XS outp outn vs vs VSS sense_pair
XCP outp vs cap_cmim w=18u l=18u ; bypass
XCN outn vs cap_cmim
+ w=18u l=18u
XCC outp zp cap_cmim w=15u l=15u
XM2 x vs y VSS sg13_lv_nmos w=4u l=1u ng=1
XM3 vs vcm y VSS sg13_lv_nmos w=4u l=1u ng=1
.ends toy
.end
"""


def toy_file(tmp_path, text=TOY, name="toy.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def elements(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line and not line.startswith(".")}


# NETLIST
def test_the_sense_node_gates_move_to_their_own_pin_one_level_down_too(tmp_path):
    name, text = seat.seat_netlist(toy_file(tmp_path), "toy")
    assert name == "toy_seat"
    assert text.splitlines()[0] == f".subckt toy_seat {PORTS} cms cmg"
    found = elements(text)
    assert found["XM2"][:4] == ["x", "cmg", "y", "VSS"]
    assert found["XM1.XS"][:4] == ["xs.d", "cmg", "xs.s", "VSS"]
    assert found["XM3"][:4] == ["cms", "vcm", "y", "VSS"]  # a drain on the node stays on it
    assert found["XR1.XS"][:2] == ["outp", "cms"]
    assert found["XCN"] == ["outn", "cms", "cap_cmim", "w=18u", "l=18u"]
    assert found["XCC"][:2] == ["outp", "zp"]


def test_a_flat_netlist_as_magic_writes_it(tmp_path):
    text = "\n".join(["* toy, extracted by Magic", f".subckt toy {PORTS}",
                      "X0 outp vsense cap_cmim l=18u w=18u", "X1 outn vsense cap_cmim l=18u w=18u",
                      "X2 vcmfb vsense sa VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0",
                      "X3 outp vsense VSS rppd w=0.5u l=10u b=0", "Cw0 vsense VSS 1.2e-15", "Rsubstrate untied 0 1m", ".ends toy"])
    _, opened = seat.seat_netlist(toy_file(tmp_path, text), "toy")
    found = elements(opened)
    assert found["X2"][:4] == ["vcmfb", "cmg", "sa", "VSS"]
    assert found["Cw0"] == ["cms", "VSS", "1.2e-15"]
    assert found["Rsubstrate"] == ["untied", "0", "1m"]


def test_the_committed_op_amp_schematics_open_at_one_node():
    for cell in inplace.opamps():
        name, text = seat.seat_netlist(ROOT / "cells" / f"{cell.name}.spice", cell.name)
        moved = [line.split() for line in text.splitlines() if line.split()[2:3] == ["cmg"]]
        assert name == cell.name + seat.SUFFIX
        assert moved
        assert all([word for word in words if "=" not in word][-1] in seat.MOS for words in moved)


@pytest.mark.parametrize("extra, count", [("", 1), ("XCQ outp other cap_cmim w=1u l=1u\nXCR outn other cap_cmim w=1u l=1u\n", 2)])
def test_exactly_one_node_may_be_joined_to_both_outputs(tmp_path, extra, count):
    text = TOY.replace("XM2 ", extra + "XM2 ")
    if count == 1:
        seat.seat_netlist(toy_file(tmp_path, text), "toy")
    else:
        with pytest.raises(BenchError, match="2 nets"):
            seat.seat_netlist(toy_file(tmp_path, text), "toy")


def test_a_node_on_one_output_only_is_not_the_sense_node(tmp_path):
    text = TOY.replace("XCN outn vs cap_cmim", "XCN outn elsewhere cap_cmim")
    with pytest.raises(BenchError, match="0 nets"):
        seat.seat_netlist(toy_file(tmp_path, text), "toy")


def test_a_sense_node_without_gates_fails(tmp_path):
    text = TOY.replace("XM2 x vs y", "XM2 x g y").replace("XS outp outn vs vs VSS", "XS outp outn vs g VSS")
    with pytest.raises(BenchError, match="no MOS gate"):
        seat.seat_netlist(toy_file(tmp_path, text), "toy")


@pytest.mark.parametrize("text, message", [
    (TOY.replace(".subckt toy ", ".param big=1\n.subckt toy "), "unparsed line"),
    (TOY.replace(".ends toy\n", ""), "unparsed line"),
    (TOY.replace(".ends toy\n.end\n", ""), "no .ends"),
    (TOY.replace("XM2 x vs y VSS", "Q2 x vs y VSS"), "unparsed line in toy"),
    (TOY.replace("XS outp outn vs vs VSS", "XS outp outn vs VSS"), "gives 4 nets to sense_pair, which has 5"),
    (TOY.replace(f".subckt toy {PORTS}", ".subckt toy inp inn outp outn ib vcm en enb VDD VSS"), "has the ports"),
    (TOY.replace(".subckt sense_pair A B OUT G VSS", ".subckt sense_pair A B OUT G VSS params: k=1"), "parameters"),
    ("+ w=1u\n" + TOY, "continuation"),
])
def test_garbled_netlists_fail(tmp_path, text, message):
    with pytest.raises(BenchError, match=message):
        seat.seat_netlist(toy_file(tmp_path, text), "toy")


def test_a_missing_netlist_or_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="no netlist"):
        seat.seat_netlist(tmp_path / "absent.spice", "toy")
    with pytest.raises(BenchError, match="defines no subcircuit other"):
        seat.seat_netlist(toy_file(tmp_path), "other")


def test_a_subcircuit_that_contains_itself_fails(tmp_path):
    text = TOY.replace("XM1 d G s VSS sg13_lv_nmos w=4u l=1u ng=1", "XLOOP A B OUT G VSS sense_pair")
    with pytest.raises(BenchError, match="contains itself"):
        seat.seat_netlist(toy_file(tmp_path, text), "toy")


# FIGURES
def curve(gain, pole):
    return [(f, gain / (1 + 1j * f / pole) / (1 + 1j * f / (pole * gain))) for f in (10.0 * 10 ** (i / 10) for i in range(84))]


OP = {"v(o1p)": 0.698, "v(o1n)": 0.699, "i(vdd1)": -46.4e-6}


def test_figures_of_known_curves():
    found = seat.figures(1, OP, [(10.0, 3000 + 0j)], curve(1e3, 3e4), curve(1e3, 3e3))
    assert found["gain_db"] == pytest.approx(69.54, abs=0.01)
    assert found["output_cm_mv"] == pytest.approx(698.5)
    assert found["current_ua"] == pytest.approx(46.4)
    assert found["ugb_mhz"] == pytest.approx(10 * found["cmfb_ugb_mhz"], rel=0.01)


@pytest.mark.parametrize("missing", ["v(o1p)", "v(o1n)", "i(vdd1)"])
def test_a_missing_operating_value_fails(missing):
    op = {key: value for key, value in OP.items() if key != missing}
    with pytest.raises(BenchError, match=re.escape(f"printed no {missing}")):
        seat.figures(1, op, [(10.0, 3000 + 0j)], curve(1e3, 3e4), curve(1e3, 3e3))


def test_a_gain_that_is_not_finite_fails():
    with pytest.raises(BenchError, match="gain_db is inf"):
        seat.figures(1, OP, [(10.0, float("inf") + 0j)], curve(1e3, 3e4), curve(1e3, 3e3))


@pytest.mark.parametrize("low, fails", [(1.001, False), (0.999, True)])
def test_a_loop_just_below_1_at_the_lowest_frequency_fails(low, fails):
    points = [(10.0, low + 0j)] + [(f, value) for f, value in curve(1e3, 3e4)[1:]]
    if fails:
        with pytest.raises(BenchError, match="below 1 at the lowest"):
            seat.figures(1, OP, [(10.0, 3000 + 0j)], curve(1e3, 3e4), points)
    else:
        seat.figures(1, OP, [(10.0, 3000 + 0j)], curve(1e3, 3e4), points)


@pytest.mark.parametrize("code, end", [("7", "high"), ("4", "mid"), ("0", "low")])
def test_gain_codes_at_the_ends_and_the_middle(code, end):
    assert seat.gain_end(code) == end


@pytest.mark.parametrize("code", ["3", "8", "7.0", ""])
def test_other_gain_codes_fail(code):
    with pytest.raises(BenchError, match="is none of"):
        seat.gain_end(code)


# COMMAND
def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    models = Path(os.environ.get("PDK_ROOT", "/absent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header.write_text(f"* tt\n.lib {models}/cornerMOSlv.lib mos_tt\n.lib {models}/cornerRES.lib res_typ\n"
                      f".lib {models}/cornerCAP.lib cap_typ\n.lib {models}/cornerHBT.lib hbt_typ\n.temp 27\n")
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    cell = inplace.opamps()[0].name
    values = {"SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(folder),
              "SIGNOFF_NETLIST": str(ROOT / "cells" / f"{cell}.spice")}
    return os.environ | values | changes


def command(env):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "seat.py"), "1"], env=env, capture_output=True, text=True,
                          timeout=120)


def test_the_command_prints_every_figure_once(monkeypatch, capsys, tmp_path):
    for name, value in environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(seat, "measure", lambda *args: {name: 1.5 for name in seat.FIGURES})
    assert seat.main(["1"]) == 0
    assert capsys.readouterr().out.splitlines() == [f"{name} = 1.5" for name in seat.FIGURES]


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_NETLIST": "/absent/cells.spice"}, "no netlist"),
    ({"SIGNOFF_HEADER": "/absent/header.spice"}, "no models header"),
    ({"SIGNOFF_DIR": ""}, "SIGNOFF_DIR is not set"),
    ({"SIGNOFF_VDD": "1.1"}, "not 1.1 V"),
    ({"SIGNOFF_VDD": "high"}, "could not convert"),
    ({"SIGNOFF_GAINCODE": "5"}, "gaincode 5"),
])
def test_the_command_fails_without_its_inputs(monkeypatch, capsys, tmp_path, changes, message):
    for name, value in environment(tmp_path, **changes).items():
        monkeypatch.setenv(name, value)
    assert seat.main(["1"]) == 1
    printed = capsys.readouterr()
    assert message in printed.err
    assert printed.out == ""


def test_the_command_fails_when_ngspice_fails(tmp_path):
    cell = inplace.opamps()[0].name
    broken = (ROOT / "cells" / f"{cell}.spice").read_text().replace(f".ends {cell}", f"XBROKEN outp outn no_such_device\n.ends {cell}")
    assert "XBROKEN" in broken
    netlist = toy_file(tmp_path, broken, "broken.spice")
    done = command(environment(tmp_path, SIGNOFF_NETLIST=str(netlist)))
    assert done.returncode == 1
    assert "ngspice failed" in done.stderr
    assert "=" not in done.stdout


# ROWS
def test_every_op_amp_row_holds_the_in_place_targets():
    config = tomllib.loads((ROOT / "signoff" / "elliptic_lpf.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    rows = {row["name"]: row for row in config["spec"] if row["name"].startswith("opamp")}
    level, band = inplace.TARGETS["output_cm"]
    limits = {"gain_db": (inplace.TARGETS["gain_db"], None), "ugb_mhz": (inplace.TARGETS["ugb_mhz"], None),
              "pm_deg": (inplace.TARGETS["pm_deg"], None), "cmfb_pm_deg": (inplace.TARGETS["pm_deg"], None),
              "output_cm_mv": (1e3 * (level - band), 1e3 * (level + band)), "current_ua": (None, inplace.TARGETS["current_ua"])}
    assert len(rows) == 3 * len(limits)
    for k, cell in enumerate(inplace.opamps(), start=1):
        assert benches[f"opamp{k}"]["cell"] == cell.name
        assert benches[f"opamp{k}"]["command"] == f"python3 benches/seat.py {k}"
        for figure, (low, high) in limits.items():
            row = rows[f"opamp{k}_{figure}"]
            assert (row["figure"], row["cell"]) == (f"opamp{k}.{figure}", cell.name)
            assert row.get("at") == (None if k == 1 else {"gaincode": [inplace.GAIN_CODES["low"], inplace.GAIN_CODES["high"]]})
            for key, limit in (("min", low), ("max", high)):
                assert (key in row) == (limit is not None)
                assert row.get(key, 0) == pytest.approx(limit or 0)
