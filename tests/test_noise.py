"""Noise density and per-period noise tests"""

import math
import unittest

import numpy as np

from pamphase import noise


class DensityTest(unittest.TestCase):

    def test_thermopile_at_125_c(self):
        # 4 k T R with R = 8 kOhm at 398.15 K is 13.26 nV/rtHz
        self.assertAlmostEqual(noise.thermal_density(8e3, 125.0) * 1e9, 13.26, places=2)

    def test_density_grows_as_root_of_resistance(self):
        ratio = noise.thermal_density(32e3, 27.0) / noise.thermal_density(8e3, 27.0)
        self.assertAlmostEqual(ratio, 2.0, places=12)

    def test_sum_in_power(self):
        thermopile = noise.thermal_density(8e3, 125.0)
        total = noise.input_density(3 * thermopile / 4, 125.0)
        self.assertAlmostEqual(total / thermopile, 1.25, places=12)

    def test_bad_values_fail(self):
        for call in (lambda: noise.thermal_density(-1.0, 27.0),
                     lambda: noise.thermal_density("abc", 27.0),
                     lambda: noise.input_density(-1e-9, 27.0),
                     lambda: noise.input_density(float("nan"), 27.0),
                     lambda: noise.period_sigma(1e-9, 0.0)):
            with self.assertRaises(ValueError):
                call()


class PeriodTest(unittest.TestCase):

    def test_sigma_formula(self):
        # 10 nV/rtHz over 1 us: 10e-9 / sqrt(2e-6) = 7.071 uV
        self.assertAlmostEqual(noise.period_sigma(10e-9, 1e-6) * 1e6, 7.0711, places=4)

    def test_sigma_against_sampled_white_noise(self):
        # Sample white noise of one-sided density S at rate fs (variance S fs / 2),
        # demodulate with a square and average over each period
        density, samples_per_period, periods = 20e-9, 200, 4000
        rate = samples_per_period * 1e6
        generator = np.random.default_rng(7)
        white = generator.normal(0.0, density * math.sqrt(rate / 2), (periods, samples_per_period))
        square = np.where(np.arange(samples_per_period) < samples_per_period // 2, 1.0, -1.0)
        means = (white * square).mean(axis=1)
        expected = noise.period_sigma(density, 1e-6)
        self.assertAlmostEqual(means.std() / expected, 1.0, delta=0.05)

    def test_sequence_is_seeded(self):
        first = noise.sequence(1e-3, 500, 11)
        self.assertTrue(np.array_equal(first, noise.sequence(1e-3, 500, 11)))
        self.assertFalse(np.array_equal(first, noise.sequence(1e-3, 500, 12)))
        self.assertAlmostEqual(first.std() / 1e-3, 1.0, delta=0.1)

    def test_sequence_checks_its_inputs(self):
        for arguments in ((1e-3, 0, 1), (1e-3, 10, -1), (1e-3, 10, 1.5), (-1.0, 10, 1), (1e-3, True, 1)):
            with self.assertRaises(ValueError):
                noise.sequence(*arguments)


if __name__ == "__main__":
    unittest.main()
