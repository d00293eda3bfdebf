"""The cells that are built and signed off, at the sizes that sign-off lists."""

from .blocks.elliptic_lpf import EllipticLpf
from .blocks.mirror_twins import MirrorTwins
from .primitives import CmimBank, GuardRing, HbtPair, MosMirror, MosRow, RppdArray


def cells() -> list:
    return [
        GuardRing(kind="p", net="VSS"),
        GuardRing(kind="n", net="B"),
        HbtPair(emitters=1),
        HbtPair(emitters=4),
        MosMirror(kind="p", w=2.0, l=1.0, fingers=2, ratios=(1, 1)),
        MosMirror(kind="p", w=2.0, l=1.0, fingers=2, ratios=(1, 4)),
        MosMirror(kind="n", w=1.0, l=1.0, fingers=2, ratios=(1, 2)),
        MosRow(kind="n", w=2.0, l=1.0, devices=(("CS", 2), ("CR", 2))),
        MosRow(kind="p", w=5.0, l=0.5, devices=(("OP", 4), ("ON", 4))),
        RppdArray(w=0.5, l=4.0, groups=(("RA", 4, "series"), ("RB", 4, "series"))),
        RppdArray(w=1.0, l=2.0, groups=(("RA", 2, "parallel"), ("RB", 3, "series"))),
        CmimBank(unit=6.4, fixed=26),
        CmimBank(unit=2.0, fixed=4),
        MirrorTwins(kind="n"),
    ]


def edges() -> list:
    """Regression cells at the edges of the legal sizes, each signed off like the cells above.

    Ring widths of 0.305, 0.465 and 1.055 um put a ring's centre line between grid points.
    Fingers under 0.3 um have stripes shorter than their Activ, lengths under 0.45 um bring
    a dummy's gate head close to its riser, and units under 1.26 um have TopMetal1 beyond the MIM.
    The p twins are the other value that MirrorTwins takes.
    """
    return [
        GuardRing(kind="p", ring=0.305),
        GuardRing(kind="n", ring=2.0, net="B"),
        HbtPair(emitters=10, dummies=2, ring=0.465),
        MosMirror(kind="n", w=0.15, l=0.13, fingers=1, ratios=(1, 2), ring=0.305),
        MosMirror(kind="p", w=0.29, l=0.44, fingers=2, ratios=(1, 1)),
        MosMirror(kind="n", w=0.18, l=0.23, fingers=16, ratios=(1,)),
        MosMirror(kind="p", w=10.0, l=10.0, fingers=1, ratios=(1, 2), dummies=4, ring=2.0),
        MosRow(kind="n", w=0.15, l=0.13, devices=(("A", 1), ("B", 2)), ring=0.305),
        MosRow(kind="p", w=10.0, l=10.0, devices=(("A", 2), ("B", 1)), dummies=4, ring=2.0),
        MosRow(kind="p", w=0.29, l=0.44, devices=(("UCA", 2),)),
        MosRow(kind="n", w=0.18, l=0.23, devices=(("MT", 3),)),
        MosRow(kind="n", w=1.0, l=0.13, devices=tuple((name, 2) for name in ("A", "B", "C", "D", "E", "F", "G")) + (("HOLD", 3),)),
        RppdArray(w=0.5, l=0.5, groups=(("RA", 1, "series"),), dummies=4, ring=1.055),
        RppdArray(w=5.0, l=50.0, groups=(("RA", 2, "parallel"), ("RB", 2, "series")), net="SUB", ring=0.305),
        CmimBank(unit=1.15, fixed=0, ring=0.465),
        CmimBank(unit=1.25, fixed=2, switch=0.29, tie=0.21),
        CmimBank(unit=2.0, fixed=2, switch=0.15, tie=0.15, length=1.0, border=2, ring=0.305),
        CmimBank(unit=2.0, fixed=2, switch=0.62, tie=10.0, ring=2.0),
        CmimBank(unit=20.0, fixed=0),
        MirrorTwins(kind="p"),
    ]


def schematics() -> list:
    """Blocks whose layout is not drawn yet; only their SPICE view is written and signed off against the specification."""
    return [EllipticLpf(), *EllipticLpf().opamps()]
