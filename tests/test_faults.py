import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
CONFIG = ROOT / "signoff" / "elliptic_lpf.toml"
MSB = ("msb_bandwidth", "msb_half_bandwidth", "msb_one_bank")

# The probe lists which bank design each capacitor instance of the filter takes.
PROBE = """
import json
from konbrik.blocks.elliptic_lpf import EllipticLpf
from konbrik.primitives import CmimBank

block = EllipticLpf()
banks = {line.split()[0][1:]: line.split()[-1] for line in block.netlist() if line.split()[-1].startswith("cmim_bank")}
cells = {item.name: item.spice() for item in block.parts().values() if isinstance(item, CmimBank)}
print(json.dumps({"banks": banks, "cells": cells}))
"""


# RUNNING
def patched(tmp_path: Path, fault: str | None) -> Path:
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "konbrik", copy / "konbrik", ignore=shutil.ignore_patterns("__pycache__"))
    if fault:
        done = subprocess.run(["patch", "-p1", "--batch", "-i", str(FAULTS / f"{fault}.patch")], cwd=copy,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return copy


def probe(copy: Path) -> dict:
    done = subprocess.run([sys.executable, "-c", PROBE], cwd=copy, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(copy)})
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def msb(spice: str) -> tuple[int, str]:
    """Units on the bottom plate net F4 and the width of the MSB switch MS4."""
    units = len(re.findall(r"^XC\S+ O F4 cap_cmim ", spice, re.M))
    width = re.search(r"^XMS4 .* w=(\S+)", spice, re.M)[1]
    return units, width


def banks_by_msb(found: dict) -> dict[str, tuple[int, str]]:
    return {name: msb(found["cells"][cell]) for name, cell in found["banks"].items()}


# PATCHES
@pytest.mark.parametrize("fault", MSB)
def test_patch_says_it_is_a_test_bug(fault):
    text = (FAULTS / f"{fault}.patch").read_text()
    assert text.startswith("Deliberate test bug: ")
    assert text.index("Deliberate test bug") < text.index("\n--- a/")


@pytest.mark.parametrize("fault", MSB)
def test_fault_entry(fault):
    entries = {entry.get("name"): entry for entry in tomllib.loads(CONFIG.read_text())["fault"]}
    entry = entries[fault]
    assert entry["patch"] == f"tests/faults/{fault}.patch"
    assert entry["fails"] == "spec:bandwidth/schematic"
    assert entry["build"] == "make schematics"


# BANKS OF THE FILTER
def test_clean_banks(tmp_path):
    found = probe(patched(tmp_path, None))
    assert banks_by_msb(found) == {name: (16, "8u") for name in ("C1P", "C2P", "CFP", "C1N", "C2N", "CFN")}


@pytest.mark.parametrize("fault, units, width", [("msb_bandwidth", 32, "16u"), ("msb_half_bandwidth", 8, "4u")])
def test_shared_msb_fault_changes_every_bank(tmp_path, fault, units, width):
    found = probe(patched(tmp_path, fault))
    assert set(found["banks"].values()) == {"cmim_bank_u6p4_f26"}
    assert banks_by_msb(found) == {name: (units, width) for name in ("C1P", "C2P", "CFP", "C1N", "C2N", "CFN")}


def test_one_bank_fault_changes_c1p_alone(tmp_path):
    found = probe(patched(tmp_path, "msb_one_bank"))
    assert found["banks"]["C1P"] == "cmim_bank_u6p4_f26_m8"
    expected = {name: (16, "8u") for name in ("C2P", "CFP", "C1N", "C2N", "CFN")} | {"C1P": (8, "4u")}
    assert banks_by_msb(found) == expected
