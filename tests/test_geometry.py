import klayout.db as db
import pytest

from konbrik import tech
from konbrik.canvas import Canvas
from konbrik.geometry import closed_loops, layer_region
from konbrik.primitives import HbtPair, MosMirror, Ring
from konbrik.primitives.finger import finger, riser


def instance_centres(top: db.Cell, name: str) -> list[float]:
    layout = top.layout()
    xs = [instance.dbbox().center().x for instance in top.each_inst() if layout.cell(instance.cell_index).basic_name() == name]
    return sorted(xs)


def centroids(xs, order):
    groups = {}
    for x, branch in zip(xs, order):
        groups.setdefault(branch, []).append(x)
    return {branch: sum(values) / len(values) for branch, values in groups.items()}


@pytest.mark.parametrize("ratios", [(1, 1), (1, 4), (4, 1), (1, 1, 2), (2, 1, 1), (3, 2)])
def test_mirror_branches_share_a_centroid(ratios, kit, layout):
    mirror = MosMirror(ratios=ratios, fingers=1 if 3 in ratios else 2)
    top = mirror.layout(layout, kit)
    xs = instance_centres(top, "pmos")
    order = mirror.order()
    assert len(xs) == len(order)
    found = centroids(xs, order)
    active = [found[branch] for branch in range(len(ratios))]
    assert max(active) - min(active) <= tech.GRID


def test_mirror_counts_follow_the_ratio(kit, layout):
    mirror = MosMirror(ratios=(1, 4), fingers=2, dummies=2)
    order = mirror.order()
    assert order.count(0) == 2 and order.count(1) == 8
    assert order[:2] == [None, None] and order[-2:] == [None, None]


def test_pair_sides_share_a_centroid(kit, layout):
    pair = HbtPair(emitters=4)
    top = pair.layout(layout, kit)
    xs = instance_centres(top, "npn13G2")
    found = centroids(xs, pair.order())
    assert abs(found["A"] - found["B"]) <= tech.GRID


@pytest.mark.parametrize("cell", [HbtPair(emitters=1), MosMirror(kind="n", ratios=(1, 2))])
def test_dummies_stand_at_both_ends(cell, kit, layout):
    top = cell.layout(layout, kit)
    order = cell.order()
    name = "npn13G2" if isinstance(cell, HbtPair) else "nmos"
    xs = instance_centres(top, name)
    dummy = [x for x, side in zip(xs, order) if side in ("D", None)]
    assert dummy[0] == xs[0] and dummy[-1] == xs[-1]
    assert len(dummy) == 2 * cell.dummies


def draw_ring(layout, kit, skip=None):
    top = layout.create_cell("ring")
    Ring(kind="p", ring=0.5, net="VSS").draw_around(Canvas(top, kit), 0.0, 0.0, 4.0, 3.0)
    if skip is not None:
        cut = db.Region(db.DBox(*skip).to_itype(layout.dbu))
        for name in ("Activ", "Metal1"):
            index = layout.find_layer(*tech.LAYERS[name])
            kept = db.Region(top.shapes(index)) - cut
            top.shapes(index).clear()
            top.shapes(index).insert(kept)
    return top


def test_drawn_ring_is_closed(kit, layout):
    top = draw_ring(layout, kit)
    assert len(closed_loops(layer_region(top, "Metal1"))) == 1
    assert len(closed_loops(layer_region(top, "Activ"))) == 1


def test_ring_with_one_segment_removed_is_open(kit, layout):
    top = draw_ring(layout, kit, skip=(4.0, 1.0, 4.5, 1.3))
    assert closed_loops(layer_region(top, "Metal1")) == []
    assert closed_loops(layer_region(top, "Activ")) == []


@pytest.mark.parametrize("cell", [HbtPair(emitters=1), MosMirror(kind="p"), MosMirror(kind="n", ratios=(1, 2))])
def test_every_cell_has_one_closed_tap_ring(cell, kit, layout):
    top = cell.layout(layout, kit)
    rings = [loop for loop in closed_loops(layer_region(top, "Metal1")) if loop.area() > 0]
    assert len(rings) == 1
    contacts = layer_region(top, "Cont") & db.Region(rings[0])
    assert contacts.count() > 20


# Under 0.3 um the PCell's stripes stop short of its Activ, so a riser must start at the stripe.
@pytest.mark.parametrize("w", [0.15, 0.29, 0.3, 1.0])
def test_riser_joins_its_stripe(w, kit, layout):
    top = layout.create_cell("finger")
    canvas = Canvas(top, kit)
    item = finger(canvas, "nmos", w, 0.13, 0.0, 0.0)
    for stripe, level in ((item.left, -1.0), (item.right, -1.6)):
        x = riser(canvas, stripe, level, 0.3)
        metal = layer_region(top, "Metal1")
        joined = [polygon for polygon in metal.each() if polygon.inside(db.DPoint(x, stripe.center().y).to_itype(layout.dbu))]
        assert len(joined) == 1
        assert joined[0].inside(db.DPoint(x, level + 0.01).to_itype(layout.dbu))


@pytest.mark.parametrize("ring", [0.3, 0.305, 0.465, 1.055, 2.0])
def test_ring_contacts_are_whole_squares(ring, kit, layout):
    top = layout.create_cell("ring")
    Ring(kind="p", ring=ring).draw_around(Canvas(top, kit), 0.1, 0.2, 3.1, 2.2)
    contacts = list(layer_region(top, "Cont").each())
    assert len(contacts) > 10
    assert {(polygon.bbox().width(), polygon.bbox().height()) for polygon in contacts} == {(160, 160)}


def test_snap_down_keeps_grid_values():
    assert [tech.snap_down(value) for value in (0.25, 0.3, 0.35, -0.25)] == [0.25, 0.3, 0.35, -0.25]
    assert [tech.snap_down(value) for value in (0.1525, -0.1525, 0.3049)] == [0.15, -0.155, 0.3]


def test_read_layout_refuses_a_missing_or_garbled_file(tmp_path):
    from konbrik.geometry import read_layout
    with pytest.raises(FileNotFoundError, match="no such file"):
        read_layout(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(ValueError, match="cannot read the layout"):
        read_layout(garbled)
