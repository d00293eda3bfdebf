import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import bank_table  # noqa: E402

DOC = Path(__file__).resolve().parents[1] / "doc" / "cmim_bank.md"


def write_run(folder: Path, corner: str, caps: list[float], extra: str = "") -> None:
    steps = [second - first for first, second in zip(caps, caps[1:])]
    lines = [f"cap_ff_code{code} = {cap}" for code, cap in enumerate(caps)]
    lines += [f"fixed_ff = {caps[0]}", f"msb_ratio = {(caps[16] - caps[0]) / (caps[1] - caps[0])}", f"min_step_ff = {min(steps)}"]
    (folder / corner).mkdir(parents=True, exist_ok=True)
    (folder / corner / "run.log").write_text("Circuit: bank\n" + "\n".join(lines) + "\n" + extra)


# An ideal bank of exactly 62.46 fF a unit reads back its hand values with no difference.
def test_ideal_bank_matches_its_hand_values():
    unit = bank_table.BANK.unit_ff
    assert unit == pytest.approx(62.464, abs=1e-3)  # 1.5 fF/um2 x 6.4^2 + 0.04 fF/um x 25.6 um
    caps = [(26 + code) * unit for code in range(32)]
    table = bank_table.code_table(caps, "a test")
    assert table[0].startswith("<!-- table written by python3 benches/bank_table.py from a test")
    assert table[3] == "| 0 | 1624.1 |  | 1624.1 | +0.0% |"
    assert table[3 + 31] == f"| 31 | {57 * unit:.1f} | 62.5 | {57 * unit:.1f} | +0.0% |"


def test_difference_has_the_sign_of_the_excess():
    unit = bank_table.BANK.unit_ff
    caps = [(26 + code) * unit * 1.03 for code in range(31)] + [57 * unit * 0.98]
    table = bank_table.code_table(caps, "a test")
    assert table[3].endswith("| +3.0% |") and table[3 + 31].endswith("| -2.0% |")


def test_corner_table_takes_each_corner_from_its_own_run(tmp_path):
    for scale, corner in zip((1.0, 1.1, 0.9, 1.12, 0.88), bank_table.CORNERS):
        write_run(tmp_path, corner, [scale * (1600 + 64 * code) for code in range(32)])
    runs = {corner: bank_table.figures(tmp_path / corner / "run.log") for corner in bank_table.CORNERS}
    table = bank_table.corner_table(runs, "a test")
    assert table[3] == "| MSB step over LSB step | 16.00 | 16.00 | 16.00 | 16.00 | 16.00 | 15.68 to 16.32 |"
    assert table[4] == "| Smallest step (fF) | 64.0 | 70.4 | 57.6 | 71.7 | 56.3 | at least 31.2 |"
    assert table[5] == "| Code 0 (fF) | 1600.0 |  |  |  |  | 1575.3 to 1672.7 at tt |"


def test_missing_run_or_code_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no bank run"):
        bank_table.figures(tmp_path / "tt" / "run.log")
    write_run(tmp_path, "tt", [1600 + 64 * code for code in range(31)] + [3600])
    values = bank_table.figures(tmp_path / "tt" / "run.log")
    del values["cap_ff_code17"]
    with pytest.raises(ValueError, match=r"codes \[17\]"):
        bank_table.codes(values)


def test_garbled_value_fails(tmp_path):
    write_run(tmp_path, "tt", [1600 + 64 * code for code in range(32)], extra="lsb_ff = 6x.2\n")
    with pytest.raises(ValueError, match="lsb_ff = 6x.2 is not a number"):
        bank_table.figures(tmp_path / "tt" / "run.log")


def test_tables_replace_only_the_marked_ones():
    text = "# Note\n\n<!-- table written by python3 benches/bank_table.py from old -->\n| a |\n|---|\n| 1 |\n\nText.\n\n<!-- table written by python3 benches/bank_table.py from old -->\n| b |\n\nEnd.\n"
    done = bank_table.replace(text, [["<!-- table written by python3 benches/bank_table.py from new -->", "| x |"], ["<!-- table written by python3 benches/bank_table.py from new -->", "| y |"]])
    assert done == "# Note\n\n<!-- table written by python3 benches/bank_table.py from new -->\n| x |\n\nText.\n\n<!-- table written by python3 benches/bank_table.py from new -->\n| y |\n\nEnd.\n"
    with pytest.raises(ValueError, match="holds 2 marked tables, not 1"):
        bank_table.replace(text, [["| x |"]])



def test_the_note_holds_both_marked_tables():
    assert DOC.read_text().count(bank_table.MARKER) == 2
