import dataclasses
import math

import numpy as np

REFERENCE = 10e3  # Hz, where gain and attenuation are taken
PASSBAND_EDGE = 600e3  # Hz, upper end of the peaking search
PAIR_TOLERANCE = 1e-9  # relative distance at which two roots count as conjugates
GRID_PER_DECADE = 400


def frequencies(values):
    found = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(found)) or np.any(found <= 0):
        raise ValueError(f"frequency must be positive and finite, got {values}")
    return found


def unpaired(roots: tuple[complex, ...]) -> complex | None:
    """The first complex root without its conjugate, each conjugate used once."""
    left = [root for root in roots if root.imag != 0]
    while left:
        root = left.pop(0)
        scale = abs(root)
        match = next((index for index, other in enumerate(left) if abs(other - root.conjugate()) <= PAIR_TOLERANCE * scale), None)
        if match is None:
            return root
        left.pop(match)
    return None


def pole_pair(omega0: float, q: float) -> tuple[complex, complex]:
    """Conjugate poles of s² + s·ω0/Q + ω0², in rad/s."""
    if not (omega0 > 0 and math.isfinite(omega0)):
        raise ValueError(f"omega0 must be positive and finite, got {omega0}")
    if not (q > 0.5 and math.isfinite(q)):
        raise ValueError(f"q must be above 0.5 for a complex pair, got {q}")
    real = -omega0 / (2 * q)
    imaginary = omega0 * math.sqrt(1 - 1 / (4 * q * q))
    return complex(real, imaginary), complex(real, -imaginary)


def pole_figures(pole: complex) -> tuple[float, float]:
    """Natural frequency (rad/s) and Q of a left-half-plane pole."""
    pole = complex(pole)
    if pole.real >= 0:
        raise ValueError(f"pole {pole} is not in the left half-plane")
    omega0 = abs(pole)
    return omega0, omega0 / (2 * abs(pole.real))


@dataclasses.dataclass(frozen=True)
class Response:
    """Rational response in rad/s, scaled so that its DC gain is `gain`."""

    zeros: tuple[complex, ...]
    poles: tuple[complex, ...]
    gain: float = 1.0

    def __post_init__(self):
        zeros = tuple(complex(zero) for zero in self.zeros)
        poles = tuple(complex(pole) for pole in self.poles)
        object.__setattr__(self, "zeros", zeros)
        object.__setattr__(self, "poles", poles)

        if not poles:
            raise ValueError("poles must not be empty")
        if not all(np.isfinite(root) for root in zeros + poles):
            raise ValueError("zeros and poles must be finite")
        for pole in poles:
            if pole.real >= 0:
                raise ValueError(f"pole {pole} is not in the left half-plane")
        if any(zero == 0 for zero in zeros):
            raise ValueError("a zero at DC leaves no DC gain to normalise to")
        for kind, roots in (("zero", zeros), ("pole", poles)):
            lonely = unpaired(roots)
            if lonely is not None:
                raise ValueError(f"complex {kind} {lonely} has no conjugate")
        if not (self.gain > 0 and math.isfinite(self.gain)):
            raise ValueError(f"gain must be positive and finite, got {self.gain}")

    # EVALUATION
    def at(self, frequency):
        """Complex response at frequency (Hz, scalar or array)."""
        s = 2j * math.pi * frequencies(frequency)
        value = np.full(s.shape, complex(self.gain))
        for zero in self.zeros:
            value = value * (s - zero) / -zero
        for pole in self.poles:
            value = value * -pole / (s - pole)
        return value if value.ndim else complex(value)

    def magnitude(self, frequency):
        return np.abs(self.at(frequency))

    def gain_db(self, frequency):
        with np.errstate(divide="ignore"):
            return 20 * np.log10(self.magnitude(frequency))

    def attenuation(self, frequency):
        """dB below the gain at 10 kHz."""
        return self.gain_db(REFERENCE) - self.gain_db(frequency)

    # FIGURES
    def f3db(self) -> float:
        """First frequency where the magnitude falls to 1/√2 of DC."""
        threshold = self.gain / math.sqrt(2)
        top = 100 * max(abs(root) for root in self.zeros + self.poles) / (2 * math.pi)
        grid = np.logspace(0, math.log10(top), int(GRID_PER_DECADE * math.log10(top)) + 1)
        below = np.nonzero(self.magnitude(grid) < threshold)[0]
        if below.size == 0:
            raise ValueError("the response never falls 3 dB below its DC gain")
        if below[0] == 0:
            raise ValueError("the response is already 3 dB down at 1 Hz")

        low, high = grid[below[0] - 1], grid[below[0]]
        while high - low > 1e-3:
            middle = 0.5 * (low + high)
            if self.magnitude(middle) < threshold:
                high = middle
            else:
                low = middle
        return float(0.5 * (low + high))

    def peaking(self, low: float = REFERENCE, high: float = PASSBAND_EDGE, points: int = 4001) -> float:
        """Largest gain from low to high, in dB above the gain at low."""
        low, high = frequencies((low, high))
        if high <= low:
            raise ValueError(f"peaking range must rise, got {low} to {high} Hz")
        gains = self.gain_db(np.geomspace(low, high, points))
        return float(np.max(gains) - self.gain_db(low))

    def notch(self) -> float:
        """Lowest frequency (Hz) of a zero on the imaginary axis."""
        onaxis = [abs(zero.imag) for zero in self.zeros if abs(zero.real) <= PAIR_TOLERANCE * abs(zero)]
        if not onaxis:
            raise ValueError("the response has no zero on the imaginary axis")
        return min(onaxis) / (2 * math.pi)

    def scale_poles(self, factor: float) -> "Response":
        if not (factor > 0 and math.isfinite(factor)):
            raise ValueError(f"factor must be positive and finite, got {factor}")
        return Response(self.zeros, tuple(factor * pole for pole in self.poles), self.gain)


# THESIS FUNCTION
def thesis() -> Response:
    """Equation 4-20 of "An Ultra-low power Direct Frequency Demodulator for Bluetooth Smart
    applications" (section 4-2-1), normalised to unity DC gain."""
    return Response(
        zeros=(1.26e7j, -1.26e7j),
        poles=(complex(-1.11e6, 3.88e6), complex(-1.11e6, -3.88e6), -2.47e6),
    )


def scale_factor(f3db: float = PASSBAND_EDGE, base: Response | None = None) -> float:
    """Pole factor that puts the -3 dB point of base at f3db, zeros kept."""
    base = base or thesis()
    target = float(frequencies(f3db))
    low, high = 1e-3, 1e3
    if not base.scale_poles(low).f3db() < target < base.scale_poles(high).f3db():
        raise ValueError(f"f3db {target} Hz is out of reach by scaling the poles")
    while high / low - 1 > 1e-9:
        middle = math.sqrt(low * high)
        if base.scale_poles(middle).f3db() < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def scaled(f3db: float = PASSBAND_EDGE, base: Response | None = None) -> Response:
    base = base or thesis()
    return base.scale_poles(scale_factor(f3db, base))
