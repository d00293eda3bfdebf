import dataclasses
import math
import numbers

from .elliptic import Response, pole_figures, pole_pair, scaled

# RPPD UNIT
SHEET = 260.0  # ohm/sq, typical
WIDTH_BIAS = 0.006  # um added to the drawn width, twice
HEAD = 35.0  # ohm·um, head resistance times width, at each end
UNIT_WIDTH = 0.5  # um
MINIMUM_LENGTH = 0.5  # um
UNIT_OHMS = 1000.0

SHIFT_RANGE = (0.5, 2.0)
NAMES = ("R", "R1", "R4", "RF", "RX")  # R2 = R3 = R and R6 = R1


def body_width(width: float) -> float:
    """The width that the kit's rppd model divides the sheet resistance by.

    The subcircuit widens the device by the bias in weff, and its r3_cmc model adds the same bias again as xw.
    """
    return width + 2 * WIDTH_BIAS


def unit_length(ohms: float, width: float = UNIT_WIDTH) -> float:
    """Drawn rppd length (um) of one unit, heads included as the kit's model counts them."""
    return (ohms - 2 * HEAD / width) * body_width(width) / SHEET


def unit_resistance(length: float, width: float = UNIT_WIDTH) -> float:
    """Ohms of one rppd unit of this drawn length (um), the inverse of unit_length."""
    return SHEET * length / body_width(width) + 2 * HEAD / width


def number(value) -> bool:
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def positive(name: str, value) -> float:
    if not (number(value) and value > 0):
        raise ValueError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def decibels(ratio: float) -> float:
    return 20 * math.log10(ratio)


def split(target: Response) -> tuple[float, float, float, float]:
    """ω0, Q, ωz and p3 (rad/s) of a biquad with an imaginary zero pair and one real pole."""
    complex_poles = [pole for pole in target.poles if pole.imag > 0]
    real_poles = [pole for pole in target.poles if pole.imag == 0]
    zeros = [zero for zero in target.zeros if zero.imag > 0]
    if len(target.poles) != 3 or len(complex_poles) != 1 or len(real_poles) != 1:
        raise ValueError("target must have one complex pole pair and one real pole")
    if len(target.zeros) != 2 or len(zeros) != 1 or zeros[0].real != 0:
        raise ValueError("target must have one zero pair on the imaginary axis")
    omega0, q = pole_figures(complex_poles[0])
    return omega0, q, zeros[0].imag, -real_poles[0].real


def network(ohms: dict[str, float], capacitance: float, feedback_capacitance: float) -> Response:
    """Response of the filter built from these values, with R2 = R3 = R, R6 = R1 and C1 = C2."""
    omega0 = 1 / (ohms["R"] * capacitance)
    q = ohms["R1"] / ohms["R"]
    ratio = 1 + ohms["R"] / ohms["R4"] - 1 / q**2  # (ωz/ω0)²
    if ratio <= 0:
        raise ValueError("R4 leaves the zeros off the imaginary axis")
    omega_zero = omega0 * math.sqrt(ratio)
    return Response(
        zeros=(1j * omega_zero, -1j * omega_zero),
        poles=pole_pair(omega0, q) + (-1 / (ohms["RF"] * feedback_capacitance),),
        gain=ohms["RF"] / ohms["RX"] * ratio,
    )


@dataclasses.dataclass(frozen=True)
class Design:
    capacitance: float  # F, C1 = C2, after pre-distortion
    feedback_capacitance: float  # F, CF, after pre-distortion
    unit_ohms: float
    unit_length: float  # um at UNIT_WIDTH
    ideal: dict[str, float]  # ohms before rounding
    units: dict[str, int]
    response: Response  # from the rounded values
    f3db: float  # Hz
    attenuation_2mhz: float  # dB below the 10 kHz gain
    attenuation_3mhz: float
    gain_db: float  # at 10 kHz
    peaking: float  # dB, 10 to 600 kHz

    @property
    def ohms(self) -> dict[str, float]:
        return {name: count * self.unit_ohms for name, count in self.units.items()}


def synthesize(
    capacitance: float = 2.5e-12,
    feedback_capacitance: float | None = None,
    target: Response | None = None,
    gain_db: float = 36.0,
    unit_ohms: float = UNIT_OHMS,
    bandwidth_shift: float = 1.0,
    q_shift: float = 1.0,
) -> Design:
    """Round rppd values for the target, pre-distorted for the op-amps' measured effect in place."""
    capacitance = positive("capacitance", capacitance)
    feedback_capacitance = positive("feedback_capacitance", capacitance if feedback_capacitance is None else feedback_capacitance)
    unit_ohms = positive("unit_ohms", unit_ohms)
    length = unit_length(unit_ohms)
    if length < MINIMUM_LENGTH:
        raise ValueError(f"unit_ohms of {unit_ohms:g} ohm needs l = {length:.3f} um, below the rppd minimum of {MINIMUM_LENGTH} um")
    for name, shift in (("bandwidth_shift", bandwidth_shift), ("q_shift", q_shift)):
        positive(name, shift)
        if not SHIFT_RANGE[0] <= shift <= SHIFT_RANGE[1]:
            raise ValueError(f"{name} must lie from {SHIFT_RANGE[0]} to {SHIFT_RANGE[1]}, got {shift}")
    target = scaled() if target is None else target
    if not isinstance(target, Response):
        raise ValueError(f"target must be a Response, got {type(target).__name__}")
    omega0, q, omega_zero, real_pole = split(target)

    # IDEAL VALUES
    q = q / q_shift
    ratio = (omega_zero / omega0) ** 2
    if ratio <= 1 - 1 / q**2:
        raise ValueError("target has its zeros too close to its poles for a positive R4")
    if not (number(gain_db) and gain_db > decibels(ratio)):
        raise ValueError(f"gain_db must exceed the biquad's own gain of {decibels(ratio):.2f} dB, got {gain_db!r}")
    r = 1 / (omega0 * capacitance)
    rf = 1 / (real_pole * feedback_capacitance)
    ideal = {
        "R": r,
        "R1": q * r,
        "R4": r / (ratio - 1 + 1 / q**2),
        "RF": rf,
        "RX": rf * ratio / 10 ** (gain_db / 20),
    }

    # ROUNDING
    units = {name: round(value / unit_ohms) for name, value in ideal.items()}
    for name, count in units.items():
        if count < 1:
            raise ValueError(f"{name} of {ideal[name]:.0f} ohm is less than one unit; lower unit_ohms")

    # PRE-DISTORTION
    # A bandwidth measured low is met with a smaller C, because every pole and zero scales as 1/C.
    capacitance *= bandwidth_shift
    feedback_capacitance *= bandwidth_shift

    response = network({name: count * unit_ohms for name, count in units.items()}, capacitance, feedback_capacitance)
    attenuation_2mhz, attenuation_3mhz = response.attenuation([2e6, 3e6])
    return Design(
        capacitance=capacitance,
        feedback_capacitance=feedback_capacitance,
        unit_ohms=unit_ohms,
        unit_length=length,
        ideal=ideal,
        units=units,
        response=response,
        f3db=response.f3db(),
        attenuation_2mhz=float(attenuation_2mhz),
        attenuation_3mhz=float(attenuation_3mhz),
        gain_db=float(response.gain_db(10e3)),
        peaking=response.peaking(),
    )
