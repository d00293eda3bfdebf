import math
from pathlib import Path

import pytest

from test_trim import bench, figures, ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "ideal_noise_resistor.sp"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15  # ngspice's default 27 C
BAND = (1e3, 1e6)


def run(tmp_path: Path, settings: str = "", **params) -> tuple[dict[str, float], str]:
    """The lone-resistor deck with its .param values and control settings overridden."""
    lines = DECK.read_text().splitlines()
    at = next(index for index, line in enumerate(lines) if line.startswith(".param"))
    lines[at + 1:at + 1] = [f".param {name} = {value!r}" for name, value in params.items()]
    text = "\n".join(lines).replace("set num_threads=1", f"set num_threads=1\n{settings}")
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    log = ngspice(deck)
    return figures(log), log


def dbm(volts_squared: float) -> float:
    return 10 * math.log10(volts_squared / 50 / 1e-3)


# HAND VALUES
# 4kTR over 1 kHz to 1 MHz: 10 kOhm gives 1.656e-10 V2, -84.80 dBm, and 40 kOhm 6.02 dB more.
# The RC low-pass (fc = 1 MHz) on the drive raises the density to 4kTR (1 + (f/fc)^2), which
# adds (f2^3 - f1^3) / 3 fc^2 = 333 kHz to the band, 1.25 dB in all. At 20 points a decade
# ngspice's inoise_total reads 0.13 dB low here, so the tolerance also catches its use.
def flat(ohms: float) -> float:
    return dbm(4 * BOLTZMANN * KELVIN * ohms * (BAND[1] - BAND[0]))


def shaped(ohms: float, corner: float) -> float:
    low, high = BAND
    return dbm(4 * BOLTZMANN * KELVIN * ohms * (high - low + (high ** 3 - low ** 3) / (3 * corner ** 2)))


# NOISE AGAINST 4kTR
@pytest.mark.parametrize("ohms", [10e3, 40e3])
def test_lone_resistor_against_4ktr(tmp_path, ohms):
    found, log = run(tmp_path, r_noise=ohms)
    assert found["noise_in_dbm"] == pytest.approx(flat(ohms), abs=0.05), log
    assert flat(40e3) - flat(10e3) == pytest.approx(6.02, abs=0.01)


def test_shaped_density_against_its_integral(tmp_path):
    resistance, capacitance = 15.9155e3, 10e-12
    corner = 1 / (2 * math.pi * resistance * capacitance)
    found, log = run(tmp_path, r_filter=resistance, c_filter=capacitance)
    assert shaped(10e3, corner) - flat(10e3) == pytest.approx(1.25, abs=0.01)
    assert found["noise_in_dbm"] == pytest.approx(shaped(10e3, corner), abs=0.05), log


# OFFSET
@pytest.mark.parametrize("volts", [2e-3, -0.7e-3])
def test_known_offset_in_both_signs(tmp_path, volts):
    found, log = run(tmp_path, offset=volts)
    assert found["offset_in_mv"] == pytest.approx(volts * 1e3, abs=1e-6), log


@pytest.mark.parametrize("volts", [0.5e-3, -0.3e-3])
def test_bench_offset_on_the_stand_in(tmp_path, volts):
    found, log = bench(tmp_path, input_offset=volts)
    assert found["bw_code"] == 14, log
    assert found["offset_in_mv"] == pytest.approx(volts * 1e3, abs=1e-6)
    assert "noise_in_dbm" in found


# MISSING OR GARBLED RESULTS
def test_noiseless_circuit_prints_no_noise_figure(tmp_path):
    found, log = run(tmp_path, noisy=0)
    assert "no noise figure" in log
    assert "noise_in_dbm" not in found
    assert found["offset_in_mv"] == pytest.approx(0, abs=1e-9)


# A negative resistor has a negative thermal density, as a fully-on nfet_g5v0d10v5 of the kit does.
def test_negative_density_prints_no_noise_figure(tmp_path):
    found, log = run(tmp_path, r_noise=-10e3)
    assert "no noise figure" in log
    assert "noise_in_dbm" not in found


def test_missing_source_prints_no_figure(tmp_path):
    found, log = run(tmp_path, "set input_source = vnone")
    assert "no offset figure" in log and "no noise figure" in log
    assert found == {}
