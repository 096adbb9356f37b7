"""Noise of the demodulated input, per period"""

import math

import numpy as np

from . import etf

BOLTZMANN = 1.380649e-23
THERMOPILE_OHMS = 8e3


def thermal_density(ohms, temperature):
    """Thermal noise density of a resistor in V/rtHz"""
    ohms = etf.check_number(ohms, "resistance")
    if ohms < 0:
        raise ValueError(f"resistance must not be negative, got {ohms!r}")
    return math.sqrt(4.0 * BOLTZMANN * etf.kelvin(etf.check_temperature(temperature)) * ohms)


def input_density(ota_density, temperature, ohms=THERMOPILE_OHMS):
    """The OTA's input-referred density and the thermopile's, summed in power"""
    ota_density = etf.check_number(ota_density, "OTA noise density")
    if ota_density < 0:
        raise ValueError(f"OTA noise density must not be negative, got {ota_density!r}")
    return math.hypot(ota_density, thermal_density(ohms, temperature))


def period_sigma(density, period=1.0 / etf.FREQUENCY):
    """Standard deviation of the input's mean over one period, demodulated by a +-1 square

    A white density S (one-sided, V2/Hz) gives a variance of S / (2 T) for the mean of
    n(t) s(t) over T, because s(t) squared is one.
    """
    density = etf.check_number(density, "noise density")
    period = etf.check_number(period, "period")
    if density < 0 or period <= 0:
        raise ValueError("the density must not be negative and the period must be positive")
    return density / math.sqrt(2.0 * period)


def sequence(sigma, periods, seed):
    """Seeded normal samples, one a period"""
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 0:
        raise ValueError(f"seed must be a non-negative integer, got {seed!r}")
    if not isinstance(periods, int) or isinstance(periods, bool) or periods < 1:
        raise ValueError(f"periods must be a positive integer, got {periods!r}")
    sigma = etf.check_number(sigma, "sigma")
    if sigma < 0:
        raise ValueError(f"sigma must not be negative, got {sigma!r}")
    return np.random.default_rng(seed).normal(0.0, sigma, periods)
