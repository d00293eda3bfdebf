"""Checks that every npn13G2 in a layout sits inside a contacted, strapped and labelled p+ guard ring."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from .. import tech
from ..geometry import closed_loops, layer_region, read_layout

DEVICE = re.compile(r"npn13G2(\$\d+)?")  # the kit's PCell variants as written to GDS
PASS = "ring ok"

# stages that a ring reaches, to report the ring that came closest
RECTANGLE, CONTACTS, STRAP, LABEL, PASSED = range(5)


class CheckError(RuntimeError):
    """The check could not run, which never counts as a pass."""


def load(path) -> db.Layout:
    try:
        return read_layout(path)
    except (FileNotFoundError, ValueError) as error:
        raise CheckError(str(error)) from error


def devices(top: db.Cell) -> list[tuple[str, db.Box]]:
    """Label and instance bbox, in database units of the top cell, of every placed npn13G2."""
    layout = top.layout()
    targets = [cell.cell_index() for cell in layout.each_cell() if DEVICE.fullmatch(cell.name)]
    if not targets:
        return []
    found = []
    walk = top.begin_instances_rec()
    walk.targets = targets
    walk.all_targets = False
    while not walk.at_end():
        trans = walk.trans() * walk.inst_trans()
        box = trans * walk.inst_cell().bbox()
        origin = trans.disp
        label = f"npn13G2 at ({origin.x * layout.dbu:.3f}, {origin.y * layout.dbu:.3f})"
        found.append((label, box))
        walk.next()
    return sorted(found, key=lambda item: (item[1].left, item[1].bottom))


def holes(polygon: db.Polygon) -> list[db.Polygon]:
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def encloses(polygon: db.Polygon, box: db.Box) -> bool:
    return any((db.Region(box) - db.Region(hole)).is_empty() for hole in holes(polygon))


def overlaps(polygon: db.Polygon, box: db.Box) -> bool:
    return not db.Region(polygon).overlapping(db.Region(box)).is_empty()


def texts(top: db.Cell, metal: str) -> list[tuple[str, db.Point]]:
    layout = top.layout()
    index = layout.find_layer(tech.LAYERS[metal][0], tech.TEXT_DATATYPE)
    if index is None:
        return []
    return [(shape.text.string, shape.text.trans.disp) for shape in top.shapes(index).each(db.Shapes.STexts)]


class Wiring:
    """The flattened metal stack of a cell and the texts of the cell itself, which name its nets.

    Only the top cell's texts are read, as in sign-off, so a child's own VSS text counts only
    when its net is joined through metal and vias to a VSS text of the top cell.
    """

    def __init__(self, top: db.Cell):
        self.metals = {metal: layer_region(top, metal) for metal in tech.METALS}
        self.cuts = {metal: layer_region(top, tech.CUT_BELOW[metal]) for metal in tech.METALS[1:]}
        self.texts = [(name, metal, point) for metal in tech.METALS for name, point in texts(top, metal)]
        self.names: dict = {}

    def net(self, seed: db.Polygon) -> dict:
        """{metal: Region} of every metal piece that a Metal1 piece reaches through the vias."""
        reached = {metal: db.Region() for metal in tech.METALS}
        reached["Metal1"] = self.metals["Metal1"].interacting(db.Region(seed))
        grown = True
        while grown:
            grown = False
            for lower, upper in zip(tech.METALS, tech.METALS[1:]):
                for near, far in ((lower, upper), (upper, lower)):
                    links = self.cuts[upper].overlapping(reached[near])
                    found = self.metals[far].overlapping(links + reached[far])
                    if found.count() > reached[far].count():
                        reached[far] = found
                        grown = True
        return reached

    def labels(self, seed: db.Polygon) -> list[str]:
        """Names of the top cell's texts on the net of a Metal1 piece."""
        if seed not in self.names:
            net = self.net(seed)
            self.names[seed] = sorted({name for name, metal, point in self.texts
                                       if any(polygon.inside(point) for polygon in net[metal].each())})
        return self.names[seed]


def sides(ring: db.Polygon) -> dict | None:
    """Strip, run along the side and width of each side of a rectangular ring, or None for any other shape."""
    hull = db.Polygon(list(ring.each_point_hull()))
    if ring.holes() != 1 or not hull.is_box() or not holes(ring)[0].is_box():
        return None
    outer, inner = hull.bbox(), holes(ring)[0].bbox()
    # the bottom and top sides own the corners
    return {
        "bottom": (db.Box(outer.left, outer.bottom, outer.right, inner.bottom), True, inner.bottom - outer.bottom),
        "top": (db.Box(outer.left, inner.top, outer.right, outer.top), True, outer.top - inner.top),
        "left": (db.Box(outer.left, inner.bottom, inner.left, inner.top), False, inner.left - outer.left),
        "right": (db.Box(inner.right, inner.bottom, outer.right, inner.top), False, outer.right - inner.right),
    }


def contact_miss(strips: dict, contacts: db.Region, dbu: float) -> tuple[str, db.Region]:
    """The first contact fault along the ring, and the ring's contacts."""
    gap = round((tech.RULES["Cnt.b"] + tech.GRID) / dbu)
    pitch = round(tech.contact_pitch() / dbu)
    owned = {side: [] for side in strips}
    for polygon in contacts.each():
        box = polygon.bbox()
        for side, (strip, _, _) in strips.items():
            if strip.contains(box.center()):
                owned[side].append(box)
                break
    on_ring = db.Region()
    for boxes in owned.values():
        for box in boxes:
            on_ring.insert(box)

    for side, (strip, horizontal, width) in strips.items():
        spans = sorted((box.left, box.right) if horizontal else (box.bottom, box.top) for box in owned[side])
        start, stop = (strip.left, strip.right) if horizontal else (strip.bottom, strip.top)
        if not spans:
            return f"no contacts on the {side} side", on_ring
        reach = pitch + width
        if spans[0][0] - start > reach:
            return f"first contact {(spans[0][0] - start) * dbu:.3f} um from the end of the {side} side", on_ring
        if stop - spans[-1][1] > reach:
            return f"last contact {(stop - spans[-1][1]) * dbu:.3f} um from the end of the {side} side", on_ring
        edge = spans[0][1]
        for low, high in spans[1:]:
            if low - edge > gap:
                return f"contact gap of {(low - edge) * dbu:.3f} um on the {side} side", on_ring
            edge = max(edge, high)
    return "", on_ring


def judge(ring: db.Polygon, box: db.Box, contacts: db.Region, straps: list, wiring: Wiring, ground: str, dbu: float) -> tuple[int, str]:
    """How far one enclosing p+ ring gets through the rules, and why it stops there."""
    strips = sides(ring)
    if strips is None:
        return RECTANGLE, "not a rectangular ring"

    fault, on_ring = contact_miss(strips, contacts, dbu)
    if fault:
        return CONTACTS, fault

    around = [loop for loop in straps if encloses(loop, box)]
    if not around:
        return STRAP, "no closed Metal1 loop around the device"
    covering = [loop for loop in around if (on_ring - db.Region(loop)).is_empty()]
    if not covering:
        return STRAP, "the Metal1 loop does not cover every ring contact"

    names = sorted({name for loop in covering for name in wiring.labels(loop)})
    if ground in names:
        return PASSED, PASS
    if names:
        return LABEL, f"the ring's net is labelled {', '.join(names)}, not {ground}"
    return LABEL, f"no {ground} text of the top cell on the ring's Metal1 net"


def check_cell(top: db.Cell, ground: str = "VSS") -> list[tuple[str, bool, str]]:
    found = devices(top)
    if not found:
        raise CheckError(f"cell {top.name} holds no npn13G2")
    dbu = top.layout().dbu

    activ = layer_region(top, "Activ")
    nwell = layer_region(top, "NWell")
    taps = closed_loops((activ & layer_region(top, "pSD")) - nwell)
    plain = closed_loops(activ)
    contacts = layer_region(top, "Cont")
    straps = closed_loops(layer_region(top, "Metal1"))
    wiring = Wiring(top)

    results = []
    for label, box in found:
        outside = [ring for ring in taps if not overlaps(ring, box)]
        around = sorted((ring for ring in outside if encloses(ring, box)), key=lambda ring: ring.area())
        if not around:
            if any(not overlaps(ring, box) and encloses(ring, box) for ring in plain):
                reason = "the Activ ring around the device is not p+ (no pSD, or inside NWell)"
            elif outside:
                reason = "no closed p+ ring encloses the device"
            else:
                reason = "no closed p+ ring outside the device"
            results.append((label, False, reason))
            continue
        verdicts = [judge(ring, box, contacts, straps, wiring, ground, dbu) for ring in around]
        stage, reason = max(verdicts, key=lambda verdict: verdict[0])
        results.append((label, stage == PASSED, reason))
    return results


def check(path, cell: str, ground: str = "VSS") -> list[tuple[str, bool, str]]:
    layout = load(path)
    top = layout.cell(cell)
    if top is None:
        raise CheckError(f"{path}: no cell {cell!r}")
    return check_cell(top, ground)


def sweep(folder, ground: str = "VSS") -> list[tuple[str, bool, str]]:
    """Every top cell with an npn13G2 in the layouts of a folder, each line led by the cell name."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CheckError(f"{folder}: no such folder")
    results = []
    for path in sorted(folder.glob("*.gds")):
        layout = load(path)
        for top in layout.top_cells():
            if devices(top):
                results += [(f"{top.name}: {label}", ok, reason) for label, ok, reason in check_cell(top, ground)]
    if not results:
        raise CheckError(f"{folder}: no layout holds an npn13G2")
    return results


def line(label: str, ok: bool, reason: str) -> str:
    return f"{label}: {reason}" if ok else f"{label}: MISS {reason}"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m konbrik.checks.guard_ring")
    parser.add_argument("gds", nargs="?", help="layout file")
    parser.add_argument("cell", nargs="?", help="cell to check, with its hierarchy")
    parser.add_argument("--ground", default="VSS", help="net name that a text of the top cell must give the ring's Metal1 net")
    parser.add_argument("--all", metavar="FOLDER", help="check every layout in FOLDER whose top cell holds an npn13G2")
    args = parser.parse_args(argv)
    if args.all is not None and (args.gds or args.cell):
        parser.error("--all takes no GDS or CELL")
    if args.all is None and not (args.gds and args.cell):
        parser.error("GDS and CELL are required")

    try:
        results = sweep(args.all, args.ground) if args.all is not None else check(args.gds, args.cell, args.ground)
    except CheckError as error:
        print(f"guard ring check: {error}", file=sys.stderr)
        return 2
    for result in results:
        print(line(*result))
    return 0 if all(ok for _, ok, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
