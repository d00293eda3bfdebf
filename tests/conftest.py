import klayout.db as db
import pytest

from konbrik import tech
from konbrik.cell import RuleError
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


def rejects(factory, field, words):
    """The factory must raise a RuleError on this field whose message holds these words."""
    with pytest.raises(RuleError) as raised:
        factory()
    assert raised.value.field == field
    assert words in str(raised.value)
