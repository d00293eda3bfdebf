import os
import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from konbrik import tech
from konbrik.primitives import HbtPair
from konbrik.write import gds

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "layout_picture.py"
sys.path.insert(0, str(ROOT / "benches"))

import layout_picture  # noqa: E402


def png_size(path: Path) -> tuple[int, int]:
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and data[12:16] == b"IHDR"
    return struct.unpack(">II", data[16:24])


@pytest.fixture(scope="module")
def pair_gds(tmp_path_factory, kit):
    cell = HbtPair(emitters=1)
    path = tmp_path_factory.mktemp("picture") / f"{cell.name}.gds"
    gds.write(cell, path, kit)
    return path, cell.name


def write_gds(path: Path, fill) -> Path:
    layout = db.Layout()
    layout.dbu = tech.DBU
    fill(layout, layout.create_cell("lone"))
    layout.write(str(path))
    return path


def failure(argv, capsys) -> str:
    assert layout_picture.main([str(word) for word in argv]) == 1
    return capsys.readouterr().err


# PICTURE
def test_picture_has_the_asked_width_and_the_cell_shape(pair_gds, tmp_path):
    path, name = pair_gds
    out = tmp_path / "pair.png"
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), name, str(out), "--width", "400"], capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT)}, timeout=60)
    assert done.returncode == 0, done.stderr
    width, height = png_size(out)
    assert width == 400 and 80 < height < 200  # the pair is 43 um wide and 12 um high
    assert out.stat().st_size < 150_000


def test_tall_cell_is_held_to_one_and_a_half_widths(tmp_path):
    path = write_gds(tmp_path / "tall.gds", lambda layout, cell: cell.shapes(layout.layer(*tech.LAYERS["Metal1"])).insert(db.DBox(0, 0, 1, 40)))
    assert layout_picture.main([str(path), "lone", str(tmp_path / "tall.png"), "--width", "200"]) == 0
    assert png_size(tmp_path / "tall.png") == (200, 300)


# REFUSALS
def test_missing_gds_fails(tmp_path, capsys):
    assert "no GDS file" in failure([tmp_path / "none.gds", "lone", tmp_path / "out.png"], capsys)
    assert not (tmp_path / "out.png").exists()


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n" * 8)
    assert "not a readable layout" in failure([path, "lone", tmp_path / "out.png"], capsys)


def test_missing_cell_fails_and_names_the_top_cells(pair_gds, tmp_path, capsys):
    path, name = pair_gds
    message = failure([path, "hbt_pair_nx9", tmp_path / "out.png"], capsys)
    assert "no cell hbt_pair_nx9" in message and name in message


def test_empty_cell_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "empty.gds", lambda layout, cell: None)
    assert "is empty" in failure([path, "lone", tmp_path / "out.png"], capsys)


def test_cell_without_shown_layers_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "text.gds", lambda layout, cell: cell.shapes(layout.layer(63, 0)).insert(db.DBox(0, 0, 1, 1)))
    assert "no shapes on the layers" in failure([path, "lone", tmp_path / "out.png"], capsys)


@pytest.mark.parametrize("argv", [["--width", "20"], ["--width", "wide"]])
def test_bad_width_fails(pair_gds, tmp_path, argv):
    path, name = pair_gds
    with pytest.raises(SystemExit) as raised:
        layout_picture.main([str(path), name, str(tmp_path / "out.png"), *argv])
    assert raised.value.code == 2


def test_subprocess_reports_missing_gds(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds"), "lone", str(tmp_path / "out.png")],
                          capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)}, timeout=60)
    assert done.returncode == 1 and "no GDS file" in done.stderr
