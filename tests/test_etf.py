"""ETF model tests"""

import math
import unittest

import numpy as np

from pamphase import etf


def point_sources(distance, frequency, alpha, k, radius, nodes=24):
    """Field of a uniformly heated sphere as a sum of point sources, on its axis"""
    q = np.sqrt(1j * 2 * np.pi * frequency / alpha)
    r_nodes, r_weights = np.polynomial.legendre.leggauss(nodes)
    c_nodes, c_weights = np.polynomial.legendre.leggauss(2 * nodes)
    r = 0.5 * radius * (r_nodes + 1)
    r_weights = 0.5 * radius * r_weights
    total = 0.0
    for radial, radial_weight in zip(r, r_weights):
        gap = np.sqrt(distance ** 2 + radial ** 2 - 2 * distance * radial * c_nodes)
        shell = np.sum(c_weights * np.exp(-q * gap) / (4 * np.pi * k * gap))
        total += radial_weight * radial ** 2 * 2 * np.pi * shell
    return total / (4 / 3 * np.pi * radius ** 3)


class ImpedanceTest(unittest.TestCase):

    def test_point_source_limit(self):
        alpha, k = 0.66e-4, 148.0
        for frequency in (1e6, 3e6, 9e6):
            q = np.sqrt(1j * 2 * np.pi * frequency / alpha)
            for distance in (3.3e-6, 11e-6):
                point = np.exp(-q * distance) / (4 * np.pi * k * distance)
                value = etf.impedance(distance, frequency, alpha, k, radius=1e-12)
                self.assertAlmostEqual(abs(value / point - 1), 0, delta=1e-9)

    def test_sphere_against_point_sources(self):
        # A large radius makes the shape term matter: qa is about 1 at 9 MHz
        alpha, k, radius, distance, frequency = 0.66e-4, 148.0, 1e-6, 3.3e-6, 9e6
        reference = point_sources(distance, frequency, alpha, k, radius)
        value = etf.impedance(distance, frequency, alpha, k, radius)
        self.assertLess(abs(value / reference - 1), 1e-6)

        # Neither a missing distance factor nor exp(-q (s - a)) survives the check
        q = np.sqrt(1j * 2 * np.pi * frequency / alpha)
        shape = etf.sphere_factor(q * radius)
        damaged = shape / (4 * np.pi * k * distance)
        shifted = shape * np.exp(-q * (distance - radius)) / (4 * np.pi * k * distance)
        self.assertGreater(abs(damaged / reference - 1), 0.5)
        self.assertGreater(abs(shifted / reference - 1), 0.5)

    def test_sphere_factor_series(self):
        for qa in (1e-4 * (1 + 1j), 2e-3 * (1 + 1j), 0.3 * (1 + 1j)):
            exact = 3 * (qa * np.cosh(qa) - np.sinh(qa)) / qa ** 3
            self.assertLess(abs(etf.sphere_factor(qa) - exact), 1e-6)

    def test_dc_term(self):
        for temperature in (0.0, 62.5, 125.0):
            k = etf.conductivity(temperature)
            low = etf.impedance(etf.HOT_DISTANCE, 1e-3, 1e-4, k) - etf.impedance(
                etf.COLD_DISTANCE, 1e-3, 1e-4, k)
            self.assertAlmostEqual(abs(low / etf.dc_impedance(temperature) - 1), 0, delta=1e-5)

        # Mean power P/2 against a fundamental of (2P/pi)|Z_1|
        expected = {0.0: 1.0915, 62.5: 1.2221, 125.0: 1.3771}
        for temperature, ratio in expected.items():
            self.assertAlmostEqual(etf.waveform(temperature).dc, ratio, delta=2e-4)

    def test_conductivity_moves_amplitude_only(self):
        base = etf.harmonic_impedances(62.5)
        saved = etf.CONDUCTIVITY
        try:
            etf.CONDUCTIVITY = 2 * saved
            scaled = etf.harmonic_impedances(62.5)
            phase = etf.phase(62.5)
        finally:
            etf.CONDUCTIVITY = saved
        np.testing.assert_allclose(scaled, base / 2, rtol=1e-12)
        self.assertAlmostEqual(phase, etf.phase(62.5), places=9)


class PhaseTest(unittest.TestCase):

    def test_phases(self):
        for temperature, expected in ((0.0, 35.03), (62.5, 44.04), (125.0, 52.69)):
            self.assertAlmostEqual(etf.phase(temperature), expected, delta=0.01)

    def test_printed_equation_phases(self):
        # Equation 2.15 as printed gives the figures of the first plan
        for temperature, expected in ((0.0, 29.9), (62.5, 38.6), (125.0, 47.3)):
            wave = etf.waveform(temperature)
            self.assertAlmostEqual(etf.waveform_phase(wave, alternate=False), expected, delta=0.05)

    def test_phase_rises_with_temperature(self):
        phases = [etf.phase(t) for t in np.linspace(-5, 130, 28)]
        self.assertTrue(all(b > a for a, b in zip(phases, phases[1:])))

    def test_harmonics(self):
        for temperature in (0.0, 62.5, 125.0):
            wave = etf.waveform(temperature)
            self.assertAlmostEqual(wave.ratio[0], 1.0, places=12)
            self.assertGreater(wave.ratio[1], 0.15)
            self.assertLess(wave.ratio[1], 0.25)
            self.assertTrue(all(np.diff(wave.ratio) < 0))

    def test_balance_phase_by_sampling(self):
        # Square-demodulate the sampled waveform and find the zero by bisection
        samples = 36000
        theta = (np.arange(samples) + 0.5) * 2 * np.pi / samples
        for temperature in (0.0, 62.5, 125.0):
            voltage = etf.waveform(temperature).sample(theta)

            def demodulated(rise):
                high = ((theta - math.radians(rise)) % (2 * np.pi)) < np.pi
                return float(np.mean(voltage * np.where(high, 1.0, -1.0)))

            low, high = 100.0, 160.0
            for _ in range(40):
                middle = 0.5 * (low + high)
                if demodulated(middle) > 0:
                    low = middle
                else:
                    high = middle
            self.assertAlmostEqual(etf.phase(temperature), low - 90, delta=0.01)

    def test_equation_2_15_differs_from_square_balance(self):
        # The printed equation lacks the square's alternating harmonic signs
        for temperature in (0.0, 62.5, 125.0):
            wave = etf.waveform(temperature)
            gap = etf.phase(temperature) - etf.waveform_phase(wave, alternate=False)
            self.assertGreater(gap, 5.0)
            self.assertLess(gap, 5.6)

    def test_pure_delay_has_one_phase(self):
        wave = etf.Waveform(0.0, 1.0 / etf.HARMONICS, -etf.HARMONICS * math.radians(40.0))
        self.assertAlmostEqual(etf.waveform_phase(wave), 40.0, places=6)
        self.assertAlmostEqual(etf.waveform_phase(wave, alternate=True), 40.0, places=6)


class InputTest(unittest.TestCase):

    def test_refused_temperatures(self):
        for value in (float("nan"), float("inf"), "abc", None, True, 300.0, -300.0, "1e3"):
            with self.subTest(value=value):
                with self.assertRaises(ValueError):
                    etf.phase(value)

    def test_refused_amplitudes(self):
        for value in (0.0, -0.8, float("nan"), "mv"):
            with self.subTest(value=value):
                with self.assertRaises(ValueError):
                    etf.check_amplitude(value)


if __name__ == "__main__":
    unittest.main()
