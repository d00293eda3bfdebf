import pytest

from konbrik.primitives import MosMirror, MosRow

PAIR = MosRow(kind="n", w=2.0, l=1.0, devices=(("CS", 2), ("CR", 2)))


def test_pair_netlist():
    assert PAIR.netlist() == [
        "XMCS CSD CSG CSS B sg13_lv_nmos w=2u l=1u ng=1 m=2",
        "XMCR CRD CRG CRS B sg13_lv_nmos w=2u l=1u ng=1 m=2",
        "XMDUMMY B B B B sg13_lv_nmos w=2u l=1u ng=1 m=2",
    ]
    assert PAIR.ports == ("CSD", "CSG", "CSS", "CRD", "CRG", "CRS", "B")


def test_pmos_row_of_one_device_with_four_dummies():
    row = MosRow(kind="p", w=0.5, l=0.13, devices=(("UCA", 2),), dummies=4)
    assert row.netlist() == [
        "XMUCA UCAD UCAG UCAS B sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2",
        "XMDUMMY B B B B sg13_lv_pmos w=0.5u l=0.13u ng=1 m=8",
    ]


# COMMON CENTROID
@pytest.mark.parametrize("devices, order", [
    ((("A", 2), ("B", 2)), [0, 1, 1, 0]),
    ((("A", 1), ("B", 4)), [1, 1, 0, 1, 1]),
    ((("A", 4), ("B", 1)), [0, 0, 1, 0, 0]),
    ((("A", 2), ("B", 6)), [1, 0, 1, 1, 1, 1, 0, 1]),
    ((("A", 6), ("B", 2)), [0, 0, 1, 0, 0, 1, 0, 0]),
])
def test_order_is_a_common_centroid(devices, order):
    row = MosRow(devices=devices)
    assert row.order() == [None] + order + [None]
    centre = (len(order) - 1) / 2
    for index in range(len(devices)):
        places = [place for place, owner in enumerate(order) if owner == index]
        assert sum(places) / len(places) == centre


def test_order_matches_the_mirror_for_equal_counts():
    row = MosRow(devices=(("A", 2), ("B", 4)), dummies=2)
    assert row.order() == MosMirror(fingers=2, ratios=(1, 2), dummies=2).order()
