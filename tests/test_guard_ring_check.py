import dataclasses

import klayout.db as db
import pytest

from konbrik import route, tech
from konbrik.canvas import Canvas, device_shapes
from konbrik.cell import Cell
from konbrik.checks.guard_ring import CheckError, check, main
from konbrik.geometry import closed_loops
from konbrik.primitives import GuardRing, HbtPair, Ring


@dataclasses.dataclass(frozen=True)
class ShortRing(Cell):
    """A row of npn13G2 whose ring is drawn around the first devices only."""

    devices: int = 3
    enclosed: int = 2

    ports = ("VSS",)
    name = "short_ring"

    def netlist(self):
        return []

    def draw(self, canvas: Canvas):
        params = {"Nx": 1}
        outline = device_shapes(canvas.kit.device(canvas.layout, "npn13G2", params), "pSD")[0]
        pitch = outline.width()
        for index in range(self.devices):
            clear = 3.0 if index >= self.enclosed else 0.0  # keeps the ring off the devices that it leaves out
            canvas.device("npn13G2", params, index * pitch + clear - outline.left, 0.0)
        ring = Ring(kind="p", net="VSS")
        ring.draw_around(canvas, -0.5, outline.bottom - 0.5, self.enclosed * pitch + 0.5, outline.top + 0.5)


@dataclasses.dataclass(frozen=True)
class Carrier(Cell):
    """An HbtPair placed as a child, whose VSS pin is brought down on Metal3 to a port of the parent."""

    net: str = "VSS"
    joined: bool = True
    mirror: bool = False

    name = "carrier"

    @property
    def ports(self):
        return (self.net,)

    def netlist(self):
        return []

    def draw(self, canvas: Canvas):
        pair = canvas.place(HbtPair(), 0.0, 0.0, self.mirror)
        pin = pair.pin("VSS")
        x = pin.centre[0]
        end = pair.outline.bottom - 2.0
        if self.joined:
            route.along(canvas, pin, end)
        else:
            canvas.box("Metal3", x - 0.14, end, x + 0.14, end + 1.0)
        route.label(canvas, self.net, "Metal3", x - 0.14, end, x + 0.14, end + 0.6)


def save(layout, path):
    layout.write(str(path))
    return path


def ringed(layout, kit, net="VSS"):
    return GuardRing(kind="p", net=net).layout(layout, kit)


def bare_ring(layout, kit):
    """A p+ ring around an empty 4 by 3 um box, drawn as a top cell of its own."""
    top = layout.create_cell("ring_4x3")
    Ring(kind="p", net="VSS").draw_around(Canvas(top, kit), 0.0, 0.0, 4.0, 3.0)
    return top


def own(top, name):
    return top.shapes(top.layout().layer(*tech.LAYERS[name]))


def only_miss(results, words):
    assert len(results) == 1
    label, ok, reason = results[0]
    assert not ok
    assert words in reason


# PASSING LAYOUTS
def test_hbt_pair_passes(kit, layout, tmp_path, capsys):
    HbtPair(emitters=1).layout(layout, kit)
    path = save(layout, tmp_path / "pair.gds")
    results = check(path, "hbt_pair_nx1")
    assert len(results) == 6
    assert all(ok and reason == "ring ok" for _, ok, reason in results)
    assert main([str(path), "hbt_pair_nx1"]) == 0
    assert "MISS" not in capsys.readouterr().out


@pytest.mark.parametrize("mirror", [False, True])
def test_child_ring_joined_to_the_top_vss_passes(mirror, kit, layout, tmp_path):
    Carrier(mirror=mirror).layout(layout, kit)
    results = check(save(layout, tmp_path / "carrier.gds"), "carrier")
    assert [reason for _, _, reason in results] == ["ring ok"] * 6


def test_folder_sweep_skips_cells_without_the_device(kit, layout, tmp_path, capsys):
    HbtPair(emitters=1).layout(layout, kit)
    save(layout, tmp_path / "pair.gds")
    other = db.Layout()
    other.dbu = tech.DBU
    bare_ring(other, kit)
    save(other, tmp_path / "ring.gds")
    assert main(["--all", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 6 and all(line.startswith("hbt_pair_nx1: npn13G2 at") for line in lines)


# MISSES
def test_bare_device_fails(kit, layout, tmp_path, capsys):
    top = layout.create_cell("bare")
    variant = kit.device(layout, "npn13G2", {"Nx": 1})
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    path = save(layout, tmp_path / "bare.gds")
    only_miss(check(path, "bare"), "no closed p+ ring outside the device")
    assert main([str(path), "bare"]) == 1
    assert "MISS" in capsys.readouterr().out


def test_ring_with_a_grid_step_gap_fails(kit, layout, tmp_path):
    top = ringed(layout, kit)
    outer = db.Region(own(top, "Activ")).merged().bbox()
    width = round(0.5 / tech.DBU)
    right = sorted((shape.bbox() for shape in own(top, "Cont").each() if shape.bbox().left >= outer.right - width), key=lambda box: box.bottom)
    y = right[len(right) // 2].top + 90
    slot = db.Region(db.Box(outer.right - width - 10, y, outer.right + 10, y + round(tech.GRID / tech.DBU)))
    for name in ("Activ", "Metal1"):
        kept = db.Region(own(top, name)) - slot
        own(top, name).clear()
        own(top, name).insert(kept)
    assert closed_loops(db.Region(own(top, "Metal1"))) == []
    only_miss(check(save(layout, tmp_path / "gap.gds"), top.name), "no closed p+ ring outside the device")


def test_ring_that_leaves_out_one_dummy_fails(kit, layout, tmp_path):
    top = ShortRing().layout(layout, kit)
    results = check(save(layout, tmp_path / "short.gds"), top.name)
    assert [ok for _, ok, _ in results] == [True, True, False]
    assert results[2][2] == "no closed p+ ring encloses the device"


def test_n_plus_ring_fails(kit, layout, tmp_path):
    top = ringed(layout, kit)
    own(top, "pSD").clear()
    only_miss(check(save(layout, tmp_path / "nplus.gds"), top.name), "is not p+")


def test_ring_without_contacts_fails(kit, layout, tmp_path):
    top = ringed(layout, kit)
    own(top, "Cont").clear()
    only_miss(check(save(layout, tmp_path / "bare_ring.gds"), top.name), "no contacts on the bottom side")


def test_ring_missing_one_contact_fails(kit, layout, tmp_path):
    top = ringed(layout, kit)
    contacts = sorted(own(top, "Cont").each(), key=lambda shape: (shape.bbox().bottom, shape.bbox().left))
    own(top, "Cont").erase(contacts[3])
    only_miss(check(save(layout, tmp_path / "sparse.gds"), top.name), "contact gap of 0.520 um on the bottom side")


def test_ring_labelled_with_another_net_fails(kit, layout, tmp_path):
    top = ringed(layout, kit, net="VDD")
    path = save(layout, tmp_path / "vdd.gds")
    only_miss(check(path, top.name), "labelled VDD, not VSS")
    assert check(path, top.name, ground="VDD")[0][1]


def test_child_ring_joined_to_another_top_net_fails(kit, layout, tmp_path):
    Carrier(net="SUB").layout(layout, kit)
    results = check(save(layout, tmp_path / "carrier.gds"), "carrier")
    assert {(ok, reason) for _, ok, reason in results} == {(False, "the ring's net is labelled SUB, not VSS")}


# The child's own VSS text is one level down, and sign-off names nets from the top cell's texts only.
def test_child_ring_with_only_its_own_vss_text_fails(kit, layout, tmp_path):
    Carrier(joined=False).layout(layout, kit)
    results = check(save(layout, tmp_path / "carrier.gds"), "carrier")
    assert {(ok, reason) for _, ok, reason in results} == {(False, "no VSS text of the top cell on the ring's Metal1 net")}


def test_child_ring_with_one_via_level_missing_fails(kit, layout, tmp_path):
    top = Carrier().layout(layout, kit)
    own(top, "Via2").clear()
    results = check(save(layout, tmp_path / "carrier.gds"), "carrier")
    assert {reason for _, _, reason in results} == {"no VSS text of the top cell on the ring's Metal1 net"}


# CANNOT RUN
def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 40)
    with pytest.raises(CheckError, match="cannot read"):
        check(path, "hbt_pair_nx1")
    assert main([str(path), "hbt_pair_nx1"]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check(tmp_path / "absent.gds", "hbt_pair_nx1")
    assert main([str(tmp_path / "absent.gds"), "hbt_pair_nx1"]) == 2


def test_unknown_cell_fails(kit, layout, tmp_path):
    HbtPair(emitters=1).layout(layout, kit)
    path = save(layout, tmp_path / "pair.gds")
    with pytest.raises(CheckError, match="no cell 'nocell'"):
        check(path, "nocell")
    assert main([str(path), "nocell"]) == 2


def test_cell_without_the_device_fails(kit, layout, tmp_path):
    top = bare_ring(layout, kit)
    path = save(layout, tmp_path / "ring.gds")
    with pytest.raises(CheckError, match="holds no npn13G2"):
        check(path, top.name)
    assert main([str(path), top.name]) == 2
    assert main(["--all", str(tmp_path)]) == 2
