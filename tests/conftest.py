import re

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


KIT_MODELS = {"npn13G2", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


def kit_devices_only(text: str) -> None:
    """Every instance of a SPICE view is a kit device or a subcircuit that the view defines."""
    subcircuits = set(re.findall(r"^\.subckt (\S+)", text, re.M))
    for line in text.splitlines():
        if not line or line.startswith(("*", ".")):
            continue
        assert line[0] == "X", f"not a subcircuit instance: {line}"
        model = [word for word in line.split() if "=" not in word][-1]
        assert model in KIT_MODELS or model in subcircuits, line
