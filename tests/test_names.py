import dataclasses
from pathlib import Path

import pytest

from konbrik import build, catalogue
from konbrik.cell import Cell
from konbrik.primitives import CmimBank, GuardRing, HbtPair, MosMirror, RppdArray
from konbrik.write.spice import definitions

CONTENT = {"width": None, "height": None, "content": True}

# another legal value of every field, one at a time
VARIANTS = {
    GuardRing(): {"width": 6.5, "height": 6.5, "kind": "n", "ring": 0.6, "net": "W"},
    GuardRing(**CONTENT): {"kind": "n", "ring": 0.305, "net": "SUB"},
    HbtPair(): {"emitters": 2, "per_side": 4, "dummies": 2, "ring": 0.6},
    MosMirror(): {"kind": "n", "w": 1.5, "l": 0.5, "fingers": 4, "ratios": (1, 3), "dummies": 2, "ring": 0.6},
    RppdArray(): {"w": 1.0, "l": 3.0, "groups": (("RA", 4, "parallel"), ("RB", 4, "series")), "dummies": 2, "net": "SUB", "ring": 0.6},
    CmimBank(): {"unit": 6.0, "fixed": 24, "switch": 0.6, "tie": 0.4, "length": 0.2, "border": 2, "ring": 0.6},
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
    assert GuardRing(net="W").name == "guard_ring_p_6x6_netw"
    assert HbtPair(ring=0.465).name == "hbt_pair_nx1_r0p465"


def test_catalogue_names_stay():
    assert [cell.name for cell in catalogue.cells()] == [
        "guard_ring_p_npn13g2", "guard_ring_n_pmos_netb", "hbt_pair_nx1", "hbt_pair_nx4", "pmos_mirror_1_1_w2",
        "pmos_mirror_1_4_w2", "nmos_mirror_1_2", "rppd_array_w0p5_l4_ra4s_rb4s", "rppd_array_w1_l2_ra2p_rb3s",
        "cmim_bank_u6p4_f26", "cmim_bank_u2_f4"]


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
    top = GuardRing(width=2.0, height=2.0).layout(layout, kit)
    assert GuardRing(width=2, height=2).lef(layout, kit).count("MACRO guard_ring_p_2x2") == 1
    assert layout.cells() == len([top]) + sum(1 for _ in top.each_child_cell())


def test_layout_cell_that_konbrik_did_not_draw_fails(kit, layout):
    layout.create_cell(GuardRing().name)
    with pytest.raises(ValueError, match="no Konbrik cell drew"):
        GuardRing().lef(layout, kit)


def test_build_of_two_unequal_cells_under_one_name_fails(tmp_path: Path):
    with pytest.raises(ValueError, match="two different cells are named"):
        build.write_views([UPPER, LOWER], tmp_path / "cells", tmp_path / "lef", tmp_path / "gds")
    assert [path.name for path in (tmp_path / "cells").iterdir()] == [f"{UPPER.name}.spice"]
