import pytest

from conftest import rejects
from konbrik.blocks.trim import GainBank
from konbrik.canvas import Canvas
from konbrik.primitives import CmimBank, GuardRing, HbtPair, MosMirror, MosRow, Ring, RppdArray


# GUARD RING
def test_ring_width_just_past_its_limits():
    GuardRing(ring=0.3)
    GuardRing(ring=2.0)
    rejects(lambda: GuardRing(ring=0.295), "ring", "Cnt.a")
    rejects(lambda: GuardRing(ring=2.005), "ring", "2 um")
    rejects(lambda: GuardRing(ring=0.302), "ring", "5 nm grid")


def test_ring_around_an_empty_box_is_refused():
    assert GuardRing().content is True
    rejects(lambda: GuardRing(content=False), "content", "holds no device")
    rejects(lambda: GuardRing(width=6.0, height=6.0, content=False), "content", "cannot be compared in LVS")


def test_ring_with_content_takes_no_box():
    GuardRing(kind="n", net="B")
    rejects(lambda: GuardRing(width=6.0), "width", "left unset")
    rejects(lambda: GuardRing(height=0.68), "height", "left unset")
    rejects(lambda: GuardRing(kind="p", net="B"), "net", "terminals")
    rejects(lambda: GuardRing(kind="n", net="s"), "net", "terminals")


def test_ring_unknown_kind():
    rejects(lambda: GuardRing(kind="x"), "kind", "'p'")
    rejects(lambda: GuardRing(kind=["p"]), "kind", "'p'")


def test_ring_garbled_values():
    rejects(lambda: GuardRing(ring="0.5"), "ring", "a length")
    rejects(lambda: GuardRing(ring=True), "ring", "a length")
    rejects(lambda: GuardRing(ring=None), "ring", "a length")
    rejects(lambda: GuardRing(width="6"), "width", "left unset")
    rejects(lambda: GuardRing(kind=None), "kind", "'p'")
    rejects(lambda: GuardRing(net="V SS"), "net", "plain net name")
    rejects(lambda: GuardRing(net=None), "net", "plain net name")
    for value in (1, "yes", None):
        rejects(lambda: GuardRing(content=value), "content", "holds no device")


# RING AROUND A BOX
def ring_box(kit, layout, width, height, kind="p"):
    Ring(kind=kind).draw_around(Canvas(layout.create_cell("box"), kit), 0.1, 0.2, 0.1 + width, 0.2 + height)


@pytest.mark.parametrize("width, height", [(0.69, 0.715), (0.715, 0.69), (0.68, 0.725), (0.725, 0.68), (0.7, 0.7)])
def test_p_ring_with_a_psd_hole_at_the_limit_is_drawn(width, height, kit, layout):
    ring_box(kit, layout, width, height)


@pytest.mark.parametrize("width, height", [(0.69, 0.71), (0.71, 0.69), (0.68, 0.72), (0.72, 0.68)])
def test_p_ring_with_a_psd_hole_just_under_the_limit_is_refused(width, height, kit, layout):
    with pytest.raises(ValueError, match="pSD.l"):
        ring_box(kit, layout, width, height)


def test_n_ring_has_no_psd_hole_limit(kit, layout):
    ring_box(kit, layout, 0.69, 0.685, kind="n")
    ring_box(kit, layout, 0.68, 0.68, kind="n")


@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("width, height", [(0.675, 2.0), (2.0, 0.675)])
def test_ring_box_under_two_contact_pitches_is_refused(kind, width, height, kit, layout):
    with pytest.raises(ValueError, match="two contact pitches"):
        ring_box(kit, layout, width, height, kind)


@pytest.mark.parametrize("corner", ["0.8", True, None])
def test_ring_box_garbled_corner_is_refused(corner, kit, layout):
    with pytest.raises(ValueError, match="four coordinates"):
        Ring().draw_around(Canvas(layout.create_cell("box"), kit), 0.0, 0.0, corner, 1.0)


@pytest.mark.parametrize("field, value", [("kind", "x"), ("kind", None), ("ring", "0.5"), ("ring", True), ("ring", None),
                                          ("ring", 0.295), ("ring", 2.005), ("net", None), ("net", "V SS")])
def test_ring_garbled_fields_are_refused(field, value):
    with pytest.raises(ValueError, match=f"Ring.{field} = "):
        Ring(**{field: value})


# HBT PAIR
def test_emitters_just_past_the_kit_range():
    HbtPair(emitters=1)
    HbtPair(emitters=10)
    rejects(lambda: HbtPair(emitters=0), "emitters", "Nx from 1 to 10")
    rejects(lambda: HbtPair(emitters=11), "emitters", "Nx from 1 to 10")
    rejects(lambda: HbtPair(emitters="4"), "emitters", "Nx")
    rejects(lambda: HbtPair(emitters=True), "emitters", "Nx")
    rejects(lambda: HbtPair(emitters=4.0), "emitters", "Nx")


def test_pair_order_and_dummies_limits():
    HbtPair(per_side=16, dummies=2)
    rejects(lambda: HbtPair(per_side=3), "per_side", "ABBA")
    rejects(lambda: HbtPair(per_side=0), "per_side", "ABBA")
    rejects(lambda: HbtPair(per_side=18), "per_side", "2 to 16")
    rejects(lambda: HbtPair(per_side=True), "per_side", "ABBA")
    rejects(lambda: HbtPair(dummies=0), "dummies", "1 or 2")
    rejects(lambda: HbtPair(dummies=3), "dummies", "1 or 2")
    rejects(lambda: HbtPair(dummies=True), "dummies", "1 or 2")


# MOS MIRROR
def test_mirror_sizes_just_past_the_kit_limits():
    MosMirror(w=0.15, l=0.13)
    MosMirror(w=10.0, l=10.0)
    rejects(lambda: MosMirror(w=0.14), "w", "Wmin")
    rejects(lambda: MosMirror(l=0.12), "l", "Lmin")
    rejects(lambda: MosMirror(w=10.01), "w", "10 um")
    rejects(lambda: MosMirror(l=10.01), "l", "10 um")
    rejects(lambda: MosMirror(l=1.005), "l", "10 nm")
    rejects(lambda: MosMirror(w="1"), "w", "a length")
    rejects(lambda: MosMirror(l=True), "l", "a length")
    rejects(lambda: MosMirror(w=float("nan")), "w", "Wmin")


def test_mirror_counts_limits():
    MosMirror(fingers=16)
    rejects(lambda: MosMirror(fingers=0), "fingers", "1 to 16")
    rejects(lambda: MosMirror(fingers=17), "fingers", "1 to 16")
    rejects(lambda: MosMirror(fingers=2.0), "fingers", "1 to 16")
    rejects(lambda: MosMirror(dummies=0), "dummies", "1 to 4")
    rejects(lambda: MosMirror(dummies=5), "dummies", "1 to 4")
    rejects(lambda: MosMirror(dummies=True), "dummies", "1 to 4")


def test_mirror_row_of_one_finger_is_refused():
    MosMirror(fingers=1, ratios=(2,))
    MosMirror(fingers=2, ratios=(1,))
    rejects(lambda: MosMirror(fingers=1, ratios=(1,)), "fingers", "at least two fingers")


def test_mirror_ratio_list_must_allow_a_common_centroid():
    MosMirror(fingers=1, ratios=(1, 2))
    rejects(lambda: MosMirror(fingers=1, ratios=(1, 1)), "ratios", "odd finger count")
    rejects(lambda: MosMirror(ratios=(1, 0)), "ratios", "whole numbers")
    rejects(lambda: MosMirror(ratios=(1, True)), "ratios", "whole numbers")
    rejects(lambda: MosMirror(ratios=[1, 1]), "ratios", "tuple")
    rejects(lambda: MosMirror(kind="x"), "kind", "'p' or 'n'")


def test_mirror_row_just_past_its_limits():
    MosMirror(fingers=1, ratios=(200, 2))
    MosMirror(fingers=2, ratios=(1,) * 8)
    MosMirror(fingers=2, ratios=(200, 56))
    rejects(lambda: MosMirror(fingers=1, ratios=(201, 2)), "ratios", "from 1 to 200")
    rejects(lambda: MosMirror(fingers=2, ratios=(1,) * 9), "ratios", "1 to 8")
    rejects(lambda: MosMirror(fingers=2, ratios=(200, 57)), "ratios", "512 fingers")


# MOS ROW
def test_row_sizes_just_past_the_kit_limits():
    MosRow(w=0.15, l=0.13)
    MosRow(w=10.0, l=10.0)
    rejects(lambda: MosRow(w=0.14), "w", "Wmin")
    rejects(lambda: MosRow(l=0.12), "l", "Lmin")
    rejects(lambda: MosRow(w=10.01), "w", "10 um")
    rejects(lambda: MosRow(l=10.01), "l", "10 um")
    rejects(lambda: MosRow(w=2.005), "w", "10 nm")


@pytest.mark.parametrize("field, value, words", [
    ("kind", "x", "'p' or 'n'"), ("kind", None, "'p' or 'n'"),
    ("w", "1", "a length"), ("w", True, "a length"), ("w", None, "a length"),
    ("l", "1", "a length"), ("l", False, "a length"), ("l", None, "a length"),
    ("devices", None, "a tuple"), ("devices", [("A", 2), ("B", 2)], "a tuple"), ("devices", (), "a tuple"),
    ("devices", (("A", 2, 1),), "a tuple"), ("devices", ("A", 2), "a tuple"),
    ("devices", (("A", "2"),), "whole numbers"), ("devices", (("A", True), ("B", 2)), "whole numbers"),
    ("devices", (("A", 2.0),), "whole numbers"), ("devices", (("A", None),), "whole numbers"),
    ("devices", ((None, 2),), "capital letters"), ("devices", ((True, 2),), "capital letters"),
    ("dummies", True, "1 to 4"), ("dummies", None, "1 to 4"), ("dummies", "1", "1 to 4"),
])
def test_row_garbled_values_are_refused(field, value, words):
    rejects(lambda: MosRow(**{field: value}), field, words)


def test_row_device_names():
    MosRow(devices=(("ABCDEFGH", 2), ("B", 2)))
    MosRow(devices=(("DUMMYA", 2),))
    rejects(lambda: MosRow(devices=(("ABCDEFGHI", 2),)), "devices", "1 to 8 capital letters")
    rejects(lambda: MosRow(devices=(("", 2),)), "devices", "1 to 8 capital letters")
    rejects(lambda: MosRow(devices=(("a", 2),)), "devices", "capital letters")
    rejects(lambda: MosRow(devices=(("A1", 2),)), "devices", "capital letters")
    rejects(lambda: MosRow(devices=(("A", 2), ("A", 2))), "devices", "must not repeat")
    rejects(lambda: MosRow(devices=(("DUMMY", 2),)), "devices", "names the dummies")


def test_row_counts_just_past_their_limits():
    MosRow(devices=(("A", 2),))
    MosRow(devices=(("A", 512),))
    MosRow(devices=(("A", 256), ("B", 256)))
    MosRow(devices=tuple((name, 2) for name in "ABCDEFGH"))
    rejects(lambda: MosRow(devices=(("A", 1),)), "devices", "at least two fingers")
    rejects(lambda: MosRow(devices=(("A", 0), ("B", 2))), "devices", "from 1 to 512")
    rejects(lambda: MosRow(devices=(("A", 513),)), "devices", "from 1 to 512")
    rejects(lambda: MosRow(devices=(("A", 256), ("B", 257))), "devices", "at most 512 fingers")
    rejects(lambda: MosRow(devices=tuple((name, 2) for name in "ABCDEFGHK")), "devices", "1 to 8")
    MosRow(dummies=4)
    rejects(lambda: MosRow(dummies=0), "dummies", "1 to 4")
    rejects(lambda: MosRow(dummies=5), "dummies", "1 to 4")


def test_row_must_allow_a_common_centroid():
    MosRow(devices=(("A", 1), ("B", 2)))
    MosRow(devices=(("A", 2), ("B", 1)))
    rejects(lambda: MosRow(devices=(("A", 1), ("B", 1))), "devices", "odd finger count")
    rejects(lambda: MosRow(devices=(("A", 2), ("B", 3), ("C", 5))), "devices", "odd finger count")


# GAIN BANK
# The name holds the unit to 0.001 ohm, so finer values are refused.
def test_gain_bank_unit_just_past_its_grid():
    assert GainBank(unit=500.001).name == "gain_bank_u500p001"
    rejects(lambda: GainBank(unit=500.0005), "unit", "0.001 ohm grid")
    rejects(lambda: GainBank(unit=500.0015), "unit", "0.001 ohm grid")
    rejects(lambda: GainBank(unit="500"), "unit", "400 ohm")
    rejects(lambda: GainBank(unit=True), "unit", "400 ohm")
    rejects(lambda: GainBank(unit=None), "unit", "400 ohm")


# EVERY CELL WITH A RING
@pytest.mark.parametrize("cell", [HbtPair, MosMirror, MosRow, RppdArray, CmimBank])
def test_ring_width_is_judged_under_the_cell_own_field(cell):
    cell(ring=0.3)
    cell(ring=0.305)
    rejects(lambda: cell(ring=0.295), "ring", "Cnt.a")
    rejects(lambda: cell(ring=0.302), "ring", "5 nm grid")
    rejects(lambda: cell(ring=2.005), "ring", "2 um")
    rejects(lambda: cell(ring="0.5"), "ring", "a length")
    rejects(lambda: cell(ring=True), "ring", "a length")
