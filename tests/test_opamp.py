import dataclasses
import itertools
import re

import pytest

from conftest import kit_devices_only, rejects
from konbrik.blocks import HbtOpamp
from konbrik.blocks.opamp import FIELDS

PORTS = "inp inn outp outn vcm ib en enb VDD VSS"


# VALIDATION
def test_counts_just_past_their_limits():
    HbtOpamp(sink=2, lift=200, degeneration=0)
    rejects(lambda: HbtOpamp(sink=13), "sink", "even count")
    rejects(lambda: HbtOpamp(lift=202), "lift", "from 2 to 200")
    rejects(lambda: HbtOpamp(tail=0), "tail", "from 2 to 200")
    rejects(lambda: HbtOpamp(degeneration=42), "degeneration", "from 0 to 40")
    rejects(lambda: HbtOpamp(cmfb=0), "cmfb", "from 1 to 200")
    rejects(lambda: HbtOpamp(integral=21, cmfb=1), "integral", "from 1 to 20")
    rejects(lambda: HbtOpamp(emitters=11), "emitters", "from 1 to 10")


def test_sizes_just_past_their_limits():
    HbtOpamp(miller=0.1e-12, bypass=0.05e-12, output_w=40.0, output_l=0.13, foot_w=40.0, switch_w=20.0, cmfb_w=0.3)
    rejects(lambda: HbtOpamp(miller=0.099e-12), "miller", "from 100 to 5000 fF")
    rejects(lambda: HbtOpamp(bypass=0.049e-12), "bypass", "from 50 to 5000 fF")
    rejects(lambda: HbtOpamp(integrator=5.001e-12), "integrator", "from 100 to 5000 fF")
    rejects(lambda: HbtOpamp(miller=0.4505e-12), "miller", "whole fF")
    rejects(lambda: HbtOpamp(output_w=40.04), "output_w", "from 1 to 40 um")
    rejects(lambda: HbtOpamp(output_w=20.02), "output_w", "40 nm grid")
    rejects(lambda: HbtOpamp(output_l=0.12), "output_l", "from 0.13 to 2 um")
    rejects(lambda: HbtOpamp(bias_l=3.0), "bias_l", "2, 4 or 8")
    rejects(lambda: HbtOpamp(bias_l=1.0), "bias_l", "from 2 to 8 um")
    rejects(lambda: HbtOpamp(bias_l=9.0), "bias_l", "from 2 to 8 um")
    rejects(lambda: HbtOpamp(cmfb_l=10.01), "cmfb_l", "from 0.13 to 10 um")
    rejects(lambda: HbtOpamp(integral_w=1.01), "integral_w", "20 nm grid")
    rejects(lambda: HbtOpamp(cmfb_w=0.28), "cmfb_w", "from 0.3 to 10 um")
    rejects(lambda: HbtOpamp(switch_w=0.48), "switch_w", "from 0.5 to 20 um")
    rejects(lambda: HbtOpamp(switch_w=20.02), "switch_w", "from 0.5 to 20 um")
    rejects(lambda: HbtOpamp(foot_w=0.96), "foot_w", "from 1 to 40 um")
    rejects(lambda: HbtOpamp(foot_w=40.04), "foot_w", "from 1 to 40 um")


def test_each_field_rejects_its_own_bad_values():
    for field in FIELDS:
        for value in (True, "20", None, float("nan")):
            rejects(lambda: HbtOpamp(**{field: value}), field, "from")


def test_counts_reject_floats():
    rejects(lambda: HbtOpamp(sink=10.0), "sink", "even count")


def test_label_is_a_plain_name():
    HbtOpamp(label="opamp3")
    for label in ("op amp", "opamp_1", "3opamp", "", 7):
        rejects(lambda: HbtOpamp(label=label), "label", "plain name")


def test_cmfb_and_integral_make_an_even_diode():
    HbtOpamp(cmfb=4, integral=2)
    rejects(lambda: HbtOpamp(cmfb=4, integral=1), "integral", "even")


# NAME
def variants():
    """The default and, for every field, a different legal value."""
    changed = {"emitters": 2, "tail": 8, "sink": 10, "cmfb": 5, "integral": 3, "lift": 24, "sense": 22, "null": 4,
               "degeneration": 12, "miller": 0.5e-12, "bypass": 0.45e-12, "integrator": 1.2e-12, "output_w": 20.52,
               "output_l": 0.6, "bias_l": 8.0, "cmfb_w": 3.0, "cmfb_l": 1.5, "integral_w": 1.5, "integral_l": 8.0,
               "integrator_w": 5.0, "switch_w": 10.0, "foot_w": 30.0}
    assert set(changed) == set(FIELDS)
    found = [HbtOpamp()]
    for field, value in changed.items():
        found.append(HbtOpamp(**{field: value}))
    for first, second in itertools.combinations(["sink", "lift", "miller", "degeneration"], 2):
        found.append(HbtOpamp(**{first: changed[first], second: changed[second]}))
    return found


def test_every_field_but_the_label_has_a_short_name():
    assert {field.name for field in dataclasses.fields(HbtOpamp)} - {"label"} == set(FIELDS)
    shorts = [short for short, *_ in FIELDS.values()]
    assert len(set(shorts)) == len(shorts)


def test_every_variant_has_its_own_name():
    cells = variants()
    names = [cell.name for cell in cells]
    assert len(set(names)) == len(names)
    netlists = {cell.name: "\n".join(cell.netlist()) for cell in cells}
    assert len(set(netlists.values())) == len(cells)


def test_name_from_label_and_changed_fields():
    assert HbtOpamp(label="opamp2").name == "hbt_opamp2"
    assert HbtOpamp(label="opamp1", sink=10, miller=0.36e-12).name == "hbt_opamp1_s10_cc360f"
    assert HbtOpamp(miller=0.5e-12).name != HbtOpamp().name
    assert HbtOpamp(output_w=20.52).name == "hbt_opamp_ow20p52"


def test_name_is_a_legal_subcircuit_name():
    for cell in variants():
        assert re.fullmatch(r"[a-z][a-z0-9_]*", cell.name), cell.name


# NETLIST
def test_netlist_holds_only_kit_devices_and_its_parts():
    text = HbtOpamp(label="opamp1").spice()
    kit_devices_only(text)
    assert re.search(rf"^\.subckt hbt_opamp1 {PORTS}$", text, re.M)


def device_nets(cell: HbtOpamp) -> dict:
    """Drain, gate and source of every device that the op-amp's rows hold, read from its netlist lines."""
    found = {}
    for line in cell.netlist():
        words = line.split()
        parts = {name: part for name, (part, _) in cell.parts().items()}
        part = parts[words[0][1:]]
        if part.name.startswith(("nmos_row", "pmos_row")):
            nets = dict(zip(part.ports, words[1:-1]))
            for name, _ in part.devices:
                found[name] = tuple(nets[f"{name}{end}"] for end in "DGS")
    return found


def test_lift_follows_its_field_and_hangs_from_the_switch():
    cell = HbtOpamp(label="opamp2", lift=32)
    text = cell.spice()
    assert "rppd_array_w0p5_l10_rlp32s_rln32s" in text
    lift = [line for line in cell.netlist() if line.startswith("XLIFT ")][0]
    assert lift.split()[1:5] == ["lt", "inp", "lt", "inn"]
    assert device_nets(cell)["LS"] == ("lt", "enb", "VDD")


def test_en_low_gates_every_branch():
    devices = device_nets(HbtOpamp())
    for node in ("ca", "cb", "vcmfb", "cd", "ad", "ar"):
        assert devices[f"U{node.upper()}"] == (node, "en", "VDD")
    assert devices["UHOLD"] == ("hold", "en", "ar")
    assert devices["BO"] == ("ib", "enb", "VSS")
    assert devices["FT"] == ("foot", "en", "VSS")
    for half in "AB":
        bias = [line for line in HbtOpamp().netlist() if line.startswith(f"XBIAS{half} ")][0].split()
        assert bias[-3:-1] == ["foot", "VSS"]


def test_rows_hold_each_device_once_at_its_total_width():
    cell = HbtOpamp(label="opamp1", sink=10, integrator_w=1.5, output_w=21.0 + 0.04 * 3)
    held = {}
    for row, devices in cell.rows():
        assert len({device.kind for device in devices}) == 1
        for device in devices:
            assert device.name not in held
            held[device.name] = row.w * device.fingers
            assert device.l == row.l and device.kind == row.kind
    expected = {device.name: device.w for device in cell.loose()}
    assert held.keys() == expected.keys()
    for name, width in expected.items():
        assert held[name] == pytest.approx(width, abs=1e-9)


def test_capacitors_turn_their_bottom_plates_to_the_low_impedance_node():
    capacitors = HbtOpamp().capacitors()
    assert {name: nets for name, (_, *nets) in capacitors.items()} == {
        "CCP": ["zp", "outp"], "CCN": ["zn", "outn"], "CSP": ["vsense", "outp"], "CSN": ["vsense", "outn"], "CI": ["hold", "ar"]}
    miller = capacitors["CCP"][0]
    assert miller.farads == pytest.approx(0.45e-12, rel=0.01)


def test_parts_that_cannot_be_drawn_are_refused():
    # 200 tail units put 2 x 200 load fingers and the diodes past a row's 512
    rejects(lambda: HbtOpamp(tail=200, cmfb=60, integral=2), "parts", "at most 512 fingers")
    rejects(lambda: HbtOpamp(bias_l=2.0, cmfb=3, integral=1), "parts", "odd finger count")
    HbtOpamp(bias_l=2.0, cmfb=2, integral=2)


def test_fields_are_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        HbtOpamp().sink = 4
