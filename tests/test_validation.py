from conftest import rejects
from konbrik.primitives import GuardRing, HbtPair, MosMirror


# GUARD RING
def test_ring_width_just_below_a_contact():
    GuardRing(ring=0.3)
    rejects(lambda: GuardRing(ring=0.295), "ring", "Cnt.a")


def test_ring_box_just_below_two_contact_pitches():
    GuardRing(width=0.68, height=0.68)
    rejects(lambda: GuardRing(width=0.675), "width", "two contact pitches")
    rejects(lambda: GuardRing(height=0.675), "height", "two contact pitches")


def test_ring_off_grid_and_unknown_kind():
    rejects(lambda: GuardRing(width=6.002), "width", "grid")
    rejects(lambda: GuardRing(kind="x"), "kind", "'p'")


def test_ring_with_content_takes_no_box():
    GuardRing(width=None, height=None, content=True)
    rejects(lambda: GuardRing(width=6.0, height=None, content=True), "width", "left unset")


def test_ring_garbled_values():
    rejects(lambda: GuardRing(width="6"), "width", "a length")
    rejects(lambda: GuardRing(net="V SS"), "net", "plain net name")


# HBT PAIR
def test_emitters_just_past_the_kit_range():
    HbtPair(emitters=1)
    HbtPair(emitters=10)
    rejects(lambda: HbtPair(emitters=0), "emitters", "Nx from 1 to 10")
    rejects(lambda: HbtPair(emitters=11), "emitters", "Nx from 1 to 10")
    rejects(lambda: HbtPair(emitters="4"), "emitters", "Nx")


def test_pair_order_and_dummies_limits():
    rejects(lambda: HbtPair(per_side=3), "per_side", "ABBA")
    rejects(lambda: HbtPair(dummies=0), "dummies", "1 or 2")
    rejects(lambda: HbtPair(dummies=3), "dummies", "1 or 2")
    rejects(lambda: HbtPair(ring=0.295), "ring", "0.3 um")


# MOS MIRROR
def test_mirror_sizes_just_past_the_kit_limits():
    MosMirror(w=0.15, l=0.13)
    rejects(lambda: MosMirror(w=0.14), "w", "Wmin")
    rejects(lambda: MosMirror(l=0.12), "l", "Lmin")
    rejects(lambda: MosMirror(w=10.01), "w", "10 um")
    rejects(lambda: MosMirror(l=1.005), "l", "10 nm")


def test_mirror_counts_limits():
    MosMirror(fingers=16)
    rejects(lambda: MosMirror(fingers=0), "fingers", "1 to 16")
    rejects(lambda: MosMirror(fingers=17), "fingers", "1 to 16")
    rejects(lambda: MosMirror(dummies=0), "dummies", "1 to 4")
    rejects(lambda: MosMirror(dummies=5), "dummies", "1 to 4")


def test_mirror_ratio_list_must_allow_a_common_centroid():
    MosMirror(fingers=1, ratios=(1, 2))
    rejects(lambda: MosMirror(fingers=1, ratios=(1, 1)), "ratios", "odd finger count")
    rejects(lambda: MosMirror(ratios=(1, 0)), "ratios", "whole numbers")
    rejects(lambda: MosMirror(ratios=[1, 1]), "ratios", "tuple")
    rejects(lambda: MosMirror(kind="x"), "kind", "'p' or 'n'")
