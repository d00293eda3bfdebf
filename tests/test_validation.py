import pytest

from conftest import rejects
from konbrik.primitives import CmimBank, GuardRing, HbtPair, MosMirror, RppdArray

CONTENT = {"width": None, "height": None, "content": True}


# GUARD RING
def test_ring_width_just_past_its_limits():
    GuardRing(ring=0.3)
    GuardRing(ring=2.0)
    rejects(lambda: GuardRing(ring=0.295), "ring", "Cnt.a")
    rejects(lambda: GuardRing(ring=2.005), "ring", "2 um")
    rejects(lambda: GuardRing(ring=0.302), "ring", "5 nm grid")


def test_ring_box_just_past_its_limits():
    GuardRing(width=0.68, height=0.68)
    GuardRing(width=100.0, height=100.0)
    rejects(lambda: GuardRing(width=0.675), "width", "two contact pitches")
    rejects(lambda: GuardRing(height=0.675), "height", "two contact pitches")
    rejects(lambda: GuardRing(width=100.005), "width", "100 um")


def test_ring_off_grid_and_unknown_kind():
    rejects(lambda: GuardRing(width=6.002), "width", "grid")
    rejects(lambda: GuardRing(kind="x"), "kind", "'p'")
    rejects(lambda: GuardRing(kind=["p"]), "kind", "'p'")


def test_ring_with_content_takes_no_box():
    GuardRing(**CONTENT)
    rejects(lambda: GuardRing(width=6.0, height=None, content=True), "width", "left unset")
    rejects(lambda: GuardRing(**CONTENT | {"kind": "p", "net": "B"}), "net", "terminals")


def test_ring_garbled_values():
    rejects(lambda: GuardRing(width="6"), "width", "a length")
    rejects(lambda: GuardRing(width=True), "width", "a length")
    rejects(lambda: GuardRing(ring="0.5"), "ring", "a length")
    rejects(lambda: GuardRing(net="V SS"), "net", "plain net name")
    rejects(lambda: GuardRing(net=None), "net", "plain net name")
    rejects(lambda: GuardRing(content=1), "content", "True or False")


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


# EVERY CELL WITH A RING
@pytest.mark.parametrize("cell", [HbtPair, MosMirror, RppdArray, CmimBank])
def test_ring_width_is_judged_under_the_cell_own_field(cell):
    cell(ring=0.3)
    cell(ring=0.305)
    rejects(lambda: cell(ring=0.295), "ring", "Cnt.a")
    rejects(lambda: cell(ring=0.302), "ring", "5 nm grid")
    rejects(lambda: cell(ring=2.005), "ring", "2 um")
    rejects(lambda: cell(ring="0.5"), "ring", "a length")
    rejects(lambda: cell(ring=True), "ring", "a length")
