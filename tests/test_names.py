import dataclasses
from pathlib import Path

import pytest

from conftest import rejects

from konbrik import build, catalogue
from konbrik.blocks.bias import Bias
from konbrik.blocks.elliptic_lpf import EllipticLpf
from konbrik.blocks.mirror_twins import MirrorTwins
from konbrik.blocks.opamp import HbtOpamp
from konbrik.blocks.trim import GainBank, TrimLogic
from konbrik.cell import Cell
from konbrik.primitives import CmimBank, GuardRing, HbtPair, MosMirror, MosRow, RppdArray
from konbrik.write.spice import definitions

# another legal value of every field, one at a time
VARIANTS = {
    GuardRing(): {"kind": "n", "ring": 0.305, "net": "SUB"},
    GuardRing(kind="n", net="B"): {"ring": 0.6, "net": "W"},
    HbtPair(): {"emitters": 2, "per_side": 4, "dummies": 2, "ring": 0.6},
    MosMirror(): {"kind": "n", "w": 1.5, "l": 0.5, "fingers": 4, "ratios": (1, 3), "dummies": 2, "ring": 0.6},
    MosRow(): {"kind": "p", "w": 1.5, "l": 0.5, "devices": (("B", 2), ("A", 2)), "dummies": 2, "ring": 0.6},
    MosRow(devices=(("A", 2), ("B", 1))): {"devices": (("A", 1), ("B", 2))},
    RppdArray(): {"w": 1.0, "l": 3.0, "groups": (("RA", 4, "parallel"), ("RB", 4, "series")), "dummies": 2, "net": "SUB", "ring": 0.6},
    CmimBank(): {"unit": 6.0, "fixed": 24, "switch": 0.6, "tie": 0.4, "length": 0.2, "border": 2, "ring": 0.6},
    MirrorTwins(): {"kind": "p"},
}


def variants() -> list:
    return [pytest.param(base, field, value, id=f"{base.name}-{field}") for base, changes in VARIANTS.items() for field, value in changes.items()]


@pytest.mark.parametrize("base, field, value", variants())
def test_every_field_shows_in_the_name(base, field, value):
    changed = dataclasses.replace(base, **{field: value})
    assert changed.name != base.name


def test_every_variant_has_its_own_name():
    cells = [dataclasses.replace(base, **{field: value}) for base, changes in VARIANTS.items() for field, value in changes.items()]
    cells += list(VARIANTS) + catalogue.cells() + catalogue.edges()
    found = {}
    for cell in cells:
        assert found.setdefault(cell.name.lower(), cell) == cell, cell.name
    assert len(found) > 50


# The cases of the review that kept the default cell's name.
def test_review_cases_get_names_of_their_own():
    assert CmimBank(switch=0.6).name == "cmim_bank_u6p4_f26_s0p6"
    assert GuardRing(net="W").name == "guard_ring_p_npn13g2_netw"
    assert HbtPair(ring=0.465).name == "hbt_pair_nx1_r0p465"


def test_catalogue_names_stay():
    assert [cell.name for cell in catalogue.cells()] == [
        "guard_ring_p_npn13g2", "guard_ring_n_pmos_netb", "hbt_pair_nx1", "hbt_pair_nx4", "pmos_mirror_1_1_w2",
        "pmos_mirror_1_4_w2", "nmos_mirror_1_2", "nmos_row_w2_l1_csx2_crx2", "pmos_row_w5_l0p5_opx4_onx4",
        "rppd_array_w0p5_l4_ra4s_rb4s", "rppd_array_w1_l2_ra2p_rb3s", "cmim_bank_u6p4_f26", "cmim_bank_u2_f4", "nmos_mirror_twins",
        "mim_w5_l5", "hbt_opamp1_s10_lift20_rd12_cc360f", "hbt_opamp2_s12_lift32_rd8_cc420f_iw1p5", "hbt_opamp3_s8_lift10_rz4_rd16_cc420f"]



# A device named D or R must not read as the dummies or the ring.
@pytest.mark.parametrize("first, second", [
    (MosRow(devices=(("A", 2), ("D", 2))), MosRow(devices=(("A", 2),), dummies=2)),
    (MosRow(devices=(("A", 2), ("R", 2))), MosRow(devices=(("A", 2),), ring=2.0)),
    (MosRow(devices=(("AB", 2),)), MosRow(devices=(("A", 2), ("B", 2)))),
    (MosRow(devices=(("AX", 2),)), MosRow(devices=(("A", 2), ("X", 2)))),
])
def test_rows_that_read_alike_get_names_of_their_own(first, second):
    assert first.name.lower() != second.name.lower()


# TWO CELLS UNDER ONE NAME
# SPICE reads names without regard to case, so two rings whose nets differ only in case meet under one name.
UPPER = GuardRing(net="VDD")
LOWER = GuardRing(net="vdd")


@dataclasses.dataclass(frozen=True)
class Parent(Cell):
    parts: tuple = ()

    name = "parent"
    ports = ("VDD",)

    def children(self):
        return list(self.parts)

    def netlist(self):
        return []


def test_the_two_rings_share_a_name():
    assert UPPER != LOWER and UPPER.name.lower() == LOWER.name.lower()


@pytest.mark.parametrize("first, second", [(UPPER, LOWER), (LOWER, UPPER)])
def test_spice_of_two_unequal_cells_under_one_name_fails(first, second):
    with pytest.raises(ValueError, match="two different cells are named"):
        definitions([first, second])
    with pytest.raises(ValueError, match="two different cells are named"):
        Parent(parts=(first, second)).spice()


def test_spice_of_equal_cells_writes_one_subcircuit():
    text = "\n".join(definitions([MosMirror(w=1), MosMirror(w=1.0), Parent(parts=(MosMirror(),))]))
    assert text.count(".subckt pmos_mirror_1_1 ") == 1


def test_layout_of_two_unequal_cells_under_one_name_fails(kit, layout):
    UPPER.layout(layout, kit)
    with pytest.raises(ValueError, match="two different cells are named"):
        LOWER.layout(layout, kit)
    with pytest.raises(ValueError, match="two different cells are named"):
        LOWER.lef(layout, kit)


def test_lef_of_an_equal_cell_reuses_its_layout(kit, layout):
    top = GuardRing(ring=2.0).layout(layout, kit)
    assert GuardRing(ring=2).lef(layout, kit).count("MACRO guard_ring_p_npn13g2_r2") == 1
    assert layout.cells() == len([top]) + sum(1 for _ in top.each_child_cell())


def test_layout_cell_that_konbrik_did_not_draw_fails(kit, layout):
    layout.create_cell(GuardRing().name)
    with pytest.raises(ValueError, match="no Konbrik cell drew"):
        GuardRing().lef(layout, kit)


def test_build_of_two_unequal_cells_under_one_name_fails(tmp_path: Path):
    with pytest.raises(ValueError, match="two different cells are named"):
        build.write_views([UPPER, LOWER], tmp_path / "cells", tmp_path / "lef", tmp_path / "gds")
    assert [path.name for path in (tmp_path / "cells").iterdir()] == [f"{UPPER.name}.spice"]


# FLOAT NOISE
# A value within 1e-12 of a grid step is stored as the grid value, so it is the same cell.
NOISE = [
    (RppdArray, "l", 49.83, 49.830000000001),
    (RppdArray, "l", 49.83, 49.829999999999),
    (MosMirror, "w", 0.15, 0.150000000001),
    (MosMirror, "l", 0.13, 0.129999999999),
    (GuardRing, "ring", 0.305, 0.305000000001),
    (GuardRing, "ring", 0.305, 0.304999999999),
    (CmimBank, "unit", 1.15, 1.150000000001),
    (HbtOpamp, "output_w", 20.04, 20.040000000001),
    (HbtOpamp, "miller", 0.36e-12, 0.36e-12 * (1 + 1e-12)),
    (Bias, "pmos_w", 4.0, 4.000000000001),
    (GainBank, "unit", 523.4, 523.400000000001),
    (TrimLogic, "l", 0.14, 0.139999999999),
]


@pytest.mark.parametrize("kind, field, grid, noisy", NOISE, ids=[f"{kind.__name__}-{field}-{noisy!r}" for kind, field, _, noisy in NOISE])
def test_value_off_the_grid_by_float_noise_is_the_grid_cell(kind, field, grid, noisy):
    assert noisy != grid
    clean, rough = kind(**{field: grid}), kind(**{field: noisy})
    assert getattr(rough, field) == grid
    assert rough == clean and hash(rough) == hash(clean) and rough.name == clean.name
    text = "\n".join(definitions([clean, rough]))
    assert text.count(f".subckt {clean.name} ") == 1


def test_build_of_a_cell_and_its_noisy_twin_writes_one_view(tmp_path: Path):
    cells = [RppdArray(l=49.83), RppdArray(l=49.830000000001), GuardRing(ring=0.305), GuardRing(ring=0.304999999999)]
    build.write_views(cells, tmp_path / "cells", tmp_path / "lef", tmp_path / "gds")
    names = sorted(path.name for path in (tmp_path / "cells").iterdir())
    assert names == sorted(f"{cell.name}.spice" for cell in cells[::2])


# Float fields the name holds to their last digit
def test_filter_q_shift_off_its_grid_is_refused():
    assert EllipticLpf(q_shift=1.101).name != EllipticLpf(q_shift=1.102).name
    rejects(lambda: EllipticLpf(q_shift=1.1003), "q_shift", "0.001 grid")
    rejects(lambda: EllipticLpf(q_shift=1.1004), "q_shift", "0.001 grid")


def test_bias_values_get_names_of_their_own():
    assert Bias(current=3e-6).name == "bias_i3000"
    assert Bias(current=3e-6).name != Bias().name != Bias(slope=1.4).name
    rejects(lambda: Bias(current=2.5004e-6), "current", "1 nA grid")
    rejects(lambda: Bias(slope=1.3605), "slope", "0.001 grid")
    assert Bias(current=2.5e-6 + 1e-18) == Bias()


def test_bus_pitch_enters_the_mirror_name():
    assert MosMirror(bus=1.5).name == "pmos_mirror_1_1_b1p5"
    assert MosMirror(bus=0.6).name == MosMirror().name
    rejects(lambda: MosMirror(bus=0.59), "bus", "from 0.6 to 3 um")
    rejects(lambda: MosMirror(bus=3.01), "bus", "from 0.6 to 3 um")
    rejects(lambda: MosMirror(bus=1.005), "bus", "10 nm grid")
