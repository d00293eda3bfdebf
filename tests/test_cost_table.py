import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from cost_table import TableError, by_bench, by_figure, compare, logs, main, report, same  # noqa: E402


def run(folder: Path, bench: str, name: str, text: str, start: float, end: float, log: str = "run.log") -> None:
    place = folder / "spec" / bench / name
    place.mkdir(parents=True, exist_ok=True)
    (place / f"{log}.cmd").write_text("ngspice -b run.sp\n")
    (place / log).write_text(text)
    os.utime(place / f"{log}.cmd", (start, start))
    os.utime(place / log, (end, end))


def two_runs(folder: Path, first: str = "f3db_khz = 597.3\nac_runs = 5\n", second: str = "f3db_khz = 601.3\n",
             spans: tuple = (40.0, 70.0)) -> Path:
    run(folder, "ac", "tt", first, 1000.0, 1000.0 + spans[0])
    run(folder, "ac", "slow_cold", second, 2000.0, 2000.0 + spans[1])
    run(folder, "opamp1", "tt", "ugb_mhz = 21.9\n", 3000.0, 3012.0, log="command.log")
    return folder


# FOURTH DIGIT
@pytest.mark.parametrize("before, after, equal", [
    (1.2340, 1.2344, True), (1.2340, 1.2346, False), (1.2346, 1.2340, False), (597.32, 597.38, False),
    (597.32, 597.36, True), (-4.1e-9, -8.8e-7, False), (0.0, 0.0, True), (0.0, 1e-12, False)])
def test_fourth_digit(before, after, equal):
    assert same(before, after) is equal


# RUN TIME
def test_time_by_bench_in_both_orders(tmp_path):
    for spans in ((40.0, 70.0), (70.0, 40.0)):
        folder = two_runs(tmp_path / f"{spans[0]:.0f}", spans=spans)
        assert by_bench(logs(folder)) == {"ac": (2, 110.0), "opamp1": (1, 12.0)}


def test_run_that_did_not_end_fails(tmp_path):
    folder = two_runs(tmp_path)
    (folder / "spec" / "ac" / "tt" / "run.log").unlink()
    with pytest.raises(TableError, match="did not end"):
        logs(folder)


def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(TableError, match="no spec folder"):
        logs(tmp_path)


# FIGURES
def test_equal_figures_leave_no_row_and_counts_are_left_out(tmp_path):
    before = logs(two_runs(tmp_path / "before"))
    after = logs(two_runs(tmp_path / "after", first="f3db_khz = 597.31\nac_runs = 3\n"))
    assert compare(before, after) == []


def test_differing_missing_and_new_figures_are_rows(tmp_path):
    before = logs(two_runs(tmp_path / "before", second="f3db_khz = 601.3\ngain_db = 35.97\n"))
    after = logs(two_runs(tmp_path / "after", first="f3db_khz = 598.3\nidd_ua = 153.2\n"))
    assert compare(before, after) == [("ac", "slow_cold", "gain_db", 35.97, None),
                                      ("ac", "tt", "f3db_khz", 597.3, 598.3), ("ac", "tt", "idd_ua", None, 153.2)]


def test_run_on_one_side_only_fails(tmp_path):
    before = logs(two_runs(tmp_path / "before"))
    after = two_runs(tmp_path / "after")
    run(after, "ac", "fast_hot", "f3db_khz = 594.9\n", 10.0, 20.0)
    with pytest.raises(TableError, match="one side only: ac/fast_hot"):
        compare(before, logs(after))


@pytest.mark.parametrize("text, words", [("f3db_khz = 5x7\n", "unreadable"), ("f3db_khz = 1\nf3db_khz = 2\n", "twice"),
                                         ("f3db_khz = nan\n", "is nan")])
def test_garbled_figure_fails(tmp_path, text, words):
    before = logs(two_runs(tmp_path / "before"))
    after = logs(two_runs(tmp_path / "after", first=text))
    with pytest.raises(TableError, match=words):
        compare(before, after)


# The larger of two changes is named whichever run holds it.
@pytest.mark.parametrize("texts, run", [(("f3db_khz = 598.3\n", "f3db_khz = 611.3\n"), "slow_cold"),
                                        (("f3db_khz = 610.3\n", "f3db_khz = 602.3\n"), "tt")])
def test_largest_change_in_both_orders(tmp_path, texts, run):
    before = logs(two_runs(tmp_path / "before"))
    after = logs(two_runs(tmp_path / "after", first=texts[0], second=texts[1]))
    rows = by_figure(before, after, {"ac"})
    assert [row[:4] for row in rows] == [("ac", "f3db_khz", 2, 0)]
    assert rows[0][4][1] == run


def test_missing_figure_is_the_largest_change(tmp_path):
    before = logs(two_runs(tmp_path / "before", second="f3db_khz = 601.3\ngain_db = 35.97\n"))
    after = logs(two_runs(tmp_path / "after", first="f3db_khz = 697.3\n"))
    rows = {row[1]: row for row in by_figure(before, after, {"ac", "opamp1"})}
    assert rows["gain_db"][2:4] == (1, 0) and rows["gain_db"][4][1:] == ("slow_cold", 35.97, None)
    assert rows["f3db_khz"][2:4] == (2, 1) and rows["ugb_mhz"][2:] == (1, 1, None)


def test_report_and_command_line(tmp_path, capsys):
    before = two_runs(tmp_path / "before")
    after = two_runs(tmp_path / "after", first="f3db_khz = 598.3\n", spans=(20.0, 35.0))
    text = report(before, after, "two test runs", {"ac"})
    assert "| ac | 2 | 110 | 55 | 0.50 |" in text
    assert "| ac | f3db_khz | 2 | 1 | tt, 597.3, 598.3 |" in text
    assert "ugb_mhz" not in text
    assert main([str(before), str(after), "--source", "x"]) == 0
    assert "| opamp1 | ugb_mhz | 1 | 1 | none |" in capsys.readouterr().out
    assert main([str(before), str(tmp_path / "none"), "--source", "x"]) == 1
    assert "no spec folder" in capsys.readouterr().err
