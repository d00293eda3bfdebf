import dataclasses

import klayout.db as db
import pytest

from konbrik import tech
from konbrik.canvas import Canvas
from konbrik.cell import Cell
from konbrik.primitives import HbtPair, MosMirror
from konbrik.shelves import CHANNEL, Part, draw_shelves, footprint, local_tracks, pack

MIRROR = MosMirror(kind="n", ratios=(1, 2))
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUTS = ("Via1", "Via2", "Via3", "Via4")


@dataclasses.dataclass(frozen=True)
class Shelved(Cell):
    """Parts in shelves of a given width, for the tests; ports are the nets that it labels."""

    parts: tuple = ()
    width: float = 1000.0
    ports: tuple = ()
    left: tuple = ()

    @property
    def name(self) -> str:
        return "shelved"

    def netlist(self):
        return []

    def draw(self, canvas: Canvas):
        draw_shelves(canvas, pack(canvas, list(self.parts), self.width), self.ports, self.left)


def extraction(top: db.Cell) -> tuple:
    """The metal nets of the flattened cell, child labels included, and the metal layers."""
    layout = top.layout()
    flat = db.Layout()
    flat.dbu = layout.dbu
    copy = flat.create_cell(top.name)
    copy.copy_tree(top)
    copy.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, copy, []))
    metals = {}
    for metal in METALS:
        number, kind = tech.LAYERS[metal]
        metals[metal] = l2n.make_layer(flat.layer(number, kind), metal)
        text = l2n.make_text_layer(flat.layer(number, tech.TEXT_DATATYPE), metal + "_text")
        l2n.connect(metals[metal])
        l2n.connect(metals[metal], text)
    for below, cut, above in zip(METALS, CUTS, METALS[1:]):
        layer = l2n.make_layer(flat.layer(*tech.LAYERS[cut]), cut)
        l2n.connect(metals[below], layer)
        l2n.connect(layer, metals[above])
    l2n.extract_netlist()
    return l2n, metals


def flat_nets(top: db.Cell) -> list[set]:
    """Label sets of the metal nets of the flattened cell."""
    l2n, _ = extraction(top)
    circuit = next(l2n.netlist().each_circuit_top_down())
    return [set(net.name.split(",")) for net in circuit.each_net() if net.name]


def net_of(nets: list[set], label: str) -> set:
    found = [names for names in nets if label in names]
    assert len(found) == 1, f"{label} is on {len(found)} nets"
    return found[0]


def reach(top: db.Cell, x: float, y: float) -> db.DBox:
    """Bounding box of every metal shape of the net through the Metal3 at (x, y)."""
    l2n, metals = extraction(top)
    net = l2n.probe_net(metals["Metal3"], db.DPoint(x, y))
    assert net is not None, f"no Metal3 at ({x}, {y})"
    box = db.Box()
    for layer in metals.values():
        box += l2n.shapes_of_net(net, layer, True).bbox()
    return box.to_dtype(top.layout().dbu)


# PACKING
def test_pack_breaks_shelves_at_the_width(kit, layout):
    canvas = Canvas(layout.create_cell("host"), kit)
    parts = [Part(f"M{index}", MIRROR, ("a", "b", "g", "VSS", "VSS")) for index in range(3)]
    size = footprint(canvas, parts[0])
    assert [len(shelf) for shelf in pack(canvas, parts, 2 * size)] == [2, 1]
    assert [len(shelf) for shelf in pack(canvas, parts, 2 * size - 0.01)] == [1, 1, 1]
    assert [len(shelf) for shelf in pack(canvas, parts, size / 2)] == [1, 1, 1]


# NETS
def test_nets_join_across_shelves_and_stay_apart(kit, layout):
    parts = (Part("X", MIRROR, ("a", "b", "g", "VSS", "VSS")), Part("Y", MIRROR, ("b", "c", "g", "VSS", "VSS")),
             Part("PAIR", HbtPair(), ("c", "d", "a", "e", "f", "VSS")))
    cell = Shelved(parts=parts, width=30.0, ports=("a", "b", "c", "d", "e", "f", "g", "VSS"), left=("a",))
    top = cell.layout(layout, kit)
    nets = flat_nets(top)
    assert net_of(nets, "a") == {"a", "D1", "BA"}
    assert net_of(nets, "b") == {"b", "D2", "D1"}
    assert net_of(nets, "c") == {"c", "D2", "CA"}
    assert net_of(nets, "g") == {"g", "G"}
    assert net_of(nets, "VSS") == {"VSS", "S", "B"}
    assert net_of(nets, "e") == {"e", "BB"}


def test_left_ports_face_left(kit, layout):
    parts = (Part("X", MIRROR, ("a", "b", "g", "VSS", "VSS")),)
    top = Shelved(parts=parts, ports=("a", "b", "g", "VSS"), left=("a",)).layout(layout, kit)
    number, _ = tech.LAYERS["Metal3"]
    xs = {shape.text.string: shape.text.trans.disp.x * layout.dbu for shape in top.shapes(layout.layer(number, tech.TEXT_DATATYPE)).each()}
    child = top.dbbox()
    assert xs["a"] < child.center().x < min(xs["b"], xs["g"], xs["VSS"])


# LANES
def test_net_on_one_track_takes_no_lane(kit, layout):
    part = Part("X", MIRROR, ("a", "b", "g", "VSS", "VSS"))
    canvas = Canvas(layout.create_cell("host"), kit)
    item = draw_shelves(canvas, [[part]], ("a", "b", "g"))["X"]
    xs = local_tracks(part, tech.snap(item.outline.right + CHANNEL))
    assert reach(canvas.cell, xs["VSS"], item.pin("S").centre[1]).top <= item.outline.top
    assert reach(canvas.cell, xs["a"], item.pin("D1").centre[1]).top > item.outline.top
    assert net_of(flat_nets(canvas.cell), "S") == {"S", "B"}


def test_net_on_two_parts_keeps_its_lane(kit, layout):
    parts = [Part("X", MIRROR, ("a", "b", "g", "VSS", "VSS")), Part("Y", MIRROR, ("b", "c", "g", "VSS", "VSS"))]
    canvas = Canvas(layout.create_cell("host"), kit)
    placed = draw_shelves(canvas, [parts], ())
    x_tracks, y_tracks = (local_tracks(part, tech.snap(placed[part.name].outline.right + CHANNEL)) for part in parts)
    top = max(item.outline.top for item in placed.values())
    lane = reach(canvas.cell, x_tracks["b"], placed["X"].pin("D2").centre[1])
    assert lane.top > top
    assert lane.right >= y_tracks["b"]
    assert reach(canvas.cell, x_tracks["a"], placed["X"].pin("D1").centre[1]).top <= top
    assert reach(canvas.cell, y_tracks["c"], placed["Y"].pin("D2").centre[1]).top <= top
    nets = flat_nets(canvas.cell)
    assert {"D1", "D2"} in nets
    assert net_of(nets, "G") == {"G"}


# The nets a and c each hold one pin, so their tracks are no longer than the Mn.d area needs.
def test_track_of_a_lone_pin_meets_the_least_area(kit, layout):
    parts = [Part("X", MIRROR, ("a", "b", "g", "VSS", "VSS")), Part("Y", MIRROR, ("b", "c", "g", "VSS", "VSS"))]
    canvas = Canvas(layout.create_cell("host"), kit)
    placed = draw_shelves(canvas, [parts], ())
    l2n, metals = extraction(canvas.cell)
    for name, net, pin in (("X", "a", "D1"), ("Y", "c", "D2")):
        xs = local_tracks(parts[0 if name == "X" else 1], tech.snap(placed[name].outline.right + CHANNEL))
        found = l2n.probe_net(metals["Metal3"], db.DPoint(xs[net], placed[name].pin(pin).centre[1]))
        shapes = l2n.shapes_of_net(found, metals["Metal3"], True)
        area = sum(polygon.area() for polygon in shapes.each_merged()) * canvas.cell.layout().dbu ** 2
        assert area >= tech.RULES["Mn.d"], f"{net}: {area:.4f} um2"
        assert area < 2 * tech.RULES["Mn.d"]


def test_net_on_one_track_in_two_shelves_keeps_its_lanes(kit, layout):
    parts = [Part("X", MIRROR, ("a", "b", "g", "VSS", "VSS")), Part("Y", MIRROR, ("b", "c", "g", "VSS", "VSS"))]
    canvas = Canvas(layout.create_cell("host"), kit)
    draw_shelves(canvas, [[parts[0]], [parts[1]]], ())
    nets = flat_nets(canvas.cell)
    assert sorted(map(sorted, nets)) == [["B", "S"], ["D1"], ["D1", "D2"], ["D2"], ["G"]]


# REFUSALS
def test_wrong_net_count_is_refused(kit, layout):
    cell = Shelved(parts=(Part("X", MIRROR, ("a", "b", "g", "VSS")),), ports=("a",))
    with pytest.raises(ValueError, match="gives 4 nets"):
        cell.layout(layout, kit)


def test_port_without_a_pin_is_refused(kit, layout):
    cell = Shelved(parts=(Part("X", MIRROR, ("a", "b", "g", "VSS", "VSS")),), ports=("a", "z"))
    with pytest.raises(ValueError, match="port z has no pin"):
        cell.layout(layout, kit)


def test_axis_part_is_centred_on_the_axis(kit, layout):
    parts = (Part("X", MIRROR, ("a", "b", "g", "VSS", "VSS")), Part("PAIR", HbtPair(), ("c", "d", "a", "e", "f", "VSS"), axis=True),
             Part("Y", MIRROR, ("b", "c", "g", "VSS", "VSS")))
    canvas = Canvas(layout.create_cell("host"), kit)
    placed = draw_shelves(canvas, [list(parts)], ("a", "b", "c", "d", "e", "f", "g", "VSS"))
    assert placed["PAIR"].outline.center().x == pytest.approx(0.0, abs=tech.GRID)
    assert placed["X"].outline.right < placed["PAIR"].outline.left < placed["PAIR"].outline.right < placed["Y"].outline.left


def test_two_axis_parts_in_a_shelf_are_refused(kit, layout):
    parts = [Part(name, MIRROR, ("a", "b", "g", "VSS", "VSS"), axis=True) for name in ("X", "Y")]
    with pytest.raises(ValueError, match="2 parts on the axis"):
        draw_shelves(Canvas(layout.create_cell("host"), kit), [parts], ("a",))


def test_spaced_names_keep_their_pitch():
    from konbrik.shelves import apart, spaced
    space = {"inp": 4.0, "inn": 4.0, "outp": 1.5}
    order = apart(["inp", "a", "outp", "inn", "b"], space)
    assert order == ["a", "b", "outp", "inp", "inn"]
    assert spaced(order, space, 1.0) == {"a": 1.0, "b": 1.5, "outp": 3.0, "inp": 7.0, "inn": 11.0}
    assert spaced(["a", "b"], space, 0.0) == {"a": 0.0, "b": 0.5}
    assert spaced([], space, 0.0) == {}
