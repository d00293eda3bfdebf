import klayout.db as db
import pytest

from konbrik import tech
from konbrik.kit import default_kit


@pytest.fixture(scope="session")
def kit():
    return default_kit()


@pytest.fixture
def layout():
    fresh = db.Layout()
    fresh.dbu = tech.DBU
    fresh.technology_name = "sg13g2"
    return fresh
