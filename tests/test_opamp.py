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
    HbtOpamp(miller=0.1e-12, bypass=0.05e-12, output_w=80.0, output_l=0.13)
    rejects(lambda: HbtOpamp(miller=0.099e-12), "miller", "from 100 to 5000 fF")
    rejects(lambda: HbtOpamp(bypass=0.049e-12), "bypass", "from 50 to 5000 fF")
    rejects(lambda: HbtOpamp(integrator=5.001e-12), "integrator", "from 100 to 5000 fF")
    rejects(lambda: HbtOpamp(miller=0.4505e-12), "miller", "whole fF")
    rejects(lambda: HbtOpamp(output_w=80.01), "output_w", "from 1 to 80 um")
    rejects(lambda: HbtOpamp(output_l=0.12), "output_l", "from 0.13 to 2 um")
    rejects(lambda: HbtOpamp(bias_l=3.0), "bias_l", "1, 2, 4 or 8")
    rejects(lambda: HbtOpamp(bias_l=9.0), "bias_l", "from 1 to 8 um")
    rejects(lambda: HbtOpamp(cmfb_l=10.01), "cmfb_l", "from 0.13 to 10 um")
    rejects(lambda: HbtOpamp(integral_w=1.005), "integral_w", "10 nm grid")
    rejects(lambda: HbtOpamp(switch_w=0.49), "switch_w", "from 0.5 to 40 um")
    rejects(lambda: HbtOpamp(foot_w=0.99), "foot_w", "from 1 to 80 um")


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
               "degeneration": 12, "miller": 0.5e-12, "bypass": 0.45e-12, "integrator": 1.2e-12, "output_w": 20.5,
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
    assert HbtOpamp(output_w=20.5).name == "hbt_opamp_ow20p5"


def test_name_is_a_legal_subcircuit_name():
    for cell in variants():
        assert re.fullmatch(r"[a-z][a-z0-9_]*", cell.name), cell.name


# NETLIST
def test_netlist_holds_only_kit_devices_and_its_parts():
    text = HbtOpamp(label="opamp1").spice()
    kit_devices_only(text)
    assert re.search(rf"^\.subckt hbt_opamp1 {PORTS}$", text, re.M)


def test_lift_follows_its_field_and_hangs_from_the_switch():
    cell = HbtOpamp(label="opamp2", lift=32)
    text = cell.spice()
    assert "rppd_array_w0p5_l10_rlp32s_rln32s" in text
    lift = [line for line in cell.netlist() if line.startswith("XLIFT ")][0]
    assert lift.split()[1:5] == ["lt", "inp", "lt", "inn"]
    switch = [line for line in cell.netlist() if line.startswith("XMLS ")][0]
    assert switch.split()[1:5] == ["lt", "enb", "VDD", "VDD"]


def test_en_low_gates_every_branch():
    lines = {line.split()[0]: line.split() for line in HbtOpamp().netlist()}
    for node in ("ca", "cb", "vcmfb", "cd", "ad", "ar"):
        assert lines[f"XMU{node.upper()}"][1:5] == [node, "en", "VDD", "VDD"]
    assert lines["XMUHOLD"][1:4] == ["hold", "en", "ar"]
    assert lines["XMBO"][1:4] == ["ib", "enb", "VSS"]
    assert lines["XMFT"][1:4] == ["foot", "en", "VSS"]
    bias = lines["XBIAS"]
    assert bias[-3:-1] == ["foot", "VSS"]


def test_fields_are_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        HbtOpamp().sink = 4
