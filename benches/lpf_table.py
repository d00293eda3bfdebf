"""Writes the figure tables of doc/elliptic_lpf.md from the bench runs that a sign-off run leaves."""

import argparse
import statistics
import sys
from pathlib import Path

from bank_table import figures, replace

from konbrik.blocks.elliptic_lpf import EllipticLpf
from konbrik.blocks.trim import BW_BITS, GAIN_BITS
from konbrik.filters.synthesis import unit_resistance

CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold")
SAMPLES = 30
GENERATOR = "python3 benches/lpf_table.py"
MARKER = f"<!-- table written by {GENERATOR}"

# label, figure, format
AC_ROWS = [
    ("Bandwidth code (of 0 to 31)", "bw_code", "{:.0f}"),
    ("Codes left below, above", ("bw_left_low", "bw_left_high"), "{:.0f}, {:.0f}"),
    ("-3 dB bandwidth (kHz)", "f3db_khz", "{:.1f}"),
    ("Gain code (of 0 to 7)", "gain_code", "{:.0f}"),
    ("Codes left below, above", ("gain_left_low", "gain_left_high"), "{:.0f}, {:.0f}"),
    ("Gain at 10 kHz (dB)", "gain_db", "{:.2f}"),
    ("Attenuation at 2 MHz (dB)", "att_2mhz_db", "{:.1f}"),
    ("Attenuation at 3 MHz (dB)", "att_3mhz_db", "{:.1f}"),
    ("Passband peaking (dB)", "peaking_db", "{:.2f}"),
    ("Supply current (uA)", "idd_ua", "{:.1f}"),
    ("Lowest summing node (V)", "summing_min_v", "{:.3f}"),
    ("Lowest tail (mV)", "tail_min_v", "1000"),
    ("Worst output common mode (mV from 0.70 V)", "output_cm_worst_mv", "{:.1f}"),
    ("AC runs (bandwidth, gain)", ("ac_runs", "bw_runs", "gain_runs"), "{:.0f} ({:.0f}, {:.0f})"),
    ("Input noise, 1 kHz to 1 MHz (dBm)", "noise_in_dbm", "{:.2f}"),
]
TRAN_ROWS = [
    ("1 dB compression, output (mVpp)", "p1db_out_mvpp", "{:.0f}"),
    ("1 dB compression, input (mVpp)", "p1db_in_mvpp", "{:.1f}"),
    ("Op-amp 3 outputs, lowest and highest (V)", ("opamp3_low_v", "opamp3_high_v"), "{:.3f}, {:.3f}"),
    ("Op-amp 2 outputs, lowest and highest (V)", ("opamp2_low_v", "opamp2_high_v"), "{:.3f}, {:.3f}"),
    ("Peak differential swing of op-amps 1, 2, 3 (mV)", ("opamp1_peak_mv", "opamp2_peak_mv", "opamp3_peak_mv"), "{:.0f}, {:.0f}, {:.0f}"),
    ("Transient runs", "tran_runs", "{:.0f}"),
]
STARTUP_ROWS = [
    ("Start-up from the en edge (us)", "startup_en_us", "{:.2f}"),
    ("Start-up from the supply reaching 1.2 V (us)", "startup_supply_us", "{:.2f}"),
    ("Supply current with en low (uA)", "idd_off_ua", "{:.3f}"),
]
SPREAD = [("-3 dB bandwidth (kHz)", "f3db_khz"), ("Attenuation at 2 MHz (dB)", "att_2mhz_db"),
          ("Attenuation at 3 MHz (dB)", "att_3mhz_db"), ("Gain at 10 kHz (dB)", "gain_db"),
          ("Passband peaking (dB)", "peaking_db"), ("Bandwidth code", "bw_code"), ("Gain code", "gain_code"),
          ("Input offset (mV)", "offset_in_mv"), ("Input noise (dBm)", "noise_in_dbm")]


def cell(values: dict, figure, form: str, where: str) -> str:
    names = figure if isinstance(figure, tuple) else (figure,)
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"the {where} run printed no {', '.join(missing)}")
    if form == "1000":
        return f"{1000 * values[names[0]]:.0f}"
    return form.format(*(values[name] for name in names))


def corner_table(runs: dict, columns: list[str], rows: list, source: str) -> list[str]:
    lines = [f"{MARKER} from {source} -->", "| Figure | " + " | ".join(columns) + " |", "|---|" + "---|" * len(columns)]
    for label, figure, form in rows:
        lines.append(f"| {label} | " + " | ".join(cell(runs[column], figure, form, column) for column in columns) + " |")
    return lines


def spread_table(samples: list[dict], source: str) -> list[str]:
    lines = [f"{MARKER} from {source} -->", "| Figure | Least | Mean | Greatest | Sigma |", "|---|---|---|---|---|"]
    for label, name in SPREAD:
        values = [run[name] for run in samples if name in run]
        if len(values) != len(samples):
            raise ValueError(f"{len(samples) - len(values)} mismatch samples printed no {name}")
        lines.append(f"| {label} | {min(values):.2f} | {statistics.mean(values):.2f} | {max(values):.2f} | "
                     f"{statistics.stdev(values):.2f} |")
    return lines


def run_table(runs: dict, columns: list, source: str) -> list[str]:
    """One line a run, one column a figure."""
    lines = [f"{MARKER} from {source} -->", "| Run | " + " | ".join(label for label, _, _ in columns) + " |",
             "|---|" + "---|" * len(columns)]
    for where, values in runs.items():
        corner, _, level = where.partition("_vicm_")
        lines.append(f"| {corner}, {level or '0.90'} V | " + " | ".join(cell(values, figure, form, where) for _, figure, form in columns) + " |")
    return lines


INPUT_CM = [("Bandwidth code", "bw_code", "{:.0f}"), ("f3db (kHz)", "f3db_khz", "{:.1f}"), ("Gain (dB)", "gain_db", "{:.2f}"),
            ("2 MHz (dB)", "att_2mhz_db", "{:.1f}"), ("3 MHz (dB)", "att_3mhz_db", "{:.1f}"), ("Peaking (dB)", "peaking_db", "{:.2f}"),
            ("Lowest summing node (V)", "summing_min_v", "{:.3f}"), ("Lowest tail (mV)", "tail_min_v", "1000")]


def network_table(lpf: EllipticLpf) -> list[str]:
    """Units and tt values of the network, from the synthesis' model of the kit's rppd."""
    lines = [f"{MARKER} from the synthesis -->", "| Element | Units | Value at tt |", "|---|---|---|"]
    resistors = lpf.resistors()
    for label, name in (("R2, R3", "R"), ("R1, R6", "R1"), ("R4", "R4"), ("RF", "RF")):
        length, ohms, count = resistors[name]
        lines.append(f"| {label} | {count} of {length:g} µm | {ohms * count / 1e3:.1f} kΩ |")
    gain = lpf.gain_bank()
    length = gain.array().l
    unit = unit_resistance(length)
    segments = ", ".join(str(units) for units in gain.segments[:-1]) + f" and {gain.segments[-1]}"
    high, low = (unit * gain.ohms(code) / gain.unit for code in (2 ** GAIN_BITS - 1, 0))
    lines.append(f"| RX | {gain.base} of {length:g} µm and segments of {segments} units | "
                 f"{high / 1e3:.1f} to {low / 1e3:.1f} kΩ over the gain code |")
    bank = lpf.bank()
    step = bank.unit_ff
    top = 2 ** BW_BITS - 1
    lines.append(f"| C1, C2, CF | {bank.fixed} fixed units and the code of {step:.1f} fF units | "
                 f"{bank.fixed * step / 1e3:.2f} to {(bank.fixed + top) * step / 1e3:.2f} pF over the bandwidth code |")
    return lines


def runs_of(folder: Path, names: list[str]) -> dict:
    return {name: figures(folder / name / "run.log") for name in names}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--runs", default="build/signoff/elliptic_lpf/spec", help="the spec folder of a sign-off run")
    parser.add_argument("--doc", default="doc/elliptic_lpf.md")
    parser.add_argument("--source", required=True, help="the run that made the figures, as the document names it")
    args = parser.parse_args(argv)

    runs = Path(args.runs)
    ac = runs / "ac"
    corners = runs_of(ac, list(CORNERS))
    samples = list(runs_of(ac, [f"tt_sample_{index}" for index in range(1, SAMPLES + 1)]).values())
    input_cm = runs_of(ac, [f"{corner}_vicm_{level}" for corner in CORNERS for level in ("0.85", "0.95")])
    compression = runs_of(runs / "tran", [f"{corner}{level}" for corner in CORNERS for level in ("", "_vicm_0.85", "_vicm_0.95")])
    tables = [network_table(EllipticLpf()), corner_table(corners, list(CORNERS), AC_ROWS, args.source), run_table(input_cm, INPUT_CM, args.source),
              spread_table(samples, args.source),
              run_table(compression, TRAN_ROWS, args.source),
              corner_table(runs_of(runs / "startup", list(CORNERS)), list(CORNERS), STARTUP_ROWS, args.source)]
    doc = Path(args.doc)
    doc.write_text(replace(doc.read_text(), tables, MARKER))
    print(f"{doc}: {len(tables)} tables from {args.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
