import re

import pytest

from konbrik import tech
from conftest import rejects as shared_rejects
from konbrik.primitives.rppd_array import RppdArray

PAIR = (("RA", 2, "series"), ("RB", 6, "series"))


def rejects(field, words, **values):
    shared_rejects(lambda: RppdArray(**values), field, words)


def unit_centres(cell, layout, kit) -> list[float]:
    top = cell.layout(layout, kit)
    return sorted(instance.dbbox().center().x for instance in top.each_inst()
                  if layout.cell(instance.cell_index).basic_name() == "rppd")


# VALIDATION
def test_sizes_just_past_their_limits():
    RppdArray(w=0.5, l=0.5)
    RppdArray(w=5.0, l=50.0)
    rejects("w", "Rppd.a", w=0.49)
    rejects("l", "minL", l=0.49)
    rejects("w", "5 um", w=5.01)
    rejects("l", "50 um", l=50.01)
    rejects("w", "10 nm", w=0.505)
    rejects("l", "10 nm", l=2.005)
    rejects("w", "a length", w="0.5")
    rejects("l", "a length", l=True)


def test_group_list_limits():
    RppdArray(groups=(("R", 1, "series"),))
    RppdArray(groups=tuple((name, 2, "series") for name in "ABCDEFGH"))
    rejects("groups", "letters only", groups=(("R 1", 2, "series"),))
    rejects("groups", "letters only", groups=(("R1", 2, "series"),))
    rejects("groups", "must not repeat", groups=(("RA", 2, "series"), ("ra", 2, "series")))
    rejects("groups", "from 1 to 200", groups=(("RA", 0, "series"),))
    rejects("groups", "from 1 to 200", groups=(("RA", 202, "series"),))
    rejects("groups", "from 1 to 200", groups=(("RA", True, "series"), ("RB", 2, "series")))
    rejects("groups", "512 units", groups=(("RA", 200, "series"), ("RB", 200, "series"), ("RC", 114, "series")))
    rejects("groups", "1 to 8", groups=tuple((name, 2, "series") for name in "ABCDEFGHK"))
    rejects("groups", "'series' or 'parallel'", groups=(("RA", 2, "serial"),))
    rejects("groups", "common centroid", groups=(("RA", 3, "series"), ("RB", 1, "series")))
    rejects("groups", "a tuple", groups="RA")


def test_dummies_ring_and_net_limits():
    RppdArray(dummies=4, ring=0.3)
    RppdArray(groups=(("RA", 200, "series"), ("RB", 200, "series"), ("RC", 112, "series")))
    rejects("dummies", "1 to 4", dummies=0)
    rejects("dummies", "1 to 4", dummies=5)
    rejects("dummies", "1 to 4", dummies=True)
    rejects("ring", "0.3 um", ring=0.295)
    rejects("net", "plain net name", net="V SS")
    rejects("net", "letters only", net="VSS1")
    rejects("net", "distinct", net="RAA")
    rejects("net", "distinct", net="raa")


# PLACEMENT
@pytest.mark.parametrize("groups", [PAIR, PAIR[::-1], (("RA", 2, "parallel"), ("RB", 3, "series"))])
def test_groups_share_a_centroid(groups, kit, layout):
    cell = RppdArray(l=1.0, groups=groups)
    xs = unit_centres(cell, layout, kit)
    order = cell.order()
    assert len(xs) == len(order)
    found = {}
    for x, group in zip(xs, order):
        found.setdefault(group, []).append(x)
    centroids = [sum(found[group]) / len(found[group]) for group in range(len(groups))]
    assert max(centroids) - min(centroids) <= tech.GRID


def test_dummies_stand_at_both_ends():
    cell = RppdArray(dummies=2, groups=PAIR)
    order = cell.order()
    assert order[:2] == [None, None] and order[-2:] == [None, None]
    assert order.count(None) == 4


# SPICE VIEW
def test_spice_lists_every_unit_and_the_ports():
    cell = RppdArray(w=1.0, l=2.0, groups=(("RA", 2, "parallel"), ("RB", 3, "series")))
    spice = cell.spice()
    units = re.findall(r"^X\S+ \S+ \S+ VSS rppd w=1u l=2u b=0$", spice, re.M)
    assert len(units) == 2 + 3 + 2 * cell.dummies
    assert re.search(rf"^\.subckt {cell.name} RAA RAB RBA RBB VSS$", spice, re.M)
    assert cell.name == "rppd_array_w1_l2_ra2p_rb3s"
