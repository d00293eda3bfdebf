import pytest

import draw_sizes
from konbrik.blocks import HbtOpamp
from konbrik.primitives import CmimBank, GuardRing, HbtPair, Mim, MosMirror, MosRow, RppdArray


def test_draw_gives_legal_distinct_cells_of_every_primitive():
    cells = draw_sizes.draw(11, 16)
    assert len(cells) == 16
    assert len({cell.name.lower() for cell in cells}) == 16
    assert {type(cell) for cell in cells} == {CmimBank, GuardRing, HbtPair, MosMirror, MosRow, RppdArray, Mim, HbtOpamp}
    for cell in cells:
        cell.check()


def test_every_bank_has_a_run_of_its_own():
    cells = draw_sizes.draw(11, 16)
    runs = draw_sizes.batches(cells)
    banks = [cell for cell in cells if isinstance(cell, CmimBank)]
    assert len(runs) == 1 + len(banks) and len(banks) == 2
    assert not any(isinstance(cell, CmimBank) for cell in runs[0])
    assert [run for run in runs[1:]] == [[bank] for bank in banks]
    assert sorted(cell.name for run in runs for cell in run) == sorted(cell.name for cell in cells)


def test_draw_from_one_sampler():
    cells = draw_sizes.draw(4, 6, (draw_sizes.mos_row_cell,))
    assert len(cells) == 6 and {type(cell) for cell in cells} == {MosRow}
    assert sum(count % 2 for cell in cells for count in cell.counts) >= 1
    assert max(len(cell.devices) for cell in cells) > 1


def test_unknown_sampler_is_refused():
    with pytest.raises(SystemExit):
        draw_sizes.main(["--seed", "1", "--only", "unknown_cell"])


def test_draw_repeats_with_its_seed():
    assert draw_sizes.draw(5, 5) == draw_sizes.draw(5, 5)
    assert draw_sizes.draw(5, 5) != draw_sizes.draw(6, 5)


def report(drc="pass", lvs="pass", cover="pass", skip=()):
    items = {
        "drc": [{"name": "a", "status": drc}, {"name": "b", "status": "pass"}],
        "lvs": [{"name": "a", "status": lvs}, {"name": "b", "status": "pass"}],
        "lef": [{"name": "a/cover", "status": cover}, {"name": "a/pins", "status": "pass"},
                {"name": "b/cover", "status": "pass"}],
    }
    return {"checks": {check: {"items": [item for item in found if item["name"] not in skip]} for check, found in items.items()}}


def test_a_clean_report_scores_clean():
    assert draw_sizes.outcomes(report(), ["a", "b"]) == {name: {"drc": True, "lvs": True, "lef": True} for name in "ab"}


@pytest.mark.parametrize("values, check", [({"drc": "fail"}, "drc"), ({"lvs": "fail"}, "lvs"), ({"cover": "fail"}, "lef")])
def test_one_failed_item_fails_its_check(values, check):
    found = draw_sizes.outcomes(report(**values), ["a", "b"])
    assert found["a"][check] is False
    assert sum(found["a"].values()) == 2
    assert all(found["b"].values())


def test_a_cell_that_a_check_left_out_fails_it():
    found = draw_sizes.outcomes(report(skip=("b",)), ["a", "b"])
    assert found["b"] == {"drc": False, "lvs": False, "lef": True}


def test_a_report_without_a_check_raises():
    broken = report()
    del broken["checks"]["lvs"]
    with pytest.raises(ValueError, match="no lvs check"):
        draw_sizes.outcomes(broken, ["a"])
    broken = report()
    broken["checks"]["drc"]["items"] = "garbled"
    with pytest.raises(ValueError, match="no items"):
        draw_sizes.outcomes(broken, ["a"])


def test_configuration_lists_every_cell():
    cells = draw_sizes.draw(3, 5)
    text = draw_sizes.configuration(cells)
    assert 'kit = "ihp-sg13g2"' in text
    assert [line.split('"')[1] for line in text.splitlines() if line.startswith("name = ")] == [cell.name for cell in cells]
