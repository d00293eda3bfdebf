import re

from conftest import rejects
from konbrik.blocks import HbtOpamp

KIT_MODELS = {"npn13G2", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


def test_counts_just_past_their_limits():
    HbtOpamp(sink=2, lift=200)
    rejects(lambda: HbtOpamp(sink=13), "sink", "even count")
    rejects(lambda: HbtOpamp(lift=202), "lift", "2 to 200")
    rejects(lambda: HbtOpamp(tail=0), "tail", "2 to 200")


def test_sizes_just_past_their_limits():
    rejects(lambda: HbtOpamp(miller=0.09e-12), "miller", "0.1 pF")
    rejects(lambda: HbtOpamp(output_w=80.5), "output_w", "80 um")
    rejects(lambda: HbtOpamp(output_l=0.12), "output_l", "Lmin")
    rejects(lambda: HbtOpamp(bias_l=3.0), "bias_l", "1, 2, 4 or 8")
    rejects(lambda: HbtOpamp(label="op amp"), "label", "plain name")


def test_netlist_holds_only_kit_devices_and_its_parts():
    text = HbtOpamp(label="opamp1").spice()
    subcircuits = set(re.findall(r"^\.subckt (\S+)", text, re.M))
    for line in text.splitlines():
        if not line or line.startswith(("*", ".")):
            continue
        assert line[0] == "X", f"not a subcircuit instance: {line}"
        model = [word for word in line.split() if "=" not in word][-1]
        assert model in KIT_MODELS or model in subcircuits, line
    assert re.search(r"^\.subckt hbt_opamp1 inp inn outp outn vcm ib VDD VSS$", text, re.M)


def test_lift_follows_its_field():
    text = HbtOpamp(label="opamp2", lift=32).spice()
    assert "rppd_array_w0p5_l10_rlp32s_rln32s" in text
