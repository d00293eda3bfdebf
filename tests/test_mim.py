import math

import klayout.db as db
import pytest

from conftest import kit_devices_only, rejects
from konbrik import tech
from konbrik.primitives import Mim
from konbrik.primitives.mim import SIDE


# VALIDATION
def test_sides_just_past_their_limits():
    low, high = SIDE
    Mim(w=low, l=high)
    Mim(w=high, l=low)
    rejects(lambda: Mim(w=low - 0.01), "w", "from 1.15 to 60 um")
    rejects(lambda: Mim(l=high + 0.01), "l", "from 1.15 to 60 um")
    rejects(lambda: Mim(w=5.005), "w", "10 nm grid")


def test_garbled_sides_are_refused():
    for field in ("w", "l"):
        for value in (True, "5", None, math.nan):
            rejects(lambda: Mim(**{field: value}), field, "um")


# VIEWS
def test_name_and_netlist_put_the_top_plate_first():
    cell = Mim(w=8.13, l=2.5)
    assert cell.name == "mim_w8p13_l2p5"
    assert cell.ports == ("T", "B")
    text = cell.spice()
    kit_devices_only(text)
    assert cell.netlist() == ["XC1 T B cap_cmim w=8.13u l=2.5u"]


def test_capacitance_by_hand():
    # 25 um2 at 1.5 fF/um2 and 20 um of edge at 0.04 fF/um
    assert Mim(w=5.0, l=5.0).farads == pytest.approx(38.3e-15)


def merged(top: db.Cell, layer: str) -> list:
    number, kind = tech.LAYERS[layer]
    index = top.layout().layer(number, kind)
    return [polygon.bbox().to_dtype(top.layout().dbu) for polygon in db.Region(top.begin_shapes_rec(index)).merged().each()]


@pytest.mark.parametrize("w, l", [(1.15, 1.15), (1.15, 20.0), (20.0, 1.15), (5.0, 5.0)])
def test_top_metal_is_one_rectangle_at_least_tm1a_wide(kit, layout, w, l):
    top = Mim(w=w, l=l).layout(layout, kit)
    (plate,) = merged(top, "TopMetal1")
    assert min(plate.width(), plate.height()) >= tech.RULES["TM1.a"] - 1e-9
    number, _ = tech.LAYERS["TopMetal1"]
    region = db.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged()
    assert region.count() == 1 and region.is_box()


def test_pins_sit_at_the_right_edge_apart(kit, layout):
    top = Mim(w=1.15, l=1.15).layout(layout, kit)
    number, _ = tech.LAYERS["Metal2"]
    texts = {shape.text.string: shape.text.trans.disp.y * layout.dbu for shape in top.shapes(layout.layer(number, tech.TEXT_DATATYPE)).each()}
    assert set(texts) == {"T", "B"}
    assert abs(texts["T"] - texts["B"]) >= 0.6 - 1e-9
