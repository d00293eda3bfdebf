"""SG13G2 layers and the design rules that the generators use."""

import math

GRID = 0.005  # um
DBU = 0.001  # um per database unit

# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "SalBlock": (28, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "prBoundary": (189, 0),
}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUT_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4", "TopMetal1": "TopVia1"}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# RULES
# Named as in the kit's DRC deck, in um (areas in um2).
RULES = {
    "Act.a": 0.15,  # width
    "Act.b": 0.21,  # space
    "Gat.a": 0.13,
    "Gat.b": 0.18,
    "Gat.c": 0.18,  # endcap over Activ
    "Gat.d": 0.07,  # Activ space to GatPoly
    "Cnt.a": 0.16,  # size
    "Cnt.b": 0.18,  # space
    "Cnt.c": 0.07,  # Activ enclosure
    "Cnt.d": 0.07,  # GatPoly enclosure
    "Cnt.e": 0.14,  # Cont on GatPoly space to Activ
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,  # endcap enclosure of Cont
    "M1.d": 0.09,
    "Mn.a": 0.20,
    "Mn.b": 0.21,
    "Mn.c1": 0.05,  # endcap enclosure of the via below
    "Mn.d": 0.144,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c1": 0.05,  # Metal1 endcap enclosure of Via1
    "Vn.a": 0.19,
    "Vn.b": 0.22,
    "Vn.c1": 0.05,
    "TV1.a": 0.42,  # TopVia1 size
    "TV1.b": 0.42,
    "TV1.c": 0.10,  # Metal5 enclosure of TopVia1
    "TV1.d": 0.42,  # TopMetal1 enclosure of TopVia1
    "TM1.a": 1.64,
    "TM1.b": 1.64,
    "Mim.a": 1.14,
    "Mim.b": 0.60,
    "Mim.c": 0.60,  # Metal5 enclosure of MIM
    "MIM.f": 1.30,  # area of one MIM device, um2
    "MIM.gR": 174800.0,  # MIM area of a whole chip, um2, a recommended rule that the kit's deck reports
    "pSD.a": 0.31,
    "pSD.b": 0.31,
    "pSD.c": 0.18,  # enclosure of P+Activ in NWell
    "pSD.d": 0.18,  # space to N+Activ in PWell
    "pSD.j": 0.30,  # space to NFET gate
    "pSD.l": 0.25,  # enclosed area, um2, the hole inside a p+ ring
    "NW.a": 0.62,
    "NW.b": 0.62,
    "NW.c": 0.31,  # enclosure of P+Activ
    "NW.e": 0.24,  # enclosure of an NWell tie
    "NW.f": 0.24,  # space to a substrate tie
}


def snap(value: float) -> float:
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def snap_down(value: float) -> float:
    """Round down to the grid; a value already on the grid stays, whatever its float error."""
    return round(math.floor(round(value / GRID, 6)) * GRID, 6)


def contact_pitch() -> float:
    return RULES["Cnt.a"] + RULES["Cnt.b"]
