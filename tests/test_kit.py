import klayout.db as db
import pytest

from konbrik import tech
from konbrik.kit import Kit, KitError


def test_unknown_kit_name_fails():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_missing_kit_folder_fails(tmp_path):
    with pytest.raises(KitError, match="no SG13G2 PCell library"):
        Kit(pdk_root=str(tmp_path))


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()


def test_library_that_is_not_loaded_fails(kit):
    with pytest.raises(KitError, match="did not load"):
        kit._load("SG13_nolib")


def test_unknown_pcell_fails(kit, layout):
    with pytest.raises(KitError, match="no PCell"):
        kit.device(layout, "npn99", {})


def test_pcell_places_with_its_parameters(kit, layout):
    cell = kit.device(layout, "npn13G2", {"Nx": 4})
    emitters = db.Region(cell.begin_shapes_rec(layout.find_layer(33, 0))).merged()
    assert emitters.count() == 4
    assert tech.snap(cell.dbbox().width()) == pytest.approx(6.7 + 3 * 1.85)
