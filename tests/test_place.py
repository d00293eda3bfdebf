import dataclasses
import re

import klayout.db as db
import pytest

from conftest import rejects
from konbrik import route, tech
from konbrik.blocks.mirror_twins import MirrorTwins
from konbrik.canvas import Canvas, Pin
from konbrik.cell import Cell
from konbrik.geometry import labels, layer_region


@dataclasses.dataclass(frozen=True)
class Tile(Cell):
    """A 4 by 2 um plate with a pin on Metal2 near its left end and one on Metal3 near its right end."""

    ports = ("A", "B")
    name = "tile"

    def netlist(self):
        return []

    def draw(self, canvas: Canvas):
        canvas.box("Metal2", 0.0, 0.0, 4.0, 2.0)
        canvas.box("Metal3", 2.5, 0.5, 4.0, 2.0)
        canvas.pin("A", "Metal2", 0.5, 0.5, 1.0, 1.0)
        canvas.pin("B", "Metal3", 3.0, 1.0, 3.5, 1.5)


def host(layout, kit, *places):
    """A parent cell with the tile at each place (x, y, mirror)."""
    canvas = Canvas(layout.create_cell("host"), kit)
    return canvas.cell, [canvas.place(Tile(), x, y, mirror) for x, y, mirror in places]


def corners(box):
    return box.left, box.bottom, box.right, box.top


def boxes(placed):
    return {pin.name: (pin.layer, pytest.approx(pin.box)) for pin in placed.pins}


# PINS IN THE PARENT'S FRAME
def test_plain_child_keeps_its_pins_at_its_place(kit, layout):
    _, (placed,) = host(layout, kit, (10.0, 5.0, False))
    assert corners(placed.outline) == (10.0, 5.0, 14.0, 7.0)
    assert boxes(placed) == {"A": ("Metal2", (10.5, 5.5, 11.0, 6.0)), "B": ("Metal3", (13.0, 6.0, 13.5, 6.5))}
    assert placed.pin("A").centre == pytest.approx((10.75, 5.75))


def test_mirrored_child_flips_within_its_outline(kit, layout):
    _, (placed,) = host(layout, kit, (10.0, 5.0, True))
    assert corners(placed.outline) == (10.0, 5.0, 14.0, 7.0)
    assert boxes(placed) == {"A": ("Metal2", (13.0, 5.5, 13.5, 6.0)), "B": ("Metal3", (10.5, 6.0, 11.0, 6.5))}


def test_drawn_shapes_follow_the_reported_pins(kit, layout):
    top, placed = host(layout, kit, (0.0, 0.0, False), (6.0, 0.0, True))
    metal3 = layer_region(top, "Metal3")
    for item in placed:
        x1, y1, x2, y2 = item.pin("B").box
        pin = db.Region(db.DBox(x1, y1, x2, y2).to_itype(tech.DBU))
        assert (pin - metal3).is_empty()


# ONE CELL, MANY PLACES
def test_child_used_twice_is_drawn_once(kit, layout):
    top, _ = host(layout, kit, (0.0, 0.0, False), (6.0, 0.0, True))
    assert [cell.name for cell in layout.each_cell()].count("tile") == 1
    assert top.child_instances() == 2
    assert set(labels(layout.cell("tile"))) == {"A", "B"}
    assert labels(top) == {}


def test_twins_write_one_child_definition_and_two_instances(kit, layout):
    twins = MirrorTwins()
    top = twins.layout(layout, kit)
    names = [cell.name for cell in layout.each_cell()]
    assert names.count("nmos_mirror_1_2") == 1 and top.child_instances() == 2
    assert set(labels(top)) == set(twins.ports)
    spice = twins.spice()
    assert spice.count(".subckt nmos_mirror_1_2 ") == 1
    assert re.findall(r"^(X\S+) .* nmos_mirror_1_2$", spice, re.M) == ["XL", "XR"]


# REFUSALS
def test_unknown_pin_name_raises(kit, layout):
    _, (placed,) = host(layout, kit, (0.0, 0.0, False))
    with pytest.raises(ValueError, match=r"tile has no pin 'C' \(pins: A B\)"):
        placed.pin("C")
    with pytest.raises(ValueError, match="has no pin 'a'"):
        placed.pin("a")


@pytest.mark.parametrize("x, y, mirror, words", [
    ("1", 0.0, False, "a length in um"),
    (None, 0.0, False, "a length in um"),
    (True, 0.0, False, "a length in um"),
    (0.0, float("nan"), False, "a length in um"),
    (0.0012, 0.0, False, "5 nm grid"),
    (0.0, 0.0, "yes", "True or False"),
    (0.0, 0.0, 1, "True or False"),
])
def test_garbled_place_raises(x, y, mirror, words, kit, layout):
    with pytest.raises(ValueError, match=words):
        Canvas(layout.create_cell("host"), kit).place(Tile(), x, y, mirror)
    assert not layout.has_cell("tile") or layout.cell("tile").parent_cells() == 0


def test_missing_or_foreign_child_raises(kit, layout):
    canvas = Canvas(layout.create_cell("host"), kit)
    with pytest.raises(TypeError):
        canvas.place(Tile(), 0.0)
    for child in (None, "tile", layout.create_cell("plain")):
        with pytest.raises(TypeError, match="Konbrik cell"):
            canvas.place(child, 0.0, 0.0)


def test_cell_placed_inside_itself_raises(kit, layout):
    @dataclasses.dataclass(frozen=True)
    class Nest(Cell):
        ports = ()
        name = "nest"

        def netlist(self):
            return []

        def draw(self, canvas):
            canvas.place(Nest(), 0.0, 0.0)

    with pytest.raises(ValueError, match="inside itself"):
        Nest().layout(layout, kit)


# ROUTES BY PIN NAME
def test_tracks_start_on_the_pitch_at_or_beyond_a_point():
    assert route.tracks(19.76, 3) == [20.0, 20.5, 21.0]
    assert route.tracks(20.0, 1) == [20.0]
    assert route.tracks(-0.2, 2) == [0.0, 0.5]
    for count in (0, 1.0, True, None):
        with pytest.raises(ValueError, match="whole number"):
            route.tracks(0.0, count)


def test_corner_runs_across_then_along(kit, layout):
    top = layout.create_cell("wired")
    canvas = Canvas(top, kit)
    placed = canvas.place(Tile(), 0.0, 0.0)
    assert route.corner(canvas, placed.pin("A"), -2.0, -1.0) == (-2.0, -1.0)
    metal2 = layer_region(top, "Metal2")
    metal3 = layer_region(top, "Metal3")
    assert metal2.bbox().left == -2145 and metal3.bbox().bottom == -1000
    assert not layer_region(top, "Via2").interacting(db.Region(db.Box(-2100, 600, -1900, 900))).is_empty()


def test_via_stack_gives_its_inner_metal_the_least_area(kit, layout):
    top = layout.create_cell("stack")
    route.stack(Canvas(top, kit), 0.0, 0.0, "Metal1", "Metal4")
    for metal in ("Metal2", "Metal3"):
        assert layer_region(top, metal).area() * tech.DBU ** 2 >= tech.RULES["Mn.d"]


def test_bus_needs_two_pins(kit, layout):
    canvas = Canvas(layout.create_cell("lone"), kit)
    placed = canvas.place(Tile(), 0.0, 0.0)
    with pytest.raises(ValueError, match="two pins or more"):
        route.bus(canvas, [placed.pin("A")], -1.0)


def test_pin_off_the_via_stack_raises(kit, layout):
    canvas = Canvas(layout.create_cell("top"), kit)
    with pytest.raises(ValueError, match="no via from TopMetal1 to Metal2"):
        route.across(canvas, Pin("T", "TopMetal1", (0.0, 0.0, 2.0, 2.0)), 4.0)


# TWINS
def test_twins_kind_is_n_or_p():
    assert [MirrorTwins(kind=kind).name for kind in "np"] == ["nmos_mirror_twins", "pmos_mirror_twins"]
    assert MirrorTwins(kind="p").ports[-1] == "VDD"
    for kind in ("N", "x", None, ["n"]):
        rejects(lambda: MirrorTwins(kind=kind), "kind", "'n' or 'p'")
