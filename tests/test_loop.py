"""Loop, calibration and decoder tests"""

import math
import unittest

import numpy as np

from pamphase import etf, loop

SAMPLES = 360000
THETA = (np.arange(SAMPLES) + 0.5) * 360.0 / SAMPLES


def square(rise):
    return np.where(((THETA - rise) % 360.0) < 180.0, 1.0, -1.0)


def sampled_ratio(signal):
    step0 = np.mean(signal * square(loop.REF0_RISE))
    step1 = np.mean(signal * square(loop.REF1_RISE))
    return step0 / (step0 - step1)


def sampled_etf(temperature, delay):
    return etf.waveform(temperature).sample(np.radians(THETA - delay))


def sampled_dac(delay):
    phase = (THETA - delay) % 360.0
    positive = (phase >= loop.REF0_RISE) & (phase < loop.REF1_RISE)
    negative = (phase >= loop.REF0_RISE + 180) & (phase < loop.REF1_RISE + 180)
    return positive.astype(float) - negative.astype(float)


class DemodulatorTest(unittest.TestCase):

    def test_references(self):
        # The ends of the ETF range lie equally far inside the span
        low, high = loop.ideal_code(0.0), loop.ideal_code(125.0)
        self.assertAlmostEqual(low, 128 - high, delta=0.1)
        self.assertGreater(low, 25)
        self.assertAlmostEqual(loop.REF1_RISE - loop.REF0_RISE, 32.0)

    def test_sinusoid_balance(self):
        # A reference rising at rho balances a sinusoid that lags by rho - 90
        for lag in (22.6, 30.0, 54.6):
            wave = etf.Waveform(0.0, [1.0], [-math.radians(lag)], [1])
            value = loop.demodulate(wave, lag + 90)
            self.assertAlmostEqual(value, 0.0, places=12)
        wave = etf.Waveform(0.0, [1.0], [-math.radians(30.0)], [1])
        self.assertGreater(loop.demodulate(wave, loop.REF0_RISE), 0)
        self.assertLess(loop.demodulate(wave, loop.REF1_RISE), 0)

    def test_etf_against_sampling(self):
        for temperature in (0.0, 125.0):
            for delay in (-3.0, 0.0, 3.0):
                voltage = 0.8 * sampled_etf(temperature, delay)
                expected = (np.mean(voltage * square(loop.REF0_RISE)),
                            np.mean(voltage * square(loop.REF1_RISE)))
                value = loop.etf_steps(temperature, 0.8, delay)
                np.testing.assert_allclose(value, expected, atol=1e-7)

    def test_etf_in_span(self):
        for temperature in (0.0, 62.5, 125.0):
            step0, step1 = loop.etf_steps(temperature, 0.8)
            self.assertGreater(step0, 0)
            self.assertLess(step1, 0)

    def test_ideal_codes(self):
        expected = {0.0: 28.873, 62.5: 64.071, 125.0: 99.115}
        for temperature, code in expected.items():
            self.assertAlmostEqual(loop.ideal_code(temperature, 0.8), code, delta=0.002)
        self.assertAlmostEqual(loop.ideal_code(62.5, 1.6, 256), 2 * expected[62.5], delta=0.004)

    def test_dac_pulse(self):
        steps = loop.dac_steps()
        self.assertEqual(loop.ratio(steps), 0.5)
        self.assertAlmostEqual(steps[0], 64 / 360, places=12)
        self.assertAlmostEqual(sampled_ratio(sampled_dac(0.0)), 0.5, places=12)
        for delay in (-2.0, 0.5, 2.0):
            self.assertAlmostEqual(loop.ratio(loop.dac_steps(1.0, delay)),
                                   sampled_ratio(sampled_dac(delay)), places=9)

        weighted = loop.convert(steps, 128, weights=loop.calibration_weights())[1]
        self.assertEqual(loop.CAL_TOTAL, 1750)
        self.assertEqual(weighted, 875)
        self.assertEqual(loop.convert(steps, 128)[0], 64)


class DelayTest(unittest.TestCase):

    def test_delay_direction(self):
        # A delay is v(t - tau): shift the samples later and compare
        wave = etf.waveform(62.5)
        voltage = wave.sample(np.radians(THETA))
        for delay in (2.0, -2.0):
            shifted = np.roll(voltage, int(round(delay * SAMPLES / 360)))
            expected = np.mean(shifted * square(loop.REF0_RISE))
            self.assertAlmostEqual(loop.demodulate(wave, loop.REF0_RISE, delay), expected, places=6)
        later = loop.ratio(loop.etf_steps(62.5, 0.8, 1.0))
        self.assertGreater(later, loop.ratio(loop.etf_steps(62.5, 0.8)))
        self.assertGreater(loop.ratio(loop.dac_steps(1.0, 1.0)), 0.5)

    def test_gain_against_sampling(self):
        step = 0.02
        etf_slope = (sampled_ratio(sampled_etf(62.5, step))
                     - sampled_ratio(sampled_etf(62.5, -step))) / (2 * step)
        dac_slope = (sampled_ratio(sampled_dac(step))
                     - sampled_ratio(sampled_dac(-step))) / (2 * step)
        gain = loop.delay_gain()
        print(f"\n  g = {gain:.4f} (model), {etf_slope / dac_slope:.4f} (sampled)")
        self.assertAlmostEqual(dac_slope, 1 / 64, delta=1e-4)
        self.assertAlmostEqual(gain / (etf_slope / dac_slope), 1.0, delta=0.005)
        self.assertAlmostEqual(gain, 1.978, delta=0.001)

    def residual(self, etf_delay, dac_delay, temperature=62.5):
        count = loop.convert(loop.etf_steps(temperature, 0.8, etf_delay), 128)[0]
        _, correction = loop.calibrate(delay=dac_delay)
        ideal = loop.convert(loop.etf_steps(temperature, 0.8), 128)[0]
        return count - ideal, loop.calibrated_result(count, correction) - ideal

    def test_calibration_removes_delay(self):
        for delay in (2.0, -2.0):
            shift, residual = self.residual(delay, delay)
            self.assertGreater(abs(shift), 7)
            self.assertLess(abs(residual), 1.0)

    def test_swapped_delay_sign_is_caught(self):
        shift, residual = self.residual(2.0, -2.0)
        self.assertGreater(shift, 7)
        self.assertGreater(residual, 1.8 * shift)


class StructureTest(unittest.TestCase):

    def sweep(self, swap, offset=0.0, ratios=np.linspace(0.2, 0.8, 3001)):
        counts = np.array([loop.convert((mu, mu - 1), 128, offset, swap)[0] for mu in ratios])
        return counts, counts - (127 * ratios + 0.5)

    def test_swap_keeps_one_residue(self):
        ratios = np.linspace(0.2, 0.8, 3001)
        counts, error = self.sweep(True, ratios=ratios)
        np.testing.assert_array_equal(counts, np.ceil(127 * ratios - 1e-12))
        self.assertLessEqual(np.max(np.abs(error)), 0.5)
        self.assertAlmostEqual(np.std(error), 1 / math.sqrt(12), delta=0.01)

    def test_no_swap_counts_residue_twice(self):
        counts, error = self.sweep(False)
        _, reference = self.sweep(True)
        self.assertTrue(np.all(counts % 2 == 0))
        self.assertAlmostEqual(np.std(error) / np.std(reference), 2.0, delta=0.15)
        self.assertGreater(np.max(np.abs(error)), 1.0)

    def test_chop_cancels_offset(self):
        offset = 0.05
        _, chopped = self.sweep(True, offset)
        ratios = np.linspace(0.2, 0.8, 3001)
        plain = [loop.convert((mu + offset, mu - 1 + offset), 128)[0] for mu in ratios]
        self.assertLess(abs(np.mean(chopped)), 1.1 * offset)
        self.assertAlmostEqual(np.mean(plain - (127 * ratios + 0.5)), 128 * offset, delta=0.1)


class TimingTest(unittest.TestCase):
    """The comparator's sample and the sel change inside the period, with the ETF waveform"""

    # Comparator clock 3.64 to 8.66 ns after the later reference falls, controller
    # clock 13.2 to 30.4 ns after the comparator's (clocks bench, ff_cold and ss_hot)
    EARLY = (329.5 + 0.36 * 3.64, 329.5 + 0.36 * (3.64 + 13.2))
    LATE = (329.5 + 0.36 * 8.66, 329.5 + 0.36 * (8.66 + 30.4))

    def test_segments_make_a_period(self):
        wave = etf.waveform(20.0)
        for rise in (loop.REF0_RISE, loop.REF1_RISE):
            whole = loop.segment_step(wave, 10.0, 370.0, rise, 2.0)
            self.assertAlmostEqual(whole, loop.demodulate(wave, rise, 2.0), places=12)
            split = (loop.segment_step(wave, 10.0, 200.0, rise, 2.0)
                     + loop.segment_step(wave, 200.0, 370.0, rise, 2.0))
            self.assertAlmostEqual(split, whole, places=12)

    def test_square_sign(self):
        # A constant input during the reference's high half integrates positive
        wave = etf.Waveform(1.0, [0.0], [0.0], [1])
        self.assertAlmostEqual(loop.segment_step(wave, 120.0, 150.0, 117.5), 30.0 / 360.0)
        self.assertAlmostEqual(loop.segment_step(wave, 300.0, 330.0, 117.5), -30.0 / 360.0)

    def test_sample_at_period_end_matches_ideal_loop(self):
        wave = etf.waveform(80.0)
        parts = loop.timed_steps(wave, 0.0, sample=loop.CHANGE_ANGLE, change=loop.CHANGE_ANGLE)
        self.assertEqual(parts[0][1], 0.0)
        steps = loop.etf_steps(80.0)
        self.assertEqual(loop.convert_timed(parts), loop.convert(steps)[0])

    def test_channel_timing(self):
        for sample, change in (self.EARLY, self.LATE):
            codes, widths, monotonic = loop.code_bins(sample=sample, change=change)
            print(f"\n  sample {sample:.1f} deg, change {change:.1f} deg: codes {codes[0]} "
                  f"to {codes[-1]}, bins {min(widths):.4f} to {max(widths):.4f} LSB")
            self.assertTrue(monotonic)
            self.assertLessEqual(codes[0], 31)
            self.assertGreaterEqual(codes[-1], 97)
            self.assertLessEqual(max(widths), 1.01)
            self.assertGreaterEqual(min(widths), 0.99)

    def test_ratio_outside_the_span_is_refused(self):
        with self.assertRaises(ValueError):
            loop.code_bins(low=-0.2)
        with self.assertRaises(ValueError):
            loop.code_bins(high=1.2)

    def test_sample_inside_a_reference_is_caught(self):
        # Sampling before ref1 falls widens bins; sampling between the rises of the
        # references also makes the code non-monotonic
        _, widths, monotonic = loop.code_bins(sample=300.0, change=324.6)
        self.assertGreater(max(widths), 1.1)
        _, widths, monotonic = loop.code_bins(sample=130.0, change=324.6)
        self.assertFalse(monotonic)
        self.assertGreater(max(widths), 1.4)


class CalibrationTest(unittest.TestCase):

    def test_fractional_residue(self):
        weights = loop.calibration_weights()
        weighted_error, plain_error = [], []
        for delay in np.linspace(-1.0, 1.0, 801):
            steps = loop.dac_steps(1.0, delay)
            mu = loop.ratio(steps)
            weighted = loop.convert(steps, 128, weights=weights)[1]
            weighted_error.append(128 * weighted / loop.CAL_TOTAL - 128 * mu)
            plain_error.append(loop.convert(steps, 128)[0] - 128 * mu)
        print(f"\n  residue: weighted {np.max(np.abs(weighted_error)):.3f}, "
              f"plain {np.max(np.abs(plain_error)):.3f} count")
        self.assertLess(np.max(np.abs(weighted_error)), 0.05)
        self.assertGreater(np.max(np.abs(plain_error)), 0.45)
        self.assertLess(abs(np.mean(weighted_error)), 0.005)

    def test_correction(self):
        self.assertEqual(loop.calibrate(), (875, 0.0))
        weighted, correction = loop.calibrate(delay=1.0)
        self.assertEqual(weighted, 903)
        self.assertAlmostEqual(correction, loop.delay_gain() * (128 * 903 / 1750 - 64), places=9)
        self.assertAlmostEqual(loop.calibrated_result(84, correction, 256), 84 - 2 * correction)

    def test_small_offset_cancels(self):
        # Offsets well below the smallest tail step leave little residue
        unit = 0.1 * (loop.dac_steps()[0] - loop.dac_steps()[1])
        errors = []
        for delay in np.linspace(-1.0, 1.0, 201):
            weighted, _ = loop.calibrate(offset=0.1 * unit, delay=delay, gain=1.0)
            errors.append(128 * weighted / loop.CAL_TOTAL - 128 * loop.ratio(loop.dac_steps(1.0, delay)))
        self.assertLess(abs(np.mean(errors)), 0.02)
        self.assertLess(np.max(np.abs(errors)), 0.07)


class DecoderTest(unittest.TestCase):

    def test_round_trip(self):
        for temperature in (-5.0, 0.0, 37.0, 62.5, 125.0, 130.0):
            for length in (128, 256):
                code = loop.mean_count(temperature, length)
                self.assertAlmostEqual(loop.decode_temperature(code, length), temperature, delta=1e-6)
                self.assertAlmostEqual(loop.decode(code, length), etf.phase(temperature), delta=1e-6)

    def test_mean_error_per_code(self):
        temperatures = np.linspace(-5.0, 130.0, 5401)
        codes = np.array([loop.convert(loop.etf_steps(t), 128)[0] for t in temperatures])
        phases = np.array([etf.phase(t) for t in temperatures])
        worst, worst_plain = 0.0, 0.0
        curve = loop.master_curve()
        for code in np.unique(codes)[1:-1]:
            members = codes == code
            decoded = loop.decode(code)
            plain = etf.phase(curve.temperature(code / 128))
            worst = max(worst, abs(np.mean(decoded - phases[members])))
            worst_plain = max(worst_plain, abs(np.mean(plain - phases[members])))
        print(f"\n  worst mean error per code: {worst:.4f} deg, {worst_plain:.4f} deg without the correction")
        self.assertLess(worst, 0.01)
        self.assertGreater(worst_plain, 0.05)

    def test_refused_input(self):
        cases = [(-1, 128), (129, 128), (float("nan"), 128), ("code", 128), (None, 128),
                 (64, "abc"), (64, 3000), (64, -2), (64, 1.5), (0.2, 128)]
        for code, length in cases:
            with self.subTest(code=code, length=length):
                with self.assertRaises(ValueError):
                    loop.decode(code, length)
        for temperature, amplitude in ((62.5, 0.0), (62.5, -0.8), (190.0, 0.8), (float("nan"), 0.8)):
            with self.subTest(temperature=temperature, amplitude=amplitude):
                with self.assertRaises(ValueError):
                    loop.ideal_code(temperature, amplitude)

    def test_length_rule(self):
        self.assertEqual(loop.conversion_length(0), 128)
        self.assertEqual(loop.conversion_length(1), 128)
        self.assertEqual(loop.conversion_length(201), 200)
        self.assertEqual(loop.conversion_length(2047), 2046)


if __name__ == "__main__":
    unittest.main()
