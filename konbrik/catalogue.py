"""The cells that are built and signed off, at the sizes that sign-off lists."""

from .primitives import CmimBank, GuardRing, HbtPair, MosMirror, RppdArray


def cells() -> list:
    return [
        GuardRing(width=None, height=None, kind="p", net="VSS", content=True),
        GuardRing(width=None, height=None, kind="n", net="B", content=True),
        HbtPair(emitters=1),
        HbtPair(emitters=4),
        MosMirror(kind="p", w=2.0, l=1.0, fingers=2, ratios=(1, 1)),
        MosMirror(kind="p", w=2.0, l=1.0, fingers=2, ratios=(1, 4)),
        MosMirror(kind="n", w=1.0, l=1.0, fingers=2, ratios=(1, 2)),
        RppdArray(w=0.5, l=4.0, groups=(("RA", 4, "series"), ("RB", 4, "series"))),
        RppdArray(w=1.0, l=2.0, groups=(("RA", 2, "parallel"), ("RB", 3, "series"))),
        CmimBank(unit=6.4, fixed=26),
        CmimBank(unit=2.0, fixed=4),
    ]
