import math

import pytest

from konbrik.filters.elliptic import Response, pole_figures, pole_pair, scale_factor, scaled, thesis

TWO_PI = 2 * math.pi


def low_pass(frequency: float) -> Response:
    return Response((), (-TWO_PI * frequency,))


def second_order(frequency: float, q: float) -> Response:
    return Response((), pole_pair(TWO_PI * frequency, q))


# THESIS FUNCTION
def test_thesis_pole_figures():
    omega0, q = pole_figures(thesis().poles[0])
    by_hand = math.sqrt(1.11e6**2 + 3.88e6**2)  # 4.0357e6 rad/s
    assert omega0 == pytest.approx(by_hand, rel=1e-12)
    assert q == pytest.approx(by_hand / (2 * 1.11e6), rel=1e-12)
    assert omega0 == pytest.approx(4.036e6, abs=0.001e6)
    assert q == pytest.approx(1.818, abs=0.001)


def test_thesis_f3db():
    assert thesis().f3db() == pytest.approx(692e3, abs=1e3)


def test_thesis_edge_and_stop_band():
    response = thesis()
    assert response.gain_db(600e3) == pytest.approx(-0.5, abs=0.05)
    assert response.attenuation(3e6) == pytest.approx(42.3, abs=0.1)


def test_notch_on_the_zeros():
    assert thesis().notch() == pytest.approx(1.26e7 / TWO_PI, rel=1e-12)
    assert thesis().notch() == pytest.approx(2.005e6, abs=1e3)


# SCALED FUNCTION
def test_scale_factor():
    assert scale_factor() == pytest.approx(0.856, abs=0.002)


def test_scaled_keeps_zeros_and_q():
    response = scaled()
    assert response.f3db() == pytest.approx(600e3, abs=1.0)
    assert response.zeros == thesis().zeros
    assert pole_figures(response.poles[0])[1] == pytest.approx(1.82, abs=0.005)
    assert response.notch() == pytest.approx(2.005e6, abs=1e3)


def test_scaled_attenuation_at_3mhz():
    w0 = 0.856 * math.sqrt(1.11e6**2 + 3.88e6**2)
    q = 1.818
    wz = 1.26e7
    p3 = 0.856 * 2.47e6

    def by_hand(frequency):
        w = TWO_PI * frequency
        biquad = (wz**2 - w**2) / math.hypot(w0**2 - w**2, w * w0 / q) * w0**2 / wz**2
        return 20 * math.log10(abs(biquad) * p3 / math.hypot(p3, w))

    expected = by_hand(10e3) - by_hand(3e6)  # 46.43 dB
    assert expected == pytest.approx(46.4, abs=0.2)
    assert scaled().attenuation(3e6) == pytest.approx(46.4, abs=0.2)


def test_scaled_biquad_gain():
    omega0, _ = pole_figures(scaled().poles[0])
    assert omega0 == pytest.approx(0.856 * 4.0357e6, rel=0.003)
    assert 20 * math.log10((1.26e7 / omega0) ** 2) == pytest.approx(22.5, abs=0.1)


def test_scaled_peaking():
    assert scaled().peaking() == pytest.approx(0.16, abs=0.02)


# FIGURES ON KNOWN RESPONSES
def test_first_order_f3db():
    assert low_pass(100e3).f3db() == pytest.approx(100e3, abs=1.0)


def test_f3db_takes_the_first_crossing():
    # Falls through -3 dB near 100 kHz, then a Q of 50 at 1 MHz lifts it back above.
    response = Response((), (-TWO_PI * 100e3,) + pole_pair(TWO_PI * 1e6, 50))
    assert response.magnitude(1e6) > 1 / math.sqrt(2)
    found = response.f3db()
    assert 100e3 < found < 105e3
    assert response.magnitude(found) == pytest.approx(1 / math.sqrt(2), rel=1e-6)


def test_f3db_refused_without_a_crossing():
    with pytest.raises(ValueError, match="never falls"):
        Response((-TWO_PI * 100e3,), (-TWO_PI * 1e6,)).f3db()


def test_attenuation_relative_to_10khz():
    response = second_order(100e3, 2)
    at_10khz = 1 / math.sqrt((1 - 0.1**2) ** 2 + (0.1 / 2) ** 2)
    assert response.attenuation(10e3) == pytest.approx(0.0, abs=1e-12)
    assert response.attenuation(100e3) == pytest.approx(20 * math.log10(at_10khz / 2), abs=1e-9)


def test_peaking_maximum_inside():
    peak = 2 / math.sqrt(1 - 1 / (4 * 2**2))  # Q/sqrt(1 - 1/4Q²), 6.30 dB
    at_10khz = 1 / math.sqrt((1 - 0.1**2) ** 2 + (0.1 / 2) ** 2)
    assert second_order(100e3, 2).peaking() == pytest.approx(20 * math.log10(peak / at_10khz), abs=0.01)


def test_peaking_maximum_at_each_end():
    assert low_pass(100e3).peaking() == 0.0
    at_600khz = 1 / math.sqrt((1 - 0.6**2) ** 2 + (0.6 / 3) ** 2)
    at_10khz = 1 / math.sqrt((1 - 0.01**2) ** 2 + (0.01 / 3) ** 2)
    assert second_order(1e6, 3).peaking() == pytest.approx(20 * math.log10(at_600khz / at_10khz), abs=1e-9)


@pytest.mark.parametrize("order", [(2e6, 3e6), (3e6, 2e6)])
def test_notch_is_the_lowest_zero(order):
    zeros = tuple(root for frequency in order for root in (1j * TWO_PI * frequency, -1j * TWO_PI * frequency))
    assert Response(zeros, thesis().poles).notch() == pytest.approx(2e6, rel=1e-12)


def test_notch_ignores_zeros_off_the_axis():
    zeros = (complex(-1e5, 1e7), complex(-1e5, -1e7), 1j * TWO_PI * 3e6, -1j * TWO_PI * 3e6)
    assert Response(zeros, thesis().poles).notch() == pytest.approx(3e6, rel=1e-12)
    with pytest.raises(ValueError, match="imaginary axis"):
        low_pass(1e6).notch()


# REFUSALS
@pytest.mark.parametrize(
    "zeros, poles, words",
    [
        ((), (), "empty"),
        ((), (1e6,), "left half-plane"),
        ((), (1e6j, -1e6j), "left half-plane"),
        ((), (0,), "left half-plane"),
        ((), (complex(-1e6, 2e6), -3e6), "conjugate"),
        ((), (complex(-1e6, 2e6), complex(-1e6, 2e6), complex(-1e6, -2e6)), "conjugate"),
        ((1e7j,), (-1e6,), "conjugate"),
        ((0,), (-1e6,), "DC"),
    ],
)
def test_garbled_roots_refused(zeros, poles, words):
    with pytest.raises(ValueError, match=words):
        Response(zeros, poles)


@pytest.mark.parametrize("frequency", [0.0, -1e3, float("nan")])
def test_bad_frequency_refused(frequency):
    response = thesis()
    with pytest.raises(ValueError, match="frequency"):
        response.at(frequency)
    with pytest.raises(ValueError, match="frequency"):
        response.attenuation(frequency)
    with pytest.raises(ValueError, match="frequency"):
        scale_factor(frequency)


def test_bad_pole_pair_refused():
    with pytest.raises(ValueError, match="omega0"):
        pole_pair(0.0, 1.0)
    with pytest.raises(ValueError, match="q"):
        pole_pair(1e6, 0.5)
    assert pole_pair(1e6, 0.51)[0].imag > 0
