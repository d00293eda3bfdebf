import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lpf_table  # noqa: E402

DOC = Path(__file__).resolve().parents[1] / "doc" / "elliptic_lpf.md"


def test_corner_table_reads_each_figure_in_its_column():
    runs = {"tt": {"f3db_khz": 597.35, "bw_code": 11}, "slow_cold": {"f3db_khz": 601.04, "bw_code": 4}}
    table = lpf_table.corner_table(runs, ["tt", "slow_cold"], [("f3db", "f3db_khz", "{:.1f}"), ("code", "bw_code", "{:.0f}")], "a test")
    assert table[0].startswith("<!-- table written by python3 benches/lpf_table.py from a test")
    assert table[3] == "| f3db | 597.4 | 601.0 |"
    assert table[4] == "| code | 11 | 4 |"


def test_tail_is_printed_in_millivolts():
    assert lpf_table.cell({"tail_min_v": 0.1378}, "tail_min_v", "1000", "tt") == "138"


def test_missing_figure_names_its_run():
    with pytest.raises(ValueError, match="the fast_hot run printed no idd_ua"):
        lpf_table.cell({"f3db_khz": 600.0}, "idd_ua", "{:.1f}", "fast_hot")


def test_run_table_labels_the_input_common_mode():
    table = lpf_table.run_table({"tt": {"bw_code": 11}, "tt_vicm_0.85": {"bw_code": 12}}, [("code", "bw_code", "{:.0f}")], "a test")
    assert table[3:] == ["| tt, 0.90 V | 11 |", "| tt, 0.85 V | 12 |"]


def test_spread_of_unequal_samples_in_either_order():
    values = [598.0, 601.5, 603.0]
    for order in (values, values[::-1]):
        samples = [{name: 1.0 for _, name in lpf_table.SPREAD} | {"f3db_khz": value} for value in order]
        samples[0]["gain_db"] = 36.5  # the stdev of the others stays 0 but for these
        line = lpf_table.spread_table(samples, "a test")[3]
        assert line == f"| -3 dB bandwidth (kHz) | 598.00 | {statistics.mean(values):.2f} | 603.00 | {statistics.stdev(values):.2f} |"


def test_a_sample_without_a_figure_fails():
    samples = [{name: 1.0 for _, name in lpf_table.SPREAD} for _ in range(3)]
    del samples[1]["offset_in_mv"]
    with pytest.raises(ValueError, match="1 mismatch samples printed no offset_in_mv"):
        lpf_table.spread_table(samples, "a test")


def test_the_note_holds_one_marked_place_per_table():
    markers = [line for line in DOC.read_text().splitlines() if line.startswith(lpf_table.MARKER)]
    assert len(markers) == 6


def test_network_table_gives_kit_values():
    lpf = lpf_table.EllipticLpf()
    table = lpf_table.network_table(lpf)
    length, ohms, count = lpf.resistors()["R"]
    assert table[3] == f"| R2, R3 | {count} of {length:g} µm | {count * ohms / 1e3:.1f} kΩ |"
    assert ohms == pytest.approx(260 * 10 / 0.512 + 140)
