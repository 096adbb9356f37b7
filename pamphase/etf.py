"""ETF thermal model"""

import math

import numpy as np

FREQUENCY = 1e6
HARMONICS = np.array([1, 3, 5, 7, 9])
HOT_DISTANCE = 3.3e-6
COLD_DISTANCE = 11e-6
HEATER_RADIUS = 0.25e-6

# Diffusivities at 300 K (m2/s): the hot junction's is the quasi-ballistic value
HOT_DIFFUSIVITY = 0.66e-4
COLD_DIFFUSIVITY = 0.88e-4
DIFFUSIVITY_EXPONENT = -1.8

# Bulk silicon conductivity at 300 K (W/m/K); it scales the amplitude only
CONDUCTIVITY = 148.0
CONDUCTIVITY_EXPONENT = -1.3

REFERENCE_KELVIN = 300.0
ZERO_CELSIUS = 273.15
TEMPERATURE_RANGE = (-50.0, 200.0)
MID_SPAN = 62.5


def check_number(value, name):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def check_temperature(temperature):
    value = check_number(temperature, "temperature")
    low, high = TEMPERATURE_RANGE
    if not low <= value <= high:
        raise ValueError(
            f"temperature {value:g} C is outside the model's range of {low:g} to {high:g} C")
    return value


def check_amplitude(millivolts):
    value = check_number(millivolts, "amplitude")
    if value <= 0:
        raise ValueError(f"amplitude must be positive, got {value:g} mV")
    return value


def kelvin(temperature):
    return temperature + ZERO_CELSIUS


def diffusivity(value_at_300k, temperature):
    return value_at_300k * (kelvin(temperature) / REFERENCE_KELVIN) ** DIFFUSIVITY_EXPONENT


def conductivity(temperature):
    return CONDUCTIVITY * (kelvin(temperature) / REFERENCE_KELVIN) ** CONDUCTIVITY_EXPONENT


def sphere_factor(qa):
    """3 (qa cosh qa - sinh qa) / (qa)^3, the far field of a uniformly heated sphere"""
    qa = np.asarray(qa, dtype=complex)
    small = np.abs(qa) < 1e-3
    safe = np.where(small, 1.0, qa)
    exact = 3.0 * (safe * np.cosh(safe) - np.sinh(safe)) / safe ** 3
    series = 1.0 + qa ** 2 / 10.0 + qa ** 4 / 280.0
    return np.where(small, series, exact)


def impedance(distance, frequency, alpha, k, radius=HEATER_RADIUS):
    """Thermal impedance (K/W) at a distance from a heated sphere of the given radius"""
    q = np.sqrt(1j * 2.0 * np.pi * np.asarray(frequency, dtype=float) / alpha)
    return sphere_factor(q * radius) * np.exp(-q * distance) / (4.0 * np.pi * k * distance)


def harmonic_impedances(temperature):
    """Z_K = Z_hot(K F) - Z_cold(K F) for the odd harmonics of the drive"""
    temperature = check_temperature(temperature)
    k = conductivity(temperature)
    frequencies = HARMONICS * FREQUENCY
    hot = impedance(HOT_DISTANCE, frequencies, diffusivity(HOT_DIFFUSIVITY, temperature), k)
    cold = impedance(COLD_DISTANCE, frequencies, diffusivity(COLD_DIFFUSIVITY, temperature), k)
    return hot - cold


def dc_impedance(temperature):
    temperature = check_temperature(temperature)
    return (1.0 / HOT_DISTANCE - 1.0 / COLD_DISTANCE) / (4.0 * np.pi * conductivity(temperature))


class Waveform:
    """Thermopile voltage normalised to a fundamental of unit amplitude

    v(theta) = dc + sum ratio_K sin(K theta + angle_K), theta in radians from the
    drive's rising edge.
    """

    def __init__(self, dc, ratio, angle, harmonics=HARMONICS):
        self.dc = float(dc)
        self.ratio = np.asarray(ratio, dtype=float)
        self.angle = np.asarray(angle, dtype=float)
        self.harmonics = np.asarray(harmonics)

    def sample(self, theta):
        theta = np.asarray(theta, dtype=float)
        total = np.full(theta.shape, self.dc)
        for harmonic, ratio, angle in zip(self.harmonics, self.ratio, self.angle):
            total = total + ratio * np.sin(harmonic * theta + angle)
        return total


def waveform(temperature):
    # Scale a 0..P square heater: mean P/2 and harmonics (2P/pi) sin(K w t)/K
    impedances = harmonic_impedances(temperature)
    fundamental = abs(impedances[0])
    ratio = np.abs(impedances) / (HARMONICS * fundamental)
    dc = (np.pi / 4.0) * dc_impedance(temperature) / fundamental
    return Waveform(dc, ratio, np.angle(impedances))


def _solve_phase(function, guess):
    # Bracket the root around the fundamental's lag, then bisect
    step = math.radians(0.5)
    low, high = guess - step, guess + step
    for _ in range(80):
        if function(low) * function(high) <= 0:
            break
        low -= step
        high += step
    else:
        raise ArithmeticError("no balance phase near the fundamental's lag")
    low_value = function(low)
    for _ in range(60):
        middle = 0.5 * (low + high)
        middle_value = function(middle)
        if low_value * middle_value <= 0:
            high = middle
        else:
            low, low_value = middle, middle_value
    return math.degrees(0.5 * (low + high))


def waveform_phase(wave, alternate=True):
    """Balance phase of a waveform, as a lag in degrees

    Each harmonic carries (-1)^((K-1)/2), as the harmonics of a square shifted by a
    quarter period do, so the result is the lag at which a square reference rising
    at lag + 90 deg demodulates the waveform to zero. Equation 2.15 of the
    dissertation, as printed, lacks that sign; alternate=False evaluates it as
    printed, which reads about 5.4 deg early for this ETF.
    """
    weight = wave.ratio / wave.harmonics
    if alternate:
        weight = weight * (-1.0) ** ((wave.harmonics - 1) // 2)

    def balance(candidate):
        return float(np.sum(weight * np.sin(wave.harmonics * candidate + wave.angle)))

    return _solve_phase(balance, -wave.angle[0])


def phase(temperature):
    """ETF phase in degrees: the balance phase of a square-wave demodulator"""
    return waveform_phase(waveform(temperature))
