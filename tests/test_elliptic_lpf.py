import math
import re

import pytest

from conftest import kit_devices_only, rejects
from konbrik.blocks.elliptic_lpf import GROUPS, EllipticLpf
from konbrik.blocks.trim import CmReference, GainBank, TrimLogic



@pytest.fixture(scope="module")
def lpf():
    return EllipticLpf()


@pytest.fixture(scope="module")
def text(lpf):
    return lpf.spice()


def body(text: str, name: str) -> list[str]:
    found = re.search(rf"^\.subckt {name} .*?$(.*?)^\.ends {name}$", text, re.M | re.S)
    assert found, name
    return [line for line in found.group(1).splitlines() if line.strip()]


def nets(line: str) -> list[str]:
    return [word for word in line.split()[1:] if "=" not in word][:-1]


# NETLIST
def test_ports_in_order(text):
    assert re.search(r"^\.subckt elliptic_lpf inp inn outp outn bw0 bw1 bw2 bw3 bw4 gain0 gain1 gain2 en VDD VSS$", text, re.M)


def test_netlist_holds_only_kit_devices_and_cells(text):
    kit_devices_only(text)


def test_every_subcircuit_is_defined_once(text):
    names = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert len(names) == len(set(names))


def test_six_banks_share_one_design_and_face_their_op_amps(text):
    banks = [nets(line) for line in body(text, "elliptic_lpf") if line.split()[-1].startswith("cmim_bank_")]
    assert len(banks) == 6
    assert {line.split()[-1] for line in body(text, "elliptic_lpf") if "cmim_bank_" in line} == {"cmim_bank_u6p4_f26"}
    pairs = {(summing, output) for summing, output, *_ in banks}
    # each capacitor closes its op-amp's loop from an output to the opposite summing node
    assert pairs == {("s1n", "o1p"), ("s1p", "o1n"), ("s2n", "o2p"), ("s2p", "o2n"), ("s3n", "outp"), ("s3p", "outn")}


def resistor_ends(text: str, lpf: EllipticLpf) -> dict:
    """{group: (first, second)} of every network resistor group, from the block's instance lines."""
    found = {}
    for line in body(text, "elliptic_lpf"):
        cell = line.split()[-1]
        if not cell.startswith("rppd_array_"):
            continue
        array = next(child for child in lpf.children() if child.name == cell)
        wired = dict(zip(array.ports, nets(line)))
        for group, _, _ in array.groups:
            found[group] = (wired[f"{group}A"], wired[f"{group}B"])
    return found


def test_network_follows_the_fleischer_tow_structure(text, lpf):
    ends = resistor_ends(text, lpf)
    wanted = {"R1": (("o1p", "s1n"), ("o1n", "s1p")), "R2": (("o2n", "s1n"), ("o2p", "s1p")),
              "R3": (("o1p", "s2n"), ("o1n", "s2p")), "R4": (("inp", "s1n"), ("inn", "s1p")),
              "R6": (("inp", "s2n"), ("inn", "s2p")), "RF": (("outp", "s3n"), ("outn", "s3p"))}
    for name, (p_side, n_side) in wanted.items():
        assert ends[f"{GROUPS[name]}P"] == p_side, name
        assert ends[f"{GROUPS[name]}N"] == n_side, name


def test_gain_banks_feed_the_first_order_stage(text):
    banks = [nets(line) for line in body(text, "elliptic_lpf") if line.split()[-1].startswith("gain_bank")]
    assert sorted(tuple(item[:2]) for item in banks) == [("inn", "s3p"), ("inp", "s3n"), ("o2n", "s3p"), ("o2p", "s3n")]


def test_lift_units_hold_the_summing_nodes_by_hand(lpf):
    values = lpf.ohms()
    unit = 260 * 10 / 0.512 + 140  # a 0.5 by 10 um rppd unit by the synthesis' model
    first = (1.2 - 0.9) / (0.2 / values["R1"] + 0.2 / values["R"]) / unit
    assert lpf.lifts()[0] == 2 * round(first / 2)


# GAIN BANK
def test_gain_bank_ohms_by_hand():
    bank = GainBank()
    assert bank.ohms(0) == pytest.approx(500 * (58 + 7 + 14 + 28))
    assert bank.ohms(7) == pytest.approx(500 * 58)
    assert bank.ohms(5) == pytest.approx(500 * (58 + 14))


def test_gain_steps_cover_the_trim_range(lpf):
    bank = lpf.gain_bank()
    nominal = lpf.design().ideal["RX"]  # 36 dB
    steps = [20 * math.log10(bank.ohms(code) / bank.ohms(code + 1)) for code in range(7)]
    assert all(0.5 < step < 1.0 for step in steps)
    assert 20 * math.log10(bank.ohms(0) / nominal) == pytest.approx(2.6, abs=0.3)
    assert 20 * math.log10(nominal / bank.ohms(7)) == pytest.approx(2.6, abs=0.3)


def test_gain_switches_short_their_own_segments():
    lines = GainBank().netlist()
    switches = [line.split() for line in lines if line.startswith("XMS")]
    assert [(words[1], words[2], words[3]) for words in switches] == [("n0", "gb0", "B"), ("n1", "gb1", "n0"), ("n2", "gb2", "n1")]
    assert all(words[4] == "VDD" and words[5] == "sg13_lv_pmos" for words in switches)


# LOGIC AND REFERENCE
def inverters(lines: list[str]) -> dict:
    """{output: input} of every complementary pair of the logic."""
    found = {}
    for line in lines:
        drain, gate, source, bulk = line.split()[1:5]
        found.setdefault(drain, set()).add((gate, source))
    return {out: next(iter(pair))[0] for out, pair in found.items() if {source for _, source in pair} == {"VDD", "VSS"}}


def test_logic_gives_both_polarities():
    gates = inverters(TrimLogic().netlist())
    for bit in range(5):
        assert gates[f"bb{bit}"] == f"bw{bit}"
        assert gates[f"b{bit}"] == f"bb{bit}"
    for bit in range(3):
        assert gates[f"gb{bit}"] == f"gain{bit}"
    assert gates["enb"] == "en"


def test_reference_divides_to_070():
    reference = CmReference()
    assert 1.2 * reference.bottom / (reference.top + reference.bottom) == pytest.approx(0.70)


# RULES
def test_fields_just_past_their_limits():
    EllipticLpf(q_shift=0.5)
    EllipticLpf(q_shift=2.0)
    rejects(lambda: EllipticLpf(q_shift=0.49), "q_shift", "from 0.5 to 2.0")
    rejects(lambda: EllipticLpf(q_shift=2.01), "q_shift", "from 0.5 to 2.0")
    rejects(lambda: EllipticLpf(q_shift=True), "q_shift", "from 0.5")
    rejects(lambda: EllipticLpf(q_shift="1.1"), "q_shift", "from 0.5")
    rejects(lambda: EllipticLpf(gain_base=57), "gain_base", "even count")
    rejects(lambda: EllipticLpf(gain_base=202), "gain_base", "2 to 200")
    rejects(lambda: EllipticLpf(gain_step=0), "gain_step", "1 to 50")
    rejects(lambda: EllipticLpf(gain_step=51), "gain_step", "1 to 50")


def test_trim_cells_just_past_their_limits():
    GainBank(switch_w=0.3, switch_l=1.0)
    rejects(lambda: GainBank(switch_w=0.29), "switch_w", "0.3 to 10")
    rejects(lambda: GainBank(switch_l=0.12), "switch_l", "Lmin")
    rejects(lambda: GainBank(unit=399.0), "unit", "400 ohm")
    rejects(lambda: GainBank(step=True), "step", "whole count")
    rejects(lambda: TrimLogic(nmos_w=10.01), "nmos_w", "0.3 to 10")
    rejects(lambda: TrimLogic(l="0.13"), "l", "a length")
    rejects(lambda: CmReference(top=11), "top", "even count")
    rejects(lambda: CmReference(unit_l=50.01), "unit_l", "50 um")


@pytest.mark.parametrize("shift", [0.5, 0.93, 1.0, 1.05, 1.08, 1.1, 1.37, 2.0])
def test_every_legal_q_shift_writes_its_netlist(shift):
    lpf = EllipticLpf(q_shift=shift)
    kit_devices_only(lpf.spice())
    assert all(count % 2 == 0 for _, _, count in lpf.resistors().values())


def test_names_tell_variants_apart():
    assert GainBank().name != GainBank(switch_w=4.0).name
    assert GainBank().name != GainBank(step=6).name
    assert EllipticLpf().name == "elliptic_lpf"
    assert EllipticLpf(q_shift=1.05).name == "elliptic_lpf_q1p05"
    assert EllipticLpf(gain_step=6).name == "elliptic_lpf_gs6"
    assert TrimLogic().name == "trim_logic"
    assert TrimLogic(pmos_w=2.0).name == "trim_logic_pw2"
    assert CmReference(unit_l=20.0).name == "vcm_reference_ul20"
